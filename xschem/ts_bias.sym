v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 -100 60 100 60 {}
L 4 -100 -60 -100 60 {}
L 4 100 -60 100 60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -120 -10 -100 -10 {}
L 4 -120 10 -100 10 {}
L 4 100 -10 120 -10 {}
L 4 100 10 120 10 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdda dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vssa dir=inout}
B 5 -122.5 -12.5 -117.5 -7.5 {name=iref dir=inout}
B 5 -122.5 7.5 -117.5 12.5 {name=range2 dir=in}
B 5 117.5 -12.5 122.5 -7.5 {name=vbp dir=out}
B 5 117.5 7.5 122.5 12.5 {name=vcp dir=out}
T {vdda} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {vssa} 0 43 0 0 0.2 0.2 {hcenter=true}
T {iref} -95 -16 0 0 0.2 0.2 {}
T {range2} -95 4 0 0 0.2 0.2 {}
T {vbp} 95 -16 0 1 0.2 0.2 {}
T {vcp} 95 4 0 1 0.2 0.2 {}
T {@symname} 0 -8 0 0 0.3 0.3 {hcenter=true}
T {@name} -100 -80 0 0 0.2 0.2 {}
