v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {3-to-7 thermometer decoder of d[7:5]} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vddd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vssd}
C {ipin.sym} -300 80 0 0 {name=p3 lab=d5}
C {ipin.sym} -300 120 0 0 {name=p4 lab=d6}
C {ipin.sym} -300 160 0 0 {name=p5 lab=d7}
C {opin.sym} 900 200 0 0 {name=p6 lab=t0}
C {opin.sym} 900 240 0 0 {name=p7 lab=t1}
C {opin.sym} 900 280 0 0 {name=p8 lab=t2}
C {opin.sym} 900 320 0 0 {name=p9 lab=t3}
C {opin.sym} 900 360 0 0 {name=p10 lab=t4}
C {opin.sym} 900 400 0 0 {name=p11 lab=t5}
C {opin.sym} 900 440 0 0 {name=p12 lab=t6}
C {sky130_stdcells/or3_1.sym} 300 0 0 0 {name=x0 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 240 -40 0 0 {name=l1 sig_type=std_logic lab=d5}
C {lab_pin.sym} 240 0 0 0 {name=l2 sig_type=std_logic lab=d6}
C {lab_pin.sym} 240 40 0 0 {name=l3 sig_type=std_logic lab=d7}
C {lab_pin.sym} 360 0 0 1 {name=l4 sig_type=std_logic lab=t0}
T {t0 = d5 | d6 | d7} 420 -10 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 300 160 0 0 {name=x1 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 240 140 0 0 {name=l5 sig_type=std_logic lab=d6}
C {lab_pin.sym} 240 180 0 0 {name=l6 sig_type=std_logic lab=d7}
C {lab_pin.sym} 360 160 0 1 {name=l7 sig_type=std_logic lab=t1}
T {t1 = d6 | d7} 420 150 0 0 0.2 0.2 {}
C {sky130_stdcells/a21o_1.sym} 300 320 0 0 {name=x2 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 220 280 0 0 {name=l8 sig_type=std_logic lab=d5}
C {lab_pin.sym} 220 320 0 0 {name=l9 sig_type=std_logic lab=d6}
C {lab_pin.sym} 220 360 0 0 {name=l10 sig_type=std_logic lab=d7}
C {lab_pin.sym} 380 320 0 1 {name=l11 sig_type=std_logic lab=t2}
T {t2 = d7 | d6 & d5} 420 310 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 300 480 0 0 {name=x3 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 480 0 0 {name=l12 sig_type=std_logic lab=d7}
C {lab_pin.sym} 340 480 0 1 {name=l13 sig_type=std_logic lab=t3}
T {t3 = d7, buffered because a port cannot share the d7 net} 420 470 0 0 0.2 0.2 {}
C {sky130_stdcells/o21a_1.sym} 300 640 0 0 {name=x4 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 220 600 0 0 {name=l14 sig_type=std_logic lab=d5}
C {lab_pin.sym} 220 640 0 0 {name=l15 sig_type=std_logic lab=d6}
C {lab_pin.sym} 220 680 0 0 {name=l16 sig_type=std_logic lab=d7}
C {lab_pin.sym} 380 640 0 1 {name=l17 sig_type=std_logic lab=t4}
T {t4 = d7 & (d6 | d5)} 420 630 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 300 800 0 0 {name=x5 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 240 780 0 0 {name=l18 sig_type=std_logic lab=d6}
C {lab_pin.sym} 240 820 0 0 {name=l19 sig_type=std_logic lab=d7}
C {lab_pin.sym} 360 800 0 1 {name=l20 sig_type=std_logic lab=t5}
T {t5 = d7 & d6} 420 790 0 0 0.2 0.2 {}
C {sky130_stdcells/and3_1.sym} 300 960 0 0 {name=x6 VGND=vssd VNB=vssd VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 240 920 0 0 {name=l21 sig_type=std_logic lab=d5}
C {lab_pin.sym} 240 960 0 0 {name=l22 sig_type=std_logic lab=d6}
C {lab_pin.sym} 240 1000 0 0 {name=l23 sig_type=std_logic lab=d7}
C {lab_pin.sym} 360 960 0 1 {name=l24 sig_type=std_logic lab=t6}
T {t6 = d7 & d6 & d5} 420 950 0 0 0.2 0.2 {}
