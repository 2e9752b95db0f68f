v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -140 -60 140 -60 {}
L 4 -140 60 140 60 {}
L 4 -140 -60 -140 60 {}
L 4 140 -60 140 60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -160 -10 -140 -10 {}
L 4 -160 10 -140 10 {}
L 4 140 -10 160 -10 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdda dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vssa dir=inout}
B 5 -162.5 -12.5 -157.5 -7.5 {name=isense dir=inout}
B 5 -162.5 7.5 -157.5 12.5 {name=iref dir=inout}
B 5 157.5 -12.5 162.5 -7.5 {name=out dir=out}
T {vdda} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {vssa} 0 43 0 0 0.2 0.2 {hcenter=true}
T {isense} -135 -16 0 0 0.2 0.2 {}
T {iref} -135 4 0 0 0.2 0.2 {}
T {out} 135 -16 0 1 0.2 0.2 {}
T {@symname} 0 -8 0 0 0.3 0.3 {hcenter=true}
T {@name} -140 -80 0 0 0.2 0.2 {}
