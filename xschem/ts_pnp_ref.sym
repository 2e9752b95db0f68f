v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 100 -30 120 -30 {}
L 4 100 -10 120 -10 {}
L 4 100 10 120 10 {}
L 4 100 30 120 30 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdda dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vssa dir=inout}
B 5 117.5 -32.5 122.5 -27.5 {name=iref_a dir=inout}
B 5 117.5 -12.5 122.5 -7.5 {name=iref_b dir=inout}
B 5 117.5 7.5 122.5 12.5 {name=vref dir=out}
B 5 117.5 27.5 122.5 32.5 {name=ref_ok dir=out}
T {vdda} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {vssa} 0 63 0 0 0.2 0.2 {hcenter=true}
T {iref_a} 95 -36 0 1 0.2 0.2 {}
T {iref_b} 95 -16 0 1 0.2 0.2 {}
T {vref} 95 4 0 1 0.2 0.2 {}
T {ref_ok} 95 24 0 1 0.2 0.2 {}
T {@symname} 0 -8 0 0 0.3 0.3 {hcenter=true}
T {@name} -100 -100 0 0 0.2 0.2 {}
