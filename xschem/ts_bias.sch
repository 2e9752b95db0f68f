v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vssa}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=iref}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=range2}
C {opin.sym} -200 -320 0 0 {name=p5 lab=vbp}
C {opin.sym} -200 -300 0 0 {name=p6 lab=vcp}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=Mpin L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -270 0 1 {name=l0_0 sig_type=std_logic lab=iref}
C {lab_pin.sym} 180 -300 0 0 {name=l0_1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 220 -330 0 1 {name=l0_2 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 220 -300 0 1 {name=l0_3 sig_type=std_logic lab=vdda}
T {pin diode, short so the pin node settles in a few ns} 140 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -300 0 0 {name=Mgain L=1 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -270 0 1 {name=l1_0 sig_type=std_logic lab=ngain}
C {lab_pin.sym} 440 -300 0 0 {name=l1_1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 480 -330 0 1 {name=l1_2 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 480 -300 0 1 {name=l1_3 sig_type=std_logic lab=vdda}
T {x8 copy: 400 uA charge the 50 pF gate line in under 100 ns} 400 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -300 0 0 {name=Mgn1 L=2 W=24 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -330 0 1 {name=l2_0 sig_type=std_logic lab=ngain}
C {lab_pin.sym} 700 -300 0 0 {name=l2_1 sig_type=std_logic lab=ngain}
C {lab_pin.sym} 740 -270 0 1 {name=l2_2 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 740 -300 0 1 {name=l2_3 sig_type=std_logic lab=vssa}
T {sink mirror input, Vov near 0.15 V} 660 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -300 0 0 {name=Mgn2 L=2 W=24 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 -330 0 1 {name=l3_0 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 960 -300 0 0 {name=l3_1 sig_type=std_logic lab=ngain}
C {lab_pin.sym} 1000 -270 0 1 {name=l3_2 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1000 -300 0 1 {name=l3_3 sig_type=std_logic lab=vssa}
T {sink mirror output, saturated down to vbp = 0.3 V at ss_cold} 920 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -300 0 0 {name=Mrefa L=2 W=8 nf=1 mult=51 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -270 0 1 {name=l4_0 sig_type=std_logic lab=nra}
C {lab_pin.sym} 1220 -300 0 0 {name=l4_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1260 -330 0 1 {name=l4_2 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1260 -300 0 1 {name=l4_3 sig_type=std_logic lab=vdda}
T {half replica, 51 unit devices (400 uA is 51 LSB at 2 mA)} 1180 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -300 0 0 {name=Mrca L=0.5 W=4 nf=1 mult=51 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -270 0 1 {name=l5_0 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1480 -300 0 0 {name=l5_1 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1520 -330 0 1 {name=l5_2 sig_type=std_logic lab=nra}
C {lab_pin.sym} 1520 -300 0 1 {name=l5_3 sig_type=std_logic lab=vdda}
T {cascode at the cells' density} 1440 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=Mrefb L=2 W=8 nf=1 mult=51 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -70 0 1 {name=l6_0 sig_type=std_logic lab=nrb}
C {lab_pin.sym} 180 -100 0 0 {name=l6_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 -130 0 1 {name=l6_2 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 220 -100 0 1 {name=l6_3 sig_type=std_logic lab=vdda}
T {second half, dropped in the 2 mA range} 140 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -100 0 0 {name=Mrcb L=0.5 W=4 nf=1 mult=51 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -70 0 1 {name=l7_0 sig_type=std_logic lab=nrs}
C {lab_pin.sym} 440 -100 0 0 {name=l7_1 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 480 -130 0 1 {name=l7_2 sig_type=std_logic lab=nrb}
C {lab_pin.sym} 480 -100 0 1 {name=l7_3 sig_type=std_logic lab=vdda}
T {cascode of the second half} 400 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -100 0 0 {name=Mrs L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -130 0 1 {name=l8_0 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 700 -100 0 0 {name=l8_1 sig_type=std_logic lab=range2_n}
C {lab_pin.sym} 740 -70 0 1 {name=l8_2 sig_type=std_logic lab=nrs}
C {lab_pin.sym} 740 -100 0 1 {name=l8_3 sig_type=std_logic lab=vssa}
T {range switch; an nfet, since vbp sits too low for a pfet to turn on} 660 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 -100 0 0 {name=Mrip L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 -70 0 1 {name=l9_0 sig_type=std_logic lab=range2_n}
C {lab_pin.sym} 960 -100 0 0 {name=l9_1 sig_type=std_logic lab=range2}
C {lab_pin.sym} 1000 -130 0 1 {name=l9_2 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1000 -100 0 1 {name=l9_3 sig_type=std_logic lab=vdda}
T {range inverter} 920 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -100 0 0 {name=Mrin L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -130 0 1 {name=l10_0 sig_type=std_logic lab=range2_n}
C {lab_pin.sym} 1220 -100 0 0 {name=l10_1 sig_type=std_logic lab=range2}
C {lab_pin.sym} 1260 -70 0 1 {name=l10_2 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1260 -100 0 1 {name=l10_3 sig_type=std_logic lab=vssa}
T {range inverter} 1180 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -100 0 0 {name=Mcopy L=2 W=8 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -70 0 1 {name=l11_0 sig_type=std_logic lab=nvc}
C {lab_pin.sym} 1480 -100 0 0 {name=l11_1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1520 -130 0 1 {name=l11_2 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1520 -100 0 1 {name=l11_3 sig_type=std_logic lab=vdda}
T {16 units feed the cascode bias} 1440 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=Mn1 L=1 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l12_0 sig_type=std_logic lab=nvc}
C {lab_pin.sym} 180 100 0 0 {name=l12_1 sig_type=std_logic lab=nvc}
C {lab_pin.sym} 220 130 0 1 {name=l12_2 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 220 100 0 1 {name=l12_3 sig_type=std_logic lab=vssa}
T {mirror input} 140 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 100 0 0 {name=Mn2 L=1 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 70 0 1 {name=l13_0 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 440 100 0 0 {name=l13_1 sig_type=std_logic lab=nvc}
C {lab_pin.sym} 480 130 0 1 {name=l13_2 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 480 100 0 1 {name=l13_3 sig_type=std_logic lab=vssa}
T {mirror output} 400 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 100 0 0 {name=Mvd L=1 W=1.2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 130 0 1 {name=l14_0 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 700 100 0 0 {name=l14_1 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 740 70 0 1 {name=l14_2 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 740 100 0 1 {name=l14_3 sig_type=std_logic lab=vdda}
T {diode sets the source VDS near Vdsat + 0.15 V} 660 145 0 0 0.2 0.2 {}
