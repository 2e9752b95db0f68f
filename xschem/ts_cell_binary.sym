v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname units=@units"
template="name=x1 units=1"}
V {}
S {}
E {}
L 4 -40 -70 40 -70 {}
L 4 -40 70 40 70 {}
L 4 -40 -70 -40 70 {}
L 4 40 -70 40 70 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=vdda dir=inout}
B 5 -62.5 -42.5 -57.5 -37.5 {name=vbp dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=vcp dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=swp dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=swn dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=outp dir=inout}
B 5 57.5 17.5 62.5 22.5 {name=outn dir=inout}
T {@symname} -30 -85 0 0 0.2 0.2 {}
T {units=@units} -30 75 0 0 0.2 0.2 {}
