v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* tinfoil_steer is the subcircuit of spice/tinfoil_steer.spice, which the deck includes"}
V {}
S {}
E {}
L 4 -140 -160 140 -160 {}
L 4 -140 160 140 160 {}
L 4 -140 -160 -140 160 {}
L 4 140 -160 140 160 {}
L 4 -20 -180 -20 -160 {}
L 4 -20 160 -20 180 {}
L 4 20 -180 20 -160 {}
L 4 20 160 20 180 {}
L 4 -160 -110 -140 -110 {}
L 4 -160 -90 -140 -90 {}
L 4 -160 -70 -140 -70 {}
L 4 -160 -50 -140 -50 {}
L 4 -160 -30 -140 -30 {}
L 4 -160 -10 -140 -10 {}
L 4 -160 10 -140 10 {}
L 4 -160 30 -140 30 {}
L 4 -160 50 -140 50 {}
L 4 -160 70 -140 70 {}
L 4 -160 90 -140 90 {}
L 4 -160 110 -140 110 {}
L 4 140 -110 160 -110 {}
L 4 140 -90 160 -90 {}
L 4 140 -70 160 -70 {}
L 4 140 -50 160 -50 {}
L 4 140 -30 160 -30 {}
L 4 140 -10 160 -10 {}
B 5 -22.5 -182.5 -17.5 -177.5 {name=vdda dir=inout}
B 5 -22.5 177.5 -17.5 182.5 {name=vssa dir=inout}
B 5 17.5 -182.5 22.5 -177.5 {name=vddd dir=inout}
B 5 17.5 177.5 22.5 182.5 {name=vssd dir=inout}
B 5 -162.5 -112.5 -157.5 -107.5 {name=clk dir=in}
B 5 -162.5 -92.5 -157.5 -87.5 {name=d0 dir=in}
B 5 -162.5 -72.5 -157.5 -67.5 {name=d1 dir=in}
B 5 -162.5 -52.5 -157.5 -47.5 {name=d2 dir=in}
B 5 -162.5 -32.5 -157.5 -27.5 {name=d3 dir=in}
B 5 -162.5 -12.5 -157.5 -7.5 {name=d4 dir=in}
B 5 -162.5 7.5 -157.5 12.5 {name=d5 dir=in}
B 5 -162.5 27.5 -157.5 32.5 {name=d6 dir=in}
B 5 -162.5 47.5 -157.5 52.5 {name=d7 dir=in}
B 5 -162.5 67.5 -157.5 72.5 {name=range2 dir=in}
B 5 -162.5 87.5 -157.5 92.5 {name=rst_n dir=in}
B 5 -162.5 107.5 -157.5 112.5 {name=iref dir=inout}
B 5 157.5 -112.5 162.5 -107.5 {name=outp dir=out}
B 5 157.5 -92.5 162.5 -87.5 {name=outn dir=out}
B 5 157.5 -72.5 162.5 -67.5 {name=cal_done dir=out}
B 5 157.5 -52.5 162.5 -47.5 {name=class0 dir=out}
B 5 157.5 -32.5 162.5 -27.5 {name=class1 dir=out}
B 5 157.5 -12.5 162.5 -7.5 {name=class_flag dir=out}
T {vdda} -20 -155 0 0 0.2 0.2 {hcenter=true}
T {vssa} -20 143 0 0 0.2 0.2 {hcenter=true}
T {vddd} 20 -155 0 0 0.2 0.2 {hcenter=true}
T {vssd} 20 143 0 0 0.2 0.2 {hcenter=true}
T {clk} -135 -116 0 0 0.2 0.2 {}
T {d0} -135 -96 0 0 0.2 0.2 {}
T {d1} -135 -76 0 0 0.2 0.2 {}
T {d2} -135 -56 0 0 0.2 0.2 {}
T {d3} -135 -36 0 0 0.2 0.2 {}
T {d4} -135 -16 0 0 0.2 0.2 {}
T {d5} -135 4 0 0 0.2 0.2 {}
T {d6} -135 24 0 0 0.2 0.2 {}
T {d7} -135 44 0 0 0.2 0.2 {}
T {range2} -135 64 0 0 0.2 0.2 {}
T {rst_n} -135 84 0 0 0.2 0.2 {}
T {iref} -135 104 0 0 0.2 0.2 {}
T {outp} 135 -116 0 1 0.2 0.2 {}
T {outn} 135 -96 0 1 0.2 0.2 {}
T {cal_done} 135 -76 0 1 0.2 0.2 {}
T {class0} 135 -56 0 1 0.2 0.2 {}
T {class1} 135 -36 0 1 0.2 0.2 {}
T {class_flag} 135 -16 0 1 0.2 0.2 {}
T {@symname} 0 -8 0 0 0.3 0.3 {hcenter=true}
T {@name} -140 -180 0 0 0.2 0.2 {}
