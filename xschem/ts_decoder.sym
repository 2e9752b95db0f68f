v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 4 100 -100 100 100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 100 -60 120 -60 {}
L 4 100 -40 120 -40 {}
L 4 100 -20 120 -20 {}
L 4 100 0 120 0 {}
L 4 100 20 120 20 {}
L 4 100 40 120 40 {}
L 4 100 60 120 60 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vddd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vssd dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=d5 dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=d6 dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=d7 dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=t0 dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=t1 dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=t2 dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=t3 dir=out}
B 5 117.5 17.5 122.5 22.5 {name=t4 dir=out}
B 5 117.5 37.5 122.5 42.5 {name=t5 dir=out}
B 5 117.5 57.5 122.5 62.5 {name=t6 dir=out}
T {vddd} 0 -95 0 0 0.2 0.2 {hcenter=true}
T {vssd} 0 83 0 0 0.2 0.2 {hcenter=true}
T {d5} -95 -66 0 0 0.2 0.2 {}
T {d6} -95 -46 0 0 0.2 0.2 {}
T {d7} -95 -26 0 0 0.2 0.2 {}
T {t0} 95 -66 0 1 0.2 0.2 {}
T {t1} 95 -46 0 1 0.2 0.2 {}
T {t2} 95 -26 0 1 0.2 0.2 {}
T {t3} 95 -6 0 1 0.2 0.2 {}
T {t4} 95 14 0 1 0.2 0.2 {}
T {t5} 95 34 0 1 0.2 0.2 {}
T {t6} 95 54 0 1 0.2 0.2 {}
T {@symname} 0 -8 0 0 0.3 0.3 {hcenter=true}
T {@name} -100 -120 0 0 0.2 0.2 {}
