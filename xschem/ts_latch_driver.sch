v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {edge-triggered switch driver, static output stage, outputs cross low} -200 -480 0 0 0.4 0.4 {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vddd}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vssd}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=clk}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=d}
C {opin.sym} -200 -320 0 0 {name=p5 lab=q}
C {opin.sym} -200 -300 0 0 {name=p6 lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M1 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -270 0 1 {name=l0_0 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 180 -300 0 0 {name=l0_1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 -330 0 1 {name=l0_2 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 220 -300 0 1 {name=l0_3 sig_type=std_logic lab=vddd}
T {clock inverter, five loads} 140 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -300 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -270 0 1 {name=l1_0 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 440 -300 0 0 {name=l1_1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 480 -330 0 1 {name=l1_2 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 480 -300 0 1 {name=l1_3 sig_type=std_logic lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 720 -300 0 0 {name=M3 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -270 0 1 {name=l2_0 sig_type=std_logic lab=mp}
C {lab_pin.sym} 700 -300 0 0 {name=l2_1 sig_type=std_logic lab=d}
C {lab_pin.sym} 740 -330 0 1 {name=l2_2 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 740 -300 0 1 {name=l2_3 sig_type=std_logic lab=vddd}
T {master, open while clk is low; wide for the setup of a falling d} 660 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 -300 0 0 {name=M4 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 -270 0 1 {name=l3_0 sig_type=std_logic lab=mb}
C {lab_pin.sym} 960 -300 0 0 {name=l3_1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1000 -330 0 1 {name=l3_2 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1000 -300 0 1 {name=l3_3 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -300 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -270 0 1 {name=l4_0 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1220 -300 0 0 {name=l4_1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1260 -330 0 1 {name=l4_2 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1260 -300 0 1 {name=l4_3 sig_type=std_logic lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -300 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -270 0 1 {name=l5_0 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1480 -300 0 0 {name=l5_1 sig_type=std_logic lab=d}
C {lab_pin.sym} 1520 -330 0 1 {name=l5_2 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1520 -300 0 1 {name=l5_3 sig_type=std_logic lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -70 0 1 {name=l6_0 sig_type=std_logic lab=m}
C {lab_pin.sym} 180 -100 0 0 {name=l6_1 sig_type=std_logic lab=mb}
C {lab_pin.sym} 220 -130 0 1 {name=l6_2 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 220 -100 0 1 {name=l6_3 sig_type=std_logic lab=vddd}
T {master output} 140 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -100 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -70 0 1 {name=l7_0 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 440 -100 0 0 {name=l7_1 sig_type=std_logic lab=mb}
C {lab_pin.sym} 480 -130 0 1 {name=l7_2 sig_type=std_logic lab=m}
C {lab_pin.sym} 480 -100 0 1 {name=l7_3 sig_type=std_logic lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 720 -100 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -70 0 1 {name=l8_0 sig_type=std_logic lab=ya}
C {lab_pin.sym} 700 -100 0 0 {name=l8_1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 740 -130 0 1 {name=l8_2 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 740 -100 0 1 {name=l8_3 sig_type=std_logic lab=vddd}
T {slave set path; the pull-ups lead, so y and yb cross high} 660 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 -100 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 -70 0 1 {name=l9_0 sig_type=std_logic lab=y}
C {lab_pin.sym} 960 -100 0 0 {name=l9_1 sig_type=std_logic lab=m}
C {lab_pin.sym} 1000 -130 0 1 {name=l9_2 sig_type=std_logic lab=ya}
C {lab_pin.sym} 1000 -100 0 1 {name=l9_3 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -100 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -70 0 1 {name=l10_0 sig_type=std_logic lab=y}
C {lab_pin.sym} 1220 -100 0 0 {name=l10_1 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1260 -130 0 1 {name=l10_2 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1260 -100 0 1 {name=l10_3 sig_type=std_logic lab=vddd}
T {keeper} 1180 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -100 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -70 0 1 {name=l11_0 sig_type=std_logic lab=yn}
C {lab_pin.sym} 1480 -100 0 0 {name=l11_1 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1520 -130 0 1 {name=l11_2 sig_type=std_logic lab=y}
C {lab_pin.sym} 1520 -100 0 1 {name=l11_3 sig_type=std_logic lab=vssd}
T {reset follows the other side} 1440 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=l12_0 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 180 100 0 0 {name=l12_1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 220 70 0 1 {name=l12_2 sig_type=std_logic lab=yn}
C {lab_pin.sym} 220 100 0 1 {name=l12_3 sig_type=std_logic lab=vssd}
T {hold} 140 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 100 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 130 0 1 {name=l13_0 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 440 100 0 0 {name=l13_1 sig_type=std_logic lab=m}
C {lab_pin.sym} 480 70 0 1 {name=l13_2 sig_type=std_logic lab=yn}
C {lab_pin.sym} 480 100 0 1 {name=l13_3 sig_type=std_logic lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 720 100 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 130 0 1 {name=l14_0 sig_type=std_logic lab=yba}
C {lab_pin.sym} 700 100 0 0 {name=l14_1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 740 70 0 1 {name=l14_2 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 740 100 0 1 {name=l14_3 sig_type=std_logic lab=vddd}
T {matched to M9} 660 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 100 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 130 0 1 {name=l15_0 sig_type=std_logic lab=yb}
C {lab_pin.sym} 960 100 0 0 {name=l15_1 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1000 70 0 1 {name=l15_2 sig_type=std_logic lab=yba}
C {lab_pin.sym} 1000 100 0 1 {name=l15_3 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 1240 100 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 130 0 1 {name=l16_0 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1220 100 0 0 {name=l16_1 sig_type=std_logic lab=y}
C {lab_pin.sym} 1260 70 0 1 {name=l16_2 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1260 100 0 1 {name=l16_3 sig_type=std_logic lab=vddd}
T {keeper} 1180 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 130 0 1 {name=l17_0 sig_type=std_logic lab=ybn}
C {lab_pin.sym} 1480 100 0 0 {name=l17_1 sig_type=std_logic lab=y}
C {lab_pin.sym} 1520 70 0 1 {name=l17_2 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1520 100 0 1 {name=l17_3 sig_type=std_logic lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=l18_0 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 180 300 0 0 {name=l18_1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 220 270 0 1 {name=l18_2 sig_type=std_logic lab=ybn}
C {lab_pin.sym} 220 300 0 1 {name=l18_3 sig_type=std_logic lab=vssd}
C {sky130_fd_pr/nfet_01v8.sym} 460 300 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 330 0 1 {name=l19_0 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 440 300 0 0 {name=l19_1 sig_type=std_logic lab=mb}
C {lab_pin.sym} 480 270 0 1 {name=l19_2 sig_type=std_logic lab=ybn}
C {lab_pin.sym} 480 300 0 1 {name=l19_3 sig_type=std_logic lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 720 300 0 0 {name=M21 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 330 0 1 {name=l20_0 sig_type=std_logic lab=q}
C {lab_pin.sym} 700 300 0 0 {name=l20_1 sig_type=std_logic lab=y}
C {lab_pin.sym} 740 270 0 1 {name=l20_2 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 740 300 0 1 {name=l20_3 sig_type=std_logic lab=vddd}
T {static output stage, no clocked device on a switch gate} 660 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 300 0 0 {name=M22 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 330 0 1 {name=l21_0 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 960 300 0 0 {name=l21_1 sig_type=std_logic lab=y}
C {lab_pin.sym} 1000 270 0 1 {name=l21_2 sig_type=std_logic lab=q}
C {lab_pin.sym} 1000 300 0 1 {name=l21_3 sig_type=std_logic lab=vssd}
T {strong fall into the 50 fF switch gate} 920 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 300 0 0 {name=M23 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 330 0 1 {name=l22_0 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1220 300 0 0 {name=l22_1 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1260 270 0 1 {name=l22_2 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1260 300 0 1 {name=l22_3 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M24 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 330 0 1 {name=l23_0 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1480 300 0 0 {name=l23_1 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1520 270 0 1 {name=l23_2 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1520 300 0 1 {name=l23_3 sig_type=std_logic lab=vssd}
