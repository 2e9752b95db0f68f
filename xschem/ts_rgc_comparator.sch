v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -800 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} 40 -770 0 0 {name=p2 lab=vssa}
C {devices/iopin.sym} 40 -740 0 0 {name=p3 lab=isense}
C {devices/iopin.sym} 40 -710 0 0 {name=p4 lab=iref}
C {devices/opin.sym} 40 -680 0 1 {name=p5 lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -600 0 0 {name=MA L=2 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l1 sig_type=std_logic lab=cgate}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l2 sig_type=std_logic lab=isense}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l4 sig_type=std_logic lab=vdda}
T {booster, holds isense one VSG below vdda.
3/2 in moderate inversion: wider leaves the sensor too little VDS at ff hot,
narrower leaves the load too little VDS at ss cold} 340 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -600 0 0 {name=MNL L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -630 0 1 {name=l5 sig_type=std_logic lab=cgate}
C {devices/lab_pin.sym} 540 -600 0 0 {name=l6 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 580 -570 0 1 {name=l7 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 580 -600 0 1 {name=l36 sig_type=std_logic lab=vssa}
T {booster load, half of MNB.
Long and in weak inversion, so it stays saturated
with cgate near 0.25 V at ss cold and low R} 600 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 -600 0 0 {name=MC L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 -570 0 1 {name=l8 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 800 -600 0 0 {name=l9 sig_type=std_logic lab=cgate}
C {devices/lab_pin.sym} 840 -630 0 1 {name=l10 sig_type=std_logic lab=isense}
C {devices/lab_pin.sym} 840 -600 0 1 {name=l11 sig_type=std_logic lab=isense}
T {cascode, wide for low VSG headroom} 860 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -600 0 0 {name=MPO1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -570 0 1 {name=l12 sig_type=std_logic lab=ybar}
C {devices/lab_pin.sym} 1060 -600 0 0 {name=l13 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1100 -630 0 1 {name=l14 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1100 -600 0 1 {name=l15 sig_type=std_logic lab=vdda}
T {first inverter on the compare node} 1120 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -600 0 0 {name=MNO1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -630 0 1 {name=l16 sig_type=std_logic lab=ybar}
C {devices/lab_pin.sym} 1320 -600 0 0 {name=l17 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1360 -570 0 1 {name=l18 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1360 -600 0 1 {name=l19 sig_type=std_logic lab=vssa}
T {first inverter on the compare node} 1380 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -600 0 0 {name=MPO2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -570 0 1 {name=l20 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l21 sig_type=std_logic lab=ybar}
C {devices/lab_pin.sym} 1620 -630 0 1 {name=l22 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1620 -600 0 1 {name=l23 sig_type=std_logic lab=vdda}
T {output inverter} 1640 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -380 0 0 {name=MNO2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l24 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 280 -380 0 0 {name=l25 sig_type=std_logic lab=ybar}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l26 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 320 -380 0 1 {name=l27 sig_type=std_logic lab=vssa}
T {output inverter} 340 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -380 0 0 {name=MH L=2 W=0.6 nf=1 mult=1 ad=0.174 pd=1.78 as=0.174 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 -350 0 1 {name=l28 sig_type=std_logic lab=hyst}
C {devices/lab_pin.sym} 540 -380 0 0 {name=l29 sig_type=std_logic lab=cgate}
C {devices/lab_pin.sym} 580 -410 0 1 {name=l30 sig_type=std_logic lab=isense}
C {devices/lab_pin.sym} 580 -380 0 1 {name=l31 sig_type=std_logic lab=isense}
T {hysteresis tap beside MC, takes about 2 % of the sensed current.
At 0.6/2 the share stays within 1.7 to 2.0 % over the corners,
and a 0.42 um wide tap spread it by a factor of two} 600 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -380 0 0 {name=MS L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -410 0 1 {name=l32 sig_type=std_logic lab=hyst}
C {devices/lab_pin.sym} 1320 -380 0 0 {name=l33 sig_type=std_logic lab=ybar}
C {devices/lab_pin.sym} 1360 -350 0 1 {name=l34 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1360 -380 0 1 {name=l35 sig_type=std_logic lab=vssa}
T {dumps the tap while out is low, which moves the rising trip up.
Minimum size, since it only switches and its gate is the sole load it adds to ybar} 1380 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -160 0 0 {name=MNB L=4 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l37 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l38 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l39 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 320 -160 0 1 {name=l40 sig_type=std_logic lab=vssa}
T {load bias diode, twice MNL (1.7 uA at tt), so RBB stays at 600 um for a 0.86 uA booster} 340 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 -160 0 0 {name=RBB W=0.35 L=600 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 -190 0 1 {name=l41 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 560 -130 0 1 {name=l42 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 540 -160 0 0 {name=l43 sig_type=std_logic lab=vssa}
T {load bias from vdda, so the symbol needs no bias port.
The loop gain is gm/gds of weak-inversion devices, so the
0.65 to 1.1 uA spread of the load over the corners hardly moves it} 600 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 -160 0 0 {name=CC W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 -190 0 1 {name=l44 sig_type=std_logic lab=cgate}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l45 sig_type=std_logic lab=vssa}
T {about 53 fF, the dominant pole of the booster loop.
Without it the loop crosses unity at 60 to 150 MHz with 16 to 26 deg of margin} 860 -120 0 0 0.2 0.2 {}
