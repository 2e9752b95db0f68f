v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 -120 140 120 140 {}
L 4 -120 -140 -120 140 {}
L 4 120 -140 120 140 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
L 4 -140 -100 -120 -100 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
L 4 -140 60 -120 60 {}
L 4 -140 80 -120 80 {}
L 4 -140 100 -120 100 {}
L 4 120 -100 140 -100 {}
L 4 120 -80 140 -80 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdda dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vssa dir=inout}
B 5 -142.5 -102.5 -137.5 -97.5 {name=vbp dir=in}
B 5 -142.5 -82.5 -137.5 -77.5 {name=vcp dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=swp dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=swn dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=cal dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=calb dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=step0 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=step1 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=step2 dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=dirp dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=dirn dir=in}
B 5 137.5 -102.5 142.5 -97.5 {name=outp dir=inout}
B 5 137.5 -82.5 142.5 -77.5 {name=outn dir=inout}
T {vdda} 0 -135 0 0 0.2 0.2 {hcenter=true}
T {vssa} 0 123 0 0 0.2 0.2 {hcenter=true}
T {vbp} -115 -106 0 0 0.2 0.2 {}
T {vcp} -115 -86 0 0 0.2 0.2 {}
T {swp} -115 -66 0 0 0.2 0.2 {}
T {swn} -115 -46 0 0 0.2 0.2 {}
T {cal} -115 -26 0 0 0.2 0.2 {}
T {calb} -115 -6 0 0 0.2 0.2 {}
T {step0} -115 14 0 0 0.2 0.2 {}
T {step1} -115 34 0 0 0.2 0.2 {}
T {step2} -115 54 0 0 0.2 0.2 {}
T {dirp} -115 74 0 0 0.2 0.2 {}
T {dirn} -115 94 0 0 0.2 0.2 {}
T {outp} 115 -106 0 1 0.2 0.2 {}
T {outn} 115 -86 0 1 0.2 0.2 {}
T {@symname} 0 -8 0 0 0.3 0.3 {hcenter=true}
T {@name} -120 -160 0 0 0.2 0.2 {}
