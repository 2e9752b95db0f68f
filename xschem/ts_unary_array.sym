v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* ts_unary_array is the subcircuit of spice/ts_unary_array.spice, which the deck includes"}
V {}
S {}
E {}
L 4 -140 -380 140 -380 {}
L 4 -140 380 140 380 {}
L 4 -140 -380 -140 380 {}
L 4 140 -380 140 380 {}
L 4 0 -400 0 -380 {}
L 4 0 380 0 400 {}
L 4 -160 -340 -140 -340 {}
L 4 -160 -320 -140 -320 {}
L 4 -160 -300 -140 -300 {}
L 4 -160 -280 -140 -280 {}
L 4 -160 -260 -140 -260 {}
L 4 -160 -240 -140 -240 {}
L 4 -160 -220 -140 -220 {}
L 4 -160 -200 -140 -200 {}
L 4 -160 -180 -140 -180 {}
L 4 -160 -160 -140 -160 {}
L 4 -160 -140 -140 -140 {}
L 4 -160 -120 -140 -120 {}
L 4 -160 -100 -140 -100 {}
L 4 -160 -80 -140 -80 {}
L 4 -160 -60 -140 -60 {}
L 4 -160 -40 -140 -40 {}
L 4 -160 -20 -140 -20 {}
L 4 -160 0 -140 0 {}
L 4 -160 20 -140 20 {}
L 4 -160 40 -140 40 {}
L 4 -160 60 -140 60 {}
L 4 -160 80 -140 80 {}
L 4 -160 100 -140 100 {}
L 4 -160 120 -140 120 {}
L 4 -160 140 -140 140 {}
L 4 -160 160 -140 160 {}
L 4 -160 180 -140 180 {}
L 4 -160 200 -140 200 {}
L 4 -160 220 -140 220 {}
L 4 -160 240 -140 240 {}
L 4 -160 260 -140 260 {}
L 4 -160 280 -140 280 {}
L 4 -160 300 -140 300 {}
L 4 -160 320 -140 320 {}
L 4 -160 340 -140 340 {}
L 4 140 -340 160 -340 {}
L 4 140 -320 160 -320 {}
B 5 -2.5 -402.5 2.5 -397.5 {name=vdda dir=inout}
B 5 -2.5 397.5 2.5 402.5 {name=vssa dir=inout}
B 5 -162.5 -342.5 -157.5 -337.5 {name=vbp dir=in}
B 5 -162.5 -322.5 -157.5 -317.5 {name=vcp dir=in}
B 5 -162.5 -302.5 -157.5 -297.5 {name=swp0 dir=in}
B 5 -162.5 -282.5 -157.5 -277.5 {name=swn0 dir=in}
B 5 -162.5 -262.5 -157.5 -257.5 {name=swp1 dir=in}
B 5 -162.5 -242.5 -157.5 -237.5 {name=swn1 dir=in}
B 5 -162.5 -222.5 -157.5 -217.5 {name=swp2 dir=in}
B 5 -162.5 -202.5 -157.5 -197.5 {name=swn2 dir=in}
B 5 -162.5 -182.5 -157.5 -177.5 {name=swp3 dir=in}
B 5 -162.5 -162.5 -157.5 -157.5 {name=swn3 dir=in}
B 5 -162.5 -142.5 -157.5 -137.5 {name=swp4 dir=in}
B 5 -162.5 -122.5 -157.5 -117.5 {name=swn4 dir=in}
B 5 -162.5 -102.5 -157.5 -97.5 {name=swp5 dir=in}
B 5 -162.5 -82.5 -157.5 -77.5 {name=swn5 dir=in}
B 5 -162.5 -62.5 -157.5 -57.5 {name=swp6 dir=in}
B 5 -162.5 -42.5 -157.5 -37.5 {name=swn6 dir=in}
B 5 -162.5 -22.5 -157.5 -17.5 {name=cal0 dir=in}
B 5 -162.5 -2.5 -157.5 2.5 {name=calb0 dir=in}
B 5 -162.5 17.5 -157.5 22.5 {name=cal1 dir=in}
B 5 -162.5 37.5 -157.5 42.5 {name=calb1 dir=in}
B 5 -162.5 57.5 -157.5 62.5 {name=cal2 dir=in}
B 5 -162.5 77.5 -157.5 82.5 {name=calb2 dir=in}
B 5 -162.5 97.5 -157.5 102.5 {name=cal3 dir=in}
B 5 -162.5 117.5 -157.5 122.5 {name=calb3 dir=in}
B 5 -162.5 137.5 -157.5 142.5 {name=cal4 dir=in}
B 5 -162.5 157.5 -157.5 162.5 {name=calb4 dir=in}
B 5 -162.5 177.5 -157.5 182.5 {name=cal5 dir=in}
B 5 -162.5 197.5 -157.5 202.5 {name=calb5 dir=in}
B 5 -162.5 217.5 -157.5 222.5 {name=cal6 dir=in}
B 5 -162.5 237.5 -157.5 242.5 {name=calb6 dir=in}
B 5 -162.5 257.5 -157.5 262.5 {name=step0 dir=in}
B 5 -162.5 277.5 -157.5 282.5 {name=step1 dir=in}
B 5 -162.5 297.5 -157.5 302.5 {name=step2 dir=in}
B 5 -162.5 317.5 -157.5 322.5 {name=dirp dir=in}
B 5 -162.5 337.5 -157.5 342.5 {name=dirn dir=in}
B 5 157.5 -342.5 162.5 -337.5 {name=outp dir=inout}
B 5 157.5 -322.5 162.5 -317.5 {name=outn dir=inout}
T {vdda} 0 -375 0 0 0.2 0.2 {hcenter=true}
T {vssa} 0 363 0 0 0.2 0.2 {hcenter=true}
T {vbp} -135 -346 0 0 0.2 0.2 {}
T {vcp} -135 -326 0 0 0.2 0.2 {}
T {swp0} -135 -306 0 0 0.2 0.2 {}
T {swn0} -135 -286 0 0 0.2 0.2 {}
T {swp1} -135 -266 0 0 0.2 0.2 {}
T {swn1} -135 -246 0 0 0.2 0.2 {}
T {swp2} -135 -226 0 0 0.2 0.2 {}
T {swn2} -135 -206 0 0 0.2 0.2 {}
T {swp3} -135 -186 0 0 0.2 0.2 {}
T {swn3} -135 -166 0 0 0.2 0.2 {}
T {swp4} -135 -146 0 0 0.2 0.2 {}
T {swn4} -135 -126 0 0 0.2 0.2 {}
T {swp5} -135 -106 0 0 0.2 0.2 {}
T {swn5} -135 -86 0 0 0.2 0.2 {}
T {swp6} -135 -66 0 0 0.2 0.2 {}
T {swn6} -135 -46 0 0 0.2 0.2 {}
T {cal0} -135 -26 0 0 0.2 0.2 {}
T {calb0} -135 -6 0 0 0.2 0.2 {}
T {cal1} -135 14 0 0 0.2 0.2 {}
T {calb1} -135 34 0 0 0.2 0.2 {}
T {cal2} -135 54 0 0 0.2 0.2 {}
T {calb2} -135 74 0 0 0.2 0.2 {}
T {cal3} -135 94 0 0 0.2 0.2 {}
T {calb3} -135 114 0 0 0.2 0.2 {}
T {cal4} -135 134 0 0 0.2 0.2 {}
T {calb4} -135 154 0 0 0.2 0.2 {}
T {cal5} -135 174 0 0 0.2 0.2 {}
T {calb5} -135 194 0 0 0.2 0.2 {}
T {cal6} -135 214 0 0 0.2 0.2 {}
T {calb6} -135 234 0 0 0.2 0.2 {}
T {step0} -135 254 0 0 0.2 0.2 {}
T {step1} -135 274 0 0 0.2 0.2 {}
T {step2} -135 294 0 0 0.2 0.2 {}
T {dirp} -135 314 0 0 0.2 0.2 {}
T {dirn} -135 334 0 0 0.2 0.2 {}
T {outp} 135 -346 0 1 0.2 0.2 {}
T {outn} 135 -326 0 1 0.2 0.2 {}
T {@symname} 0 -8 0 0 0.3 0.3 {hcenter=true}
T {@name} -140 -400 0 0 0.2 0.2 {}
