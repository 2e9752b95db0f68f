v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vssa}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=vbp}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=vcp}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=swp}
C {ipin.sym} -200 -300 0 0 {name=p6 lab=swn}
C {ipin.sym} -200 -280 0 0 {name=p7 lab=cal}
C {ipin.sym} -200 -260 0 0 {name=p8 lab=calb}
C {ipin.sym} -200 -240 0 0 {name=p9 lab=step0}
C {ipin.sym} -200 -220 0 0 {name=p10 lab=step1}
C {ipin.sym} -200 -200 0 0 {name=p11 lab=step2}
C {ipin.sym} -200 -180 0 0 {name=p12 lab=dirp}
C {ipin.sym} -200 -160 0 0 {name=p13 lab=dirn}
C {iopin.sym} -200 -140 0 0 {name=p14 lab=outp}
C {iopin.sym} -200 -120 0 0 {name=p15 lab=outn}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=Msrc L=2 W=8 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -270 0 1 {name=l0_0 sig_type=std_logic lab=ns}
C {lab_pin.sym} 180 -300 0 0 {name=l0_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 -330 0 1 {name=l0_2 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 220 -300 0 1 {name=l0_3 sig_type=std_logic lab=vdda}
T {32 units, mult=m so each unit draws its own mismatch} 140 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -300 0 0 {name=Mcas L=0.5 W=32 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -270 0 1 {name=l1_0 sig_type=std_logic lab=nc}
C {lab_pin.sym} 440 -300 0 0 {name=l1_1 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 480 -330 0 1 {name=l1_2 sig_type=std_logic lab=ns}
C {lab_pin.sym} 480 -300 0 1 {name=l1_3 sig_type=std_logic lab=vdda}
T {one lvt cascode per cell quarter, as drawn} 400 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -300 0 0 {name=Mswp L=0.35 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -270 0 1 {name=l2_0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 700 -300 0 0 {name=l2_1 sig_type=std_logic lab=swp}
C {lab_pin.sym} 740 -330 0 1 {name=l2_2 sig_type=std_logic lab=nc}
C {lab_pin.sym} 740 -300 0 1 {name=l2_3 sig_type=std_logic lab=nc}
T {switch, two 8 um fingers, well on the common node} 660 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -300 0 0 {name=Mswn L=0.35 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 -270 0 1 {name=l3_0 sig_type=std_logic lab=outn}
C {lab_pin.sym} 960 -300 0 0 {name=l3_1 sig_type=std_logic lab=swn}
C {lab_pin.sym} 1000 -330 0 1 {name=l3_2 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1000 -300 0 1 {name=l3_3 sig_type=std_logic lab=nc}
T {switch, matched to Mswp} 920 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -300 0 0 {name=Mcal0 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -270 0 1 {name=l4_0 sig_type=std_logic lab=nb0}
C {lab_pin.sym} 1220 -300 0 0 {name=l4_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1260 -330 0 1 {name=l4_2 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1260 -300 0 1 {name=l4_3 sig_type=std_logic lab=vdda}
T {calibration step unit, 0.02 to 0.05 LSB over the corners} 1180 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=Mcal1 L=8 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -270 0 1 {name=l5_0 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 1480 -300 0 0 {name=l5_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1520 -330 0 1 {name=l5_2 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1520 -300 0 1 {name=l5_3 sig_type=std_logic lab=vdda}
T {two step units, copies of Mcal0 so the weights hold} 1440 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=Mcal2 L=8 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -70 0 1 {name=l6_0 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 180 -100 0 0 {name=l6_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 -130 0 1 {name=l6_2 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 220 -100 0 1 {name=l6_3 sig_type=std_logic lab=vdda}
T {four step units} 140 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -100 0 0 {name=Msel0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -70 0 1 {name=l7_0 sig_type=std_logic lab=ncal}
C {lab_pin.sym} 440 -100 0 0 {name=l7_1 sig_type=std_logic lab=step0}
C {lab_pin.sym} 480 -130 0 1 {name=l7_2 sig_type=std_logic lab=nb0}
C {lab_pin.sym} 480 -100 0 1 {name=l7_3 sig_type=std_logic lab=vssa}
T {static step select} 400 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -100 0 0 {name=Msel1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -70 0 1 {name=l8_0 sig_type=std_logic lab=ncal}
C {lab_pin.sym} 700 -100 0 0 {name=l8_1 sig_type=std_logic lab=step1}
C {lab_pin.sym} 740 -130 0 1 {name=l8_2 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 740 -100 0 1 {name=l8_3 sig_type=std_logic lab=vssa}
T {static step select} 660 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -100 0 0 {name=Msel2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 -70 0 1 {name=l9_0 sig_type=std_logic lab=ncal}
C {lab_pin.sym} 960 -100 0 0 {name=l9_1 sig_type=std_logic lab=step2}
C {lab_pin.sym} 1000 -130 0 1 {name=l9_2 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 1000 -100 0 1 {name=l9_3 sig_type=std_logic lab=vssa}
T {static step select} 920 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 -100 0 0 {name=Mcon L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 -70 0 1 {name=l10_0 sig_type=std_logic lab=ncy}
C {lab_pin.sym} 1220 -100 0 0 {name=l10_1 sig_type=std_logic lab=calb}
C {lab_pin.sym} 1260 -130 0 1 {name=l10_2 sig_type=std_logic lab=ncal}
C {lab_pin.sym} 1260 -100 0 1 {name=l10_3 sig_type=std_logic lab=ncal}
T {pulse switch, minimum size} 1180 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -100 0 0 {name=Mcoff L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -70 0 1 {name=l11_0 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1480 -100 0 0 {name=l11_1 sig_type=std_logic lab=cal}
C {lab_pin.sym} 1520 -130 0 1 {name=l11_2 sig_type=std_logic lab=ncal}
C {lab_pin.sym} 1520 -100 0 1 {name=l11_3 sig_type=std_logic lab=ncal}
T {dump switch, matched to Mcon} 1440 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=Mdirp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=l12_0 sig_type=std_logic lab=ncy}
C {lab_pin.sym} 180 100 0 0 {name=l12_1 sig_type=std_logic lab=dirp}
C {lab_pin.sym} 220 70 0 1 {name=l12_2 sig_type=std_logic lab=outp}
C {lab_pin.sym} 220 100 0 1 {name=l12_3 sig_type=std_logic lab=vssa}
T {static sign select; nfet passes the near-ground output level} 140 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 100 0 0 {name=Mdirn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 130 0 1 {name=l13_0 sig_type=std_logic lab=ncy}
C {lab_pin.sym} 440 100 0 0 {name=l13_1 sig_type=std_logic lab=dirn}
C {lab_pin.sym} 480 70 0 1 {name=l13_2 sig_type=std_logic lab=outn}
C {lab_pin.sym} 480 100 0 1 {name=l13_3 sig_type=std_logic lab=vssa}
T {static sign select, matched to Mdirp} 400 145 0 0 0.2 0.2 {}
