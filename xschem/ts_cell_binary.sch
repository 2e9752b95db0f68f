v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdda}
C {ipin.sym} -200 -380 0 0 {name=p2 lab=vbp}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=vcp}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=swp}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=swn}
C {iopin.sym} -200 -300 0 0 {name=p6 lab=outp}
C {iopin.sym} -200 -280 0 0 {name=p7 lab=outn}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=Msrc L=2 W=8 nf=1 mult=units ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -270 0 1 {name=l0_0 sig_type=std_logic lab=ns}
C {lab_pin.sym} 180 -300 0 0 {name=l0_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 -330 0 1 {name=l0_2 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 220 -300 0 1 {name=l0_3 sig_type=std_logic lab=vdda}
T {unit source W/L 8/2, 16 um2 keeps sigma(I)/I near 1 % at 1 mA} 140 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -300 0 0 {name=Mcas L=0.5 W=4 nf=1 mult=units ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -270 0 1 {name=l1_0 sig_type=std_logic lab=nc}
C {lab_pin.sym} 440 -300 0 0 {name=l1_1 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 480 -330 0 1 {name=l1_2 sig_type=std_logic lab=ns}
C {lab_pin.sym} 480 -300 0 1 {name=l1_3 sig_type=std_logic lab=vdda}
T {lvt cascode, Vov near 0.15 V to save headroom} 400 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -300 0 0 {name=Mswp L=0.35 W=0.5 nf=1 mult=units ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -270 0 1 {name=l2_0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 700 -300 0 0 {name=l2_1 sig_type=std_logic lab=swp}
C {lab_pin.sym} 740 -330 0 1 {name=l2_2 sig_type=std_logic lab=nc}
C {lab_pin.sym} 740 -300 0 1 {name=l2_3 sig_type=std_logic lab=nc}
T {switch, well on the common node (no body effect)} 660 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -300 0 0 {name=Mswn L=0.35 W=0.5 nf=1 mult=units ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 -270 0 1 {name=l3_0 sig_type=std_logic lab=outn}
C {lab_pin.sym} 960 -300 0 0 {name=l3_1 sig_type=std_logic lab=swn}
C {lab_pin.sym} 1000 -330 0 1 {name=l3_2 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1000 -300 0 1 {name=l3_3 sig_type=std_logic lab=nc}
T {switch, matched to Mswp} 920 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 -300 0 0 {name=Mdp L=0.35 W=0.5 nf=1 mult='32-units' ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 -270 0 1 {name=l4_0 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 -300 0 0 {name=l4_1 sig_type=std_logic lab=swp}
C {lab_pin.sym} 1260 -330 0 1 {name=l4_2 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1260 -300 0 1 {name=l4_3 sig_type=std_logic lab=vdda}
T {dummy gate, so every driver sees a unary cell's load} 1180 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -300 0 0 {name=Mdn L=0.35 W=0.5 nf=1 mult='32-units' ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -270 0 1 {name=l5_0 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1480 -300 0 0 {name=l5_1 sig_type=std_logic lab=swn}
C {lab_pin.sym} 1520 -330 0 1 {name=l5_2 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1520 -300 0 1 {name=l5_3 sig_type=std_logic lab=vdda}
T {dummy gate on the swn line} 1440 -255 0 0 0.2 0.2 {}
