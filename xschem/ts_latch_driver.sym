v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -120 -60 120 -60 {}
L 4 -120 60 120 60 {}
L 4 -120 -60 -120 60 {}
L 4 120 -60 120 60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -140 -10 -120 -10 {}
L 4 -140 10 -120 10 {}
L 4 120 -10 140 -10 {}
L 4 120 10 140 10 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vddd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vssd dir=inout}
B 5 -142.5 -12.5 -137.5 -7.5 {name=clk dir=in}
B 5 -142.5 7.5 -137.5 12.5 {name=d dir=in}
B 5 137.5 -12.5 142.5 -7.5 {name=q dir=out}
B 5 137.5 7.5 142.5 12.5 {name=qb dir=out}
T {vddd} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {vssd} 0 43 0 0 0.2 0.2 {hcenter=true}
T {clk} -115 -16 0 0 0.2 0.2 {}
T {d} -115 4 0 0 0.2 0.2 {}
T {q} 115 -16 0 1 0.2 0.2 {}
T {qb} 115 4 0 1 0.2 0.2 {}
T {@symname} 0 -8 0 0 0.3 0.3 {hcenter=true}
T {@name} -120 -80 0 0 0.2 0.2 {}
