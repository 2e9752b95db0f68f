v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -800 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} 40 -770 0 0 {name=p2 lab=vssa}
C {devices/iopin.sym} 40 -740 0 0 {name=p3 lab=iref_a}
C {devices/iopin.sym} 40 -710 0 0 {name=p4 lab=iref_b}
C {devices/opin.sym} 40 -680 0 1 {name=p5 lab=vref}
C {devices/opin.sym} 40 -650 0 1 {name=p6 lab=ref_ok}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -600 0 0 {name=MP1 L=2 W=64 nf=1 mult=1 ad=18.56 pd=128.58 as=18.56 ps=128.58 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l1 sig_type=std_logic lab=core1}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l2 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l4 sig_type=std_logic lab=vdda}
T {core mirror, wide for headroom at ss_cold} 340 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -600 0 0 {name=MP2 L=2 W=64 nf=1 mult=1 ad=18.56 pd=128.58 as=18.56 ps=128.58 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 -570 0 1 {name=l5 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 540 -600 0 0 {name=l6 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 580 -630 0 1 {name=l7 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 580 -600 0 1 {name=l8 sig_type=std_logic lab=vdda}
T {core mirror diode, wide so MN2 keeps its VDS} 600 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -600 0 0 {name=MN1 L=1 W=32 nf=1 mult=1 ad=9.28 pd=64.58 as=9.28 ps=64.58 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 -630 0 1 {name=l9 sig_type=std_logic lab=core1}
C {devices/lab_pin.sym} 800 -600 0 0 {name=l10 sig_type=std_logic lab=core1}
C {devices/lab_pin.sym} 840 -570 0 1 {name=l11 sig_type=std_logic lab=emit1}
C {devices/lab_pin.sym} 840 -600 0 1 {name=l12 sig_type=std_logic lab=vssa}
T {pair diode, weak inversion for headroom} 860 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 -600 0 0 {name=MN2 L=1 W=32 nf=1 mult=1 ad=9.28 pd=64.58 as=9.28 ps=64.58 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 -630 0 1 {name=l13 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1060 -600 0 0 {name=l14 sig_type=std_logic lab=core1}
C {devices/lab_pin.sym} 1100 -570 0 1 {name=l15 sig_type=std_logic lab=emit2}
C {devices/lab_pin.sym} 1100 -600 0 1 {name=l16 sig_type=std_logic lab=vssa}
T {pair, matches MN1 so emit2 follows emit1} 1120 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1340 -600 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=2 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -570 0 1 {name=l17 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1320 -600 0 0 {name=l18 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1360 -630 0 1 {name=l19 sig_type=std_logic lab=emit1}
T {VEB device} 1380 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1600 -600 0 0 {name=Q2 model=pnp_05v5_W3p40L3p40 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -570 0 1 {name=l20 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l21 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1620 -630 0 1 {name=l22 sig_type=std_logic lab=qptat}
T {delta-VBE device, ratio N} 1640 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -380 0 0 {name=R1A W=1.41 L=443 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -410 0 1 {name=l23 sig_type=std_logic lab=emit2}
C {devices/lab_pin.sym} 300 -350 0 1 {name=l24 sig_type=std_logic lab=vtap}
C {devices/lab_pin.sym} 280 -380 0 0 {name=l25 sig_type=std_logic lab=vssa}
T {VEB/R share, upper part} 340 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 -380 0 0 {name=R1B W=1.41 L=362 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 -410 0 1 {name=l26 sig_type=std_logic lab=vtap}
C {devices/lab_pin.sym} 560 -350 0 1 {name=l27 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 540 -380 0 0 {name=l28 sig_type=std_logic lab=vssa}
T {VEB/R share, lower part sets the tap} 600 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 -380 0 0 {name=R2 W=0.35 L=1070 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 -410 0 1 {name=l29 sig_type=std_logic lab=emit2}
C {devices/lab_pin.sym} 820 -350 0 1 {name=l30 sig_type=std_logic lab=qptat}
C {devices/lab_pin.sym} 800 -380 0 0 {name=l31 sig_type=std_logic lab=vssa}
T {delta-VBE share} 860 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -380 0 0 {name=MPT L=1 W=96 nf=1 mult=1 ad=27.84 pd=192.58 as=27.84 ps=192.58 nrd=0.003 nrs=0.003 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 -350 0 1 {name=l32 sig_type=std_logic lab=otail}
C {devices/lab_pin.sym} 1060 -380 0 0 {name=l33 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1100 -410 0 1 {name=l34 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1100 -380 0 1 {name=l35 sig_type=std_logic lab=vdda}
T {amplifier tail, three core currents, short L for less pgate load} 1120 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -380 0 0 {name=MPA L=1 W=64 nf=1 mult=1 ad=18.56 pd=128.58 as=18.56 ps=128.58 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -350 0 1 {name=l36 sig_type=std_logic lab=omir}
C {devices/lab_pin.sym} 1320 -380 0 0 {name=l37 sig_type=std_logic lab=vtap}
C {devices/lab_pin.sym} 1360 -410 0 1 {name=l38 sig_type=std_logic lab=otail}
C {devices/lab_pin.sym} 1360 -380 0 1 {name=l39 sig_type=std_logic lab=otail}
T {amplifier pair, weak inversion keeps the tail out of triode at ss_cold} 1380 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -380 0 0 {name=MPB L=1 W=64 nf=1 mult=1 ad=18.56 pd=128.58 as=18.56 ps=128.58 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -350 0 1 {name=l40 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1580 -380 0 0 {name=l41 sig_type=std_logic lab=vfb}
C {devices/lab_pin.sym} 1620 -410 0 1 {name=l42 sig_type=std_logic lab=otail}
C {devices/lab_pin.sym} 1620 -380 0 1 {name=l43 sig_type=std_logic lab=otail}
T {amplifier pair, same area as before for offset} 1640 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -160 0 0 {name=MNL1 L=8 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l44 sig_type=std_logic lab=omir}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l45 sig_type=std_logic lab=omir}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l46 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 320 -160 0 1 {name=l47 sig_type=std_logic lab=vssa}
T {amplifier load diode, strong inversion} 340 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -160 0 0 {name=MNL2 L=8 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -190 0 1 {name=l48 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 540 -160 0 0 {name=l49 sig_type=std_logic lab=omir}
C {devices/lab_pin.sym} 580 -130 0 1 {name=l50 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 580 -160 0 1 {name=l51 sig_type=std_logic lab=vssa}
T {amplifier load, matches MNL1} 600 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -160 0 0 {name=MNV L=2 W=2 nf=1 mult=30 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 -190 0 1 {name=l52 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 800 -160 0 0 {name=l53 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 840 -130 0 1 {name=l54 sig_type=std_logic lab=vfb}
C {devices/lab_pin.sym} 840 -160 0 1 {name=l55 sig_type=std_logic lab=vssa}
T {vref sink, 30 units at the density of MNA and MNB} 860 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 -160 0 0 {name=RY W=2.85 L=95.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 -190 0 1 {name=l56 sig_type=std_logic lab=vfb}
C {devices/lab_pin.sym} 1080 -130 0 1 {name=l57 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1060 -160 0 0 {name=l58 sig_type=std_logic lab=vssa}
T {sets the vref current with vtap, low for a fast vref node} 1120 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1340 -160 0 0 {name=RX W=2.85 L=224.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1340 -190 0 1 {name=l59 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1340 -130 0 1 {name=l60 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1320 -160 0 0 {name=l61 sig_type=std_logic lab=vssa}
T {sensor drive below vdda, ratio to RY, same area as before} 1380 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -160 0 0 {name=MNA L=2 W=2 nf=1 mult=4 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -190 0 1 {name=l62 sig_type=std_logic lab=iref_a}
C {devices/lab_pin.sym} 1580 -160 0 0 {name=l63 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l64 sig_type=std_logic lab=srca}
C {devices/lab_pin.sym} 1620 -160 0 1 {name=l65 sig_type=std_logic lab=vssa}
T {trip A sink, same density as MNV} 1640 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 60 0 0 {name=RA W=1.41 L=557.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 30 0 1 {name=l66 sig_type=std_logic lab=srca}
C {devices/lab_pin.sym} 300 90 0 1 {name=l67 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 280 60 0 0 {name=l68 sig_type=std_logic lab=vssa}
T {trip A current, ratio to RY} 340 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 60 0 0 {name=MNB L=2 W=2 nf=1 mult=5 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 30 0 1 {name=l69 sig_type=std_logic lab=iref_b}
C {devices/lab_pin.sym} 540 60 0 0 {name=l70 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 580 90 0 1 {name=l71 sig_type=std_logic lab=srcb}
C {devices/lab_pin.sym} 580 60 0 1 {name=l72 sig_type=std_logic lab=vssa}
T {trip B sink, same density as MNV} 600 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 60 0 0 {name=RB W=1.41 L=418.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 30 0 1 {name=l73 sig_type=std_logic lab=srcb}
C {devices/lab_pin.sym} 820 90 0 1 {name=l74 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 800 60 0 0 {name=l75 sig_type=std_logic lab=vssa}
T {trip B current, ratio to RY} 860 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 60 0 0 {name=CN W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 30 0 1 {name=l76 sig_type=std_logic lab=nzero}
C {devices/lab_pin.sym} 1080 90 0 1 {name=l77 sig_type=std_logic lab=vssa}
T {dominant pole of the vref amplifier} 1120 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 60 0 0 {name=MPK L=1 W=32 nf=1 mult=1 ad=9.28 pd=64.58 as=9.28 ps=64.58 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1360 90 0 1 {name=l78 sig_type=std_logic lab=oksense}
C {devices/lab_pin.sym} 1320 60 0 0 {name=l79 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1360 30 0 1 {name=l80 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1360 60 0 1 {name=l81 sig_type=std_logic lab=vdda}
T {copy for the start-up detector, accuracy not needed} 1380 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 60 0 0 {name=ROK W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l82 sig_type=std_logic lab=oksense}
C {devices/lab_pin.sym} 1600 90 0 1 {name=l83 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1580 60 0 0 {name=l84 sig_type=std_logic lab=vssa}
T {oksense ends well above the inverter trip} 1640 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 280 0 0 {name=MPI1 L=4 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 310 0 1 {name=l85 sig_type=std_logic lab=okbar}
C {devices/lab_pin.sym} 280 280 0 0 {name=l86 sig_type=std_logic lab=oksense}
C {devices/lab_pin.sym} 320 250 0 1 {name=l87 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 320 280 0 1 {name=l88 sig_type=std_logic lab=vdda}
T {weak pull-up lowers the trip} 340 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 280 0 0 {name=MNI1 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 250 0 1 {name=l89 sig_type=std_logic lab=okbar}
C {devices/lab_pin.sym} 540 280 0 0 {name=l90 sig_type=std_logic lab=oksense}
C {devices/lab_pin.sym} 580 310 0 1 {name=l91 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 580 280 0 1 {name=l92 sig_type=std_logic lab=vssa}
T {minimum inverter} 600 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 280 0 0 {name=MPI2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 310 0 1 {name=l93 sig_type=std_logic lab=okmid}
C {devices/lab_pin.sym} 800 280 0 0 {name=l94 sig_type=std_logic lab=okbar}
C {devices/lab_pin.sym} 840 250 0 1 {name=l95 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 840 280 0 1 {name=l96 sig_type=std_logic lab=vdda}
T {ref_ok NOR, core input} 860 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 280 0 0 {name=MNI2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 250 0 1 {name=l97 sig_type=std_logic lab=ref_ok}
C {devices/lab_pin.sym} 1060 280 0 0 {name=l98 sig_type=std_logic lab=okbar}
C {devices/lab_pin.sym} 1100 310 0 1 {name=l99 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1100 280 0 1 {name=l100 sig_type=std_logic lab=vssa}
T {ref_ok NOR, core input} 1120 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 280 0 0 {name=MST L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 250 0 1 {name=l101 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1320 280 0 0 {name=l102 sig_type=std_logic lab=okbar}
C {devices/lab_pin.sym} 1360 310 0 1 {name=l103 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1360 280 0 1 {name=l104 sig_type=std_logic lab=vssa}
T {start-up pull on pgate, strong enough to start in 30 ns} 1380 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MPI3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 530 0 1 {name=l201 sig_type=std_logic lab=ref_ok}
C {devices/lab_pin.sym} 280 500 0 0 {name=l202 sig_type=std_logic lab=okamp}
C {devices/lab_pin.sym} 320 470 0 1 {name=l203 sig_type=std_logic lab=okmid}
C {devices/lab_pin.sym} 320 500 0 1 {name=l204 sig_type=std_logic lab=vdda}
T {ref_ok NOR, amplifier input} 340 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 500 0 0 {name=MNI3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 470 0 1 {name=l205 sig_type=std_logic lab=ref_ok}
C {devices/lab_pin.sym} 540 500 0 0 {name=l206 sig_type=std_logic lab=okamp}
C {devices/lab_pin.sym} 580 530 0 1 {name=l207 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 580 500 0 1 {name=l208 sig_type=std_logic lab=vssa}
T {ref_ok NOR, amplifier input} 600 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 500 0 0 {name=MPK2 L=2 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 530 0 1 {name=l209 sig_type=std_logic lab=okamp}
C {devices/lab_pin.sym} 800 500 0 0 {name=l210 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 840 470 0 1 {name=l211 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 840 500 0 1 {name=l212 sig_type=std_logic lab=vdda}
T {quarter of the core current, threshold for okamp} 860 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 500 0 0 {name=MNK L=2 W=2 nf=1 mult=2 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 470 0 1 {name=l213 sig_type=std_logic lab=okamp}
C {devices/lab_pin.sym} 1060 500 0 0 {name=l214 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1100 530 0 1 {name=l215 sig_type=std_logic lab=srck}
C {devices/lab_pin.sym} 1100 500 0 1 {name=l216 sig_type=std_logic lab=vssa}
T {copy of the vref sink, beats MPK2 above 80 to 88 % of final} 1120 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1340 500 0 0 {name=RK W=0.35 L=255 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1340 470 0 1 {name=l217 sig_type=std_logic lab=srck}
C {devices/lab_pin.sym} 1340 530 0 1 {name=l218 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1320 500 0 0 {name=l219 sig_type=std_logic lab=vssa}
T {sets the okamp threshold with vtap} 1380 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 500 0 0 {name=RZ W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 470 0 1 {name=l220 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1600 530 0 1 {name=l221 sig_type=std_logic lab=nzero}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l222 sig_type=std_logic lab=vssa}
T {zero for the vref amplifier, near its 0 dB crossing.
It lifts the margin at ff_cold from 42 to 63 deg with CN unchanged,
where a 24 um CN gave 52 deg and a start-up 55 ns slower at ss_hot} 1640 540 0 0 0.2 0.2 {}
