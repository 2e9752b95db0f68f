v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -20 -6 20 -6 {}
L 4 -20 6 20 6 {}
L 4 0 -40 0 -6 {}
L 4 0 6 0 40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {vdd} 5 -38 0 0 0.2 0.2 {}
T {vss} 5 25 0 0 0.2 0.2 {}
T {@symname} 58 -20 0 1 0.2 0.2 {}
T {@name} -60 -60 0 0 0.2 0.2 {}
