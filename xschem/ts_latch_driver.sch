v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {edge-triggered switch driver, outputs cross low} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vddd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vssd}
C {ipin.sym} -400 80 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 120 0 0 {name=p4 lab=d}
C {opin.sym} 1900 160 0 0 {name=p5 lab=q}
C {opin.sym} 1900 200 0 0 {name=p6 lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M1
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436 pd=2.26
as=0.2436 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 330 0 1 {name=l1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 270 0 1 {name=l2 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -20 300 0 0 {name=l3 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 300 0 1 {name=l4 sig_type=std_logic lab=vddd}
T {clkb only drives the master pull-down} 60 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M2
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 470 0 1 {name=l5 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 530 0 1 {name=l6 sig_type=std_logic lab=vssd}
C {lab_pin.sym} -20 500 0 0 {name=l7 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 500 0 1 {name=l8 sig_type=std_logic lab=vssd}
T {minimum} 60 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 250 0 0 {name=M3
L=0.15
W=1.5
nf=1
mult=1
ad=0.435 pd=3.58
as=0.435 ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 280 0 1 {name=l9 sig_type=std_logic lab=mp}
C {lab_pin.sym} 280 220 0 1 {name=l10 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 240 250 0 0 {name=l11 sig_type=std_logic lab=d}
C {lab_pin.sym} 280 250 0 1 {name=l12 sig_type=std_logic lab=vddd}
T {series pair, wide for the setup time of a falling d} 320 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 370 0 0 {name=M4
L=0.15
W=1.5
nf=1
mult=1
ad=0.435 pd=3.58
as=0.435 ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 400 0 1 {name=l13 sig_type=std_logic lab=mb}
C {lab_pin.sym} 280 340 0 1 {name=l14 sig_type=std_logic lab=mp}
C {lab_pin.sym} 240 370 0 0 {name=l15 sig_type=std_logic lab=clk}
C {lab_pin.sym} 280 370 0 1 {name=l16 sig_type=std_logic lab=vddd}
T {series pair, wide for the setup time of a falling d} 320 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 510 0 0 {name=M5
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436 pd=2.26
as=0.2436 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 480 0 1 {name=l17 sig_type=std_logic lab=mb}
C {lab_pin.sym} 280 540 0 1 {name=l18 sig_type=std_logic lab=mn}
C {lab_pin.sym} 240 510 0 0 {name=l19 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 280 510 0 1 {name=l20 sig_type=std_logic lab=vssd}
T {series pair} 320 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 630 0 0 {name=M6
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436 pd=2.26
as=0.2436 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 600 0 1 {name=l21 sig_type=std_logic lab=mn}
C {lab_pin.sym} 280 660 0 1 {name=l22 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 240 630 0 0 {name=l23 sig_type=std_logic lab=d}
C {lab_pin.sym} 280 630 0 1 {name=l24 sig_type=std_logic lab=vssd}
T {series pair} 320 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 300 0 0 {name=M7
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436 pd=2.26
as=0.2436 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 330 0 1 {name=l25 sig_type=std_logic lab=m}
C {lab_pin.sym} 540 270 0 1 {name=l26 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 500 300 0 0 {name=l27 sig_type=std_logic lab=mb}
C {lab_pin.sym} 540 300 0 1 {name=l28 sig_type=std_logic lab=vddd}
T {drives M10 and M14} 580 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 500 0 0 {name=M8
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 470 0 1 {name=l29 sig_type=std_logic lab=m}
C {lab_pin.sym} 540 530 0 1 {name=l30 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 500 500 0 0 {name=l31 sig_type=std_logic lab=mb}
C {lab_pin.sym} 540 500 0 1 {name=l32 sig_type=std_logic lab=vssd}
T {minimum} 580 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 200 0 0 {name=M9
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 230 0 1 {name=l33 sig_type=std_logic lab=qbp}
C {lab_pin.sym} 800 170 0 1 {name=l34 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 760 200 0 0 {name=l35 sig_type=std_logic lab=clk}
C {lab_pin.sym} 800 200 0 1 {name=l36 sig_type=std_logic lab=vddd}
T {keeps qb high while clk is low, minimum} 840 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=M10
L=0.15
W=2
nf=1
mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 230 0 1 {name=l37 sig_type=std_logic lab=qbp}
C {lab_pin.sym} 1060 170 0 1 {name=l38 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1020 200 0 0 {name=l39 sig_type=std_logic lab=m}
C {lab_pin.sym} 1060 200 0 1 {name=l40 sig_type=std_logic lab=vddd}
T {qb rise, about half the strength of the fall path} 1100 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 340 0 0 {name=M11
L=0.15
W=2
nf=1
mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 370 0 1 {name=l41 sig_type=std_logic lab=qb}
C {lab_pin.sym} 800 310 0 1 {name=l42 sig_type=std_logic lab=qbp}
C {lab_pin.sym} 760 340 0 0 {name=l43 sig_type=std_logic lab=q}
C {lab_pin.sym} 800 340 0 1 {name=l44 sig_type=std_logic lab=vddd}
T {qb rises only after q has fallen, so the outputs cross low} 840 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 500 0 0 {name=M12
L=0.15
W=0.5
nf=1
mult=1
ad=0.145 pd=1.58
as=0.145 ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 470 0 1 {name=l45 sig_type=std_logic lab=qb}
C {lab_pin.sym} 800 530 0 1 {name=l46 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 760 500 0 0 {name=l47 sig_type=std_logic lab=q}
C {lab_pin.sym} 800 500 0 1 {name=l48 sig_type=std_logic lab=vssd}
T {holds qb low, nearly minimum} 840 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 480 0 0 {name=M13
L=0.15
W=1.2
nf=1
mult=1
ad=0.348 pd=2.98
as=0.348 ps=2.98
nrd=0.2417 nrs=0.2417
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 450 0 1 {name=l49 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1060 510 0 1 {name=l50 sig_type=std_logic lab=qbn}
C {lab_pin.sym} 1020 480 0 0 {name=l51 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1060 480 0 1 {name=l52 sig_type=std_logic lab=vssd}
T {fast fall into the 15 fF switch gate} 1100 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=M14
L=0.15
W=1.2
nf=1
mult=1
ad=0.348 pd=2.98
as=0.348 ps=2.98
nrd=0.2417 nrs=0.2417
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 570 0 1 {name=l53 sig_type=std_logic lab=qbn}
C {lab_pin.sym} 1060 630 0 1 {name=l54 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1020 600 0 0 {name=l55 sig_type=std_logic lab=m}
C {lab_pin.sym} 1060 600 0 1 {name=l56 sig_type=std_logic lab=vssd}
T {fast fall into the 15 fF switch gate} 1100 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=M15
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 230 0 1 {name=l57 sig_type=std_logic lab=qp}
C {lab_pin.sym} 1320 170 0 1 {name=l58 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1280 200 0 0 {name=l59 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1320 200 0 1 {name=l60 sig_type=std_logic lab=vddd}
T {keeps q high while clk is low, minimum} 1360 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 200 0 0 {name=M16
L=0.15
W=2
nf=1
mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 230 0 1 {name=l61 sig_type=std_logic lab=qp}
C {lab_pin.sym} 1580 170 0 1 {name=l62 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1540 200 0 0 {name=l63 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1580 200 0 1 {name=l64 sig_type=std_logic lab=vddd}
T {q rise, about half the strength of the fall path} 1620 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 340 0 0 {name=M17
L=0.15
W=2
nf=1
mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 370 0 1 {name=l65 sig_type=std_logic lab=q}
C {lab_pin.sym} 1320 310 0 1 {name=l66 sig_type=std_logic lab=qp}
C {lab_pin.sym} 1280 340 0 0 {name=l67 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1320 340 0 1 {name=l68 sig_type=std_logic lab=vddd}
T {q rises only after qb has fallen, so the outputs cross low} 1360 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 500 0 0 {name=M18
L=0.15
W=0.5
nf=1
mult=1
ad=0.145 pd=1.58
as=0.145 ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 470 0 1 {name=l69 sig_type=std_logic lab=q}
C {lab_pin.sym} 1320 530 0 1 {name=l70 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1280 500 0 0 {name=l71 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1320 500 0 1 {name=l72 sig_type=std_logic lab=vssd}
T {holds q low, nearly minimum} 1360 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 480 0 0 {name=M19
L=0.15
W=1.2
nf=1
mult=1
ad=0.348 pd=2.98
as=0.348 ps=2.98
nrd=0.2417 nrs=0.2417
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 450 0 1 {name=l73 sig_type=std_logic lab=q}
C {lab_pin.sym} 1580 510 0 1 {name=l74 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1540 480 0 0 {name=l75 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1580 480 0 1 {name=l76 sig_type=std_logic lab=vssd}
T {fast fall into the 15 fF switch gate} 1620 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 600 0 0 {name=M20
L=0.15
W=1.2
nf=1
mult=1
ad=0.348 pd=2.98
as=0.348 ps=2.98
nrd=0.2417 nrs=0.2417
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 570 0 1 {name=l77 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1580 630 0 1 {name=l78 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1540 600 0 0 {name=l79 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1580 600 0 1 {name=l80 sig_type=std_logic lab=vssd}
T {fast fall into the 15 fF switch gate} 1620 620 0 0 0.2 0.2 {}
