v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=Mdirect L=4 W=20 nf=1 mult=192 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -270 0 1 {name=l0_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -300 0 0 {name=l0_1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -330 0 1 {name=l0_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -300 0 1 {name=l0_3 sig_type=std_logic lab=vss}
T {direct share, 192 fingers
of 20/4 um (122 pF):
a full-scale code change draws 1.2 pC
from vddd at its clock edge,
a quiet edge 0.25 pC. L of 4 um, since
the kit's MOS has no gate or channel resistance} 140 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -300 0 0 {name=Mdamped L=4 W=20 nf=1 mult=1440 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -270 0 1 {name=l1_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 -300 0 0 {name=l1_1 sig_type=std_logic lab=damp}
C {lab_pin.sym} 480 -330 0 1 {name=l1_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 -300 0 1 {name=l1_3 sig_type=std_logic lab=vss}
T {1440 fingers (913 pF), 7.5 times
the direct share, behind Rdamp:
refills it between edges and damps
the pins to Q of 0.7 or less} 400 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 720 -300 0 0 {name=Rdamp W=96 L=20.3 model=res_generic_po spiceprefix=X mult=4}
C {lab_pin.sym} 720 -330 0 1 {name=l2_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -270 0 1 {name=l2_1 sig_type=std_logic lab=damp}
T {four 96/20.3 um in parallel, 2.55 ohm,
the middle of the 2.1 to 3.15 ohm that keeps
Q at 0.7 or less over the resistor corners;
long, so that the end contacts, which the
model leaves out, add only about 10 %} 660 -255 0 0 0.2 0.2 {}
