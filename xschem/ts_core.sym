v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* ts_core is the subcircuit of spice/ts_core.spice, which the deck includes"}
V {}
S {}
E {}
L 4 -120 -260 120 -260 {}
L 4 -120 260 120 260 {}
L 4 -120 -260 -120 260 {}
L 4 120 -260 120 260 {}
L 4 -20 -280 -20 -260 {}
L 4 -20 260 -20 280 {}
L 4 20 -280 20 -260 {}
L 4 20 260 20 280 {}
L 4 -140 -220 -120 -220 {}
L 4 -140 -200 -120 -200 {}
L 4 -140 -180 -120 -180 {}
L 4 -140 -160 -120 -160 {}
L 4 -140 -140 -120 -140 {}
L 4 -140 -120 -120 -120 {}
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
L 4 -140 120 -120 120 {}
L 4 -140 140 -120 140 {}
L 4 -140 160 -120 160 {}
L 4 -140 180 -120 180 {}
L 4 -140 200 -120 200 {}
L 4 -140 220 -120 220 {}
L 4 120 -220 140 -220 {}
L 4 120 -200 140 -200 {}
L 4 120 -180 140 -180 {}
L 4 120 -160 140 -160 {}
L 4 120 -140 140 -140 {}
L 4 120 -120 140 -120 {}
L 4 120 -100 140 -100 {}
L 4 120 -80 140 -80 {}
L 4 120 -60 140 -60 {}
L 4 120 -40 140 -40 {}
L 4 120 -20 140 -20 {}
L 4 120 0 140 0 {}
L 4 120 20 140 20 {}
L 4 120 40 140 40 {}
L 4 120 60 140 60 {}
L 4 120 80 140 80 {}
B 5 -22.5 -282.5 -17.5 -277.5 {name=vdda dir=inout}
B 5 -22.5 277.5 -17.5 282.5 {name=vssa dir=inout}
B 5 17.5 -282.5 22.5 -277.5 {name=vddd dir=inout}
B 5 17.5 277.5 22.5 282.5 {name=vssd dir=inout}
B 5 -142.5 -222.5 -137.5 -217.5 {name=clk dir=in}
B 5 -142.5 -202.5 -137.5 -197.5 {name=d0 dir=in}
B 5 -142.5 -182.5 -137.5 -177.5 {name=d1 dir=in}
B 5 -142.5 -162.5 -137.5 -157.5 {name=d2 dir=in}
B 5 -142.5 -142.5 -137.5 -137.5 {name=d3 dir=in}
B 5 -142.5 -122.5 -137.5 -117.5 {name=d4 dir=in}
B 5 -142.5 -102.5 -137.5 -97.5 {name=d5 dir=in}
B 5 -142.5 -82.5 -137.5 -77.5 {name=d6 dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=d7 dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=pulse0 dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=pulse1 dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=pulse2 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=pulse3 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=pulse4 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=pulse5 dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=pulse6 dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=step0 dir=in}
B 5 -142.5 117.5 -137.5 122.5 {name=step1 dir=in}
B 5 -142.5 137.5 -137.5 142.5 {name=step2 dir=in}
B 5 -142.5 157.5 -137.5 162.5 {name=dirp dir=in}
B 5 -142.5 177.5 -137.5 182.5 {name=dirn dir=in}
B 5 -142.5 197.5 -137.5 202.5 {name=vbp dir=in}
B 5 -142.5 217.5 -137.5 222.5 {name=vcp dir=in}
B 5 137.5 -222.5 142.5 -217.5 {name=outp dir=inout}
B 5 137.5 -202.5 142.5 -197.5 {name=outn dir=inout}
B 5 137.5 -182.5 142.5 -177.5 {name=tnext0 dir=out}
B 5 137.5 -162.5 142.5 -157.5 {name=tnext1 dir=out}
B 5 137.5 -142.5 142.5 -137.5 {name=tnext2 dir=out}
B 5 137.5 -122.5 142.5 -117.5 {name=tnext3 dir=out}
B 5 137.5 -102.5 142.5 -97.5 {name=tnext4 dir=out}
B 5 137.5 -82.5 142.5 -77.5 {name=tnext5 dir=out}
B 5 137.5 -62.5 142.5 -57.5 {name=tnext6 dir=out}
B 5 137.5 -42.5 142.5 -37.5 {name=tnown0 dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=tnown1 dir=out}
B 5 137.5 -2.5 142.5 2.5 {name=tnown2 dir=out}
B 5 137.5 17.5 142.5 22.5 {name=tnown3 dir=out}
B 5 137.5 37.5 142.5 42.5 {name=tnown4 dir=out}
B 5 137.5 57.5 142.5 62.5 {name=tnown5 dir=out}
B 5 137.5 77.5 142.5 82.5 {name=tnown6 dir=out}
T {vdda} -20 -255 0 0 0.2 0.2 {hcenter=true}
T {vssa} -20 243 0 0 0.2 0.2 {hcenter=true}
T {vddd} 20 -255 0 0 0.2 0.2 {hcenter=true}
T {vssd} 20 243 0 0 0.2 0.2 {hcenter=true}
T {clk} -115 -226 0 0 0.2 0.2 {}
T {d0} -115 -206 0 0 0.2 0.2 {}
T {d1} -115 -186 0 0 0.2 0.2 {}
T {d2} -115 -166 0 0 0.2 0.2 {}
T {d3} -115 -146 0 0 0.2 0.2 {}
T {d4} -115 -126 0 0 0.2 0.2 {}
T {d5} -115 -106 0 0 0.2 0.2 {}
T {d6} -115 -86 0 0 0.2 0.2 {}
T {d7} -115 -66 0 0 0.2 0.2 {}
T {pulse0} -115 -46 0 0 0.2 0.2 {}
T {pulse1} -115 -26 0 0 0.2 0.2 {}
T {pulse2} -115 -6 0 0 0.2 0.2 {}
T {pulse3} -115 14 0 0 0.2 0.2 {}
T {pulse4} -115 34 0 0 0.2 0.2 {}
T {pulse5} -115 54 0 0 0.2 0.2 {}
T {pulse6} -115 74 0 0 0.2 0.2 {}
T {step0} -115 94 0 0 0.2 0.2 {}
T {step1} -115 114 0 0 0.2 0.2 {}
T {step2} -115 134 0 0 0.2 0.2 {}
T {dirp} -115 154 0 0 0.2 0.2 {}
T {dirn} -115 174 0 0 0.2 0.2 {}
T {vbp} -115 194 0 0 0.2 0.2 {}
T {vcp} -115 214 0 0 0.2 0.2 {}
T {outp} 115 -226 0 1 0.2 0.2 {}
T {outn} 115 -206 0 1 0.2 0.2 {}
T {tnext0} 115 -186 0 1 0.2 0.2 {}
T {tnext1} 115 -166 0 1 0.2 0.2 {}
T {tnext2} 115 -146 0 1 0.2 0.2 {}
T {tnext3} 115 -126 0 1 0.2 0.2 {}
T {tnext4} 115 -106 0 1 0.2 0.2 {}
T {tnext5} 115 -86 0 1 0.2 0.2 {}
T {tnext6} 115 -66 0 1 0.2 0.2 {}
T {tnown0} 115 -46 0 1 0.2 0.2 {}
T {tnown1} 115 -26 0 1 0.2 0.2 {}
T {tnown2} 115 -6 0 1 0.2 0.2 {}
T {tnown3} 115 14 0 1 0.2 0.2 {}
T {tnown4} 115 34 0 1 0.2 0.2 {}
T {tnown5} 115 54 0 1 0.2 0.2 {}
T {tnown6} 115 74 0 1 0.2 0.2 {}
T {@symname} 0 -8 0 0 0.3 0.3 {hcenter=true}
T {@name} -120 -280 0 0 0.2 0.2 {}
