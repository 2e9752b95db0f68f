v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -800 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} 40 -770 0 0 {name=p2 lab=vssa}
C {devices/ipin.sym} 40 -740 0 0 {name=p3 lab=vref}
C {devices/iopin.sym} 40 -710 0 0 {name=p4 lab=isense_a}
C {devices/iopin.sym} 40 -680 0 0 {name=p5 lab=isense_b}
C {sky130_fd_pr/res_high_po.sym} 300 -600 0 0 {name=RSA W=1.41 L=84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -630 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 300 -570 0 1 {name=l2 sig_type=std_logic lab=srca}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l3 sig_type=std_logic lab=vssa}
T {degeneration, same resistor as the reference} 340 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -600 0 0 {name=MSA L=8 W=24 nf=1 mult=1 ad=6.96 pd=48.58 as=6.96 ps=48.58 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 -570 0 1 {name=l4 sig_type=std_logic lab=isense_a}
C {devices/lab_pin.sym} 540 -600 0 0 {name=l5 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 580 -630 0 1 {name=l6 sig_type=std_logic lab=srca}
C {devices/lab_pin.sym} 580 -600 0 1 {name=l7 sig_type=std_logic lab=srca}
T {sensor A, Vth sets the class} 600 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 -600 0 0 {name=RSB W=1.41 L=84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l9 sig_type=std_logic lab=srcb}
C {devices/lab_pin.sym} 800 -600 0 0 {name=l10 sig_type=std_logic lab=vssa}
T {degeneration, same resistor as the reference} 860 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -600 0 0 {name=MSB L=8 W=24 nf=1 mult=1 ad=6.96 pd=48.58 as=6.96 ps=48.58 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 -570 0 1 {name=l11 sig_type=std_logic lab=isense_b}
C {devices/lab_pin.sym} 1060 -600 0 0 {name=l12 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1100 -630 0 1 {name=l13 sig_type=std_logic lab=srcb}
C {devices/lab_pin.sym} 1100 -600 0 1 {name=l14 sig_type=std_logic lab=srcb}
T {sensor B, Vth sets the class} 1120 -560 0 0 0.2 0.2 {}
