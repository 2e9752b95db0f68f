tinfoil-steer detector loop margins, each loop cut by a large L with its real loads

* Copies of ts_rgc_comparator and ts_pnp_ref, each with one gate lifted onto loop_in. Keep these
* in step with the schematics.
* A load copy (*_load) stands for the lifted gate: its gate sits on the net that was cut, and its
* source and drain follow their true nodes through unity VCVS (e*), so it is biased and swings as in
* the circuit while its own current stays out of the loop. Wired straight onto the true drain, it
* would carry the device's current a second time and close the loop around the cut.
.subckt loop_rgc_cut vdda vssa isense iref out loop_in
XMA cgate loop_in vdda vdda sky130_fd_pr__pfet_01v8_lvt L=2 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1
XMA_load cgate_copy isense vdda vdda sky130_fd_pr__pfet_01v8_lvt L=2 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1
ecgate cgate_copy 0 cgate 0 1
XMNL cgate vbn vssa vssa sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMNB vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XRBB vbn vdda vssa sky130_fd_pr__res_high_po W=0.35 L=600 mult=1 m=1
XCC cgate vssa sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XMC iref cgate isense isense sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
XMPO1 ybar iref vdda vdda sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XMNO1 ybar iref vssa vssa sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XMPO2 out ybar vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
XMNO2 out ybar vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XMH hyst cgate isense isense sky130_fd_pr__pfet_01v8_lvt L=2 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 mult=1 m=1
XMS hyst ybar vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
.ends

.subckt loop_ref_cut vdda vssa iref_a iref_b vref ref_ok loop_in loop_out
XMP1 loop_out pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt L=2 W=64 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 mult=1 m=1
XMP2 pgate pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt L=2 W=64 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 mult=1 m=1
XMN1 loop_out loop_out emit1 vssa sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 mult=1 m=1
XMN2 pgate loop_in emit2 vssa sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 mult=1 m=1
XMN2_load pgate_copy loop_out emit2_copy vssa sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 mult=1 m=1
epgate pgate_copy 0 pgate 0 1
eemit2 emit2_copy 0 emit2 0 1
XQ1 vssa vssa emit1 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=2 mult=2
XQ2 vssa vssa qptat sky130_fd_pr__pnp_05v5_W3p40L3p40 m=4 mult=4
XR1A vtap emit2 vssa sky130_fd_pr__res_high_po W=1.41 L=443 mult=1 m=1
XR1B vssa vtap vssa sky130_fd_pr__res_high_po W=1.41 L=362 mult=1 m=1
XR2 qptat emit2 vssa sky130_fd_pr__res_high_po W=0.35 L=1070 mult=1 m=1
XMPT otail pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt L=1 W=96 nf=1 ad=27.84 as=27.84 pd=192.58 ps=192.58 nrd=0.003 nrs=0.003 sa=0 sb=0 sd=0 mult=1 m=1
XMPA omir vtap otail otail sky130_fd_pr__pfet_01v8 L=1 W=64 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 mult=1 m=1
XMPB ngate vfb otail otail sky130_fd_pr__pfet_01v8 L=1 W=64 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 mult=1 m=1
XMNL1 omir omir vssa vssa sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMNL2 ngate omir vssa vssa sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMNV vref ngate vfb vssa sky130_fd_pr__nfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=30 m=30
XRY vssa vfb vssa sky130_fd_pr__res_high_po W=2.85 L=95.3 mult=1 m=1
XRX vref vdda vssa sky130_fd_pr__res_high_po W=2.85 L=224.4 mult=1 m=1
XMNA iref_a ngate srca vssa sky130_fd_pr__nfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=4 m=4
XRA vssa srca vssa sky130_fd_pr__res_high_po W=1.41 L=557.1 mult=1 m=1
XMNB iref_b ngate srcb vssa sky130_fd_pr__nfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=5 m=5
XRB vssa srcb vssa sky130_fd_pr__res_high_po W=1.41 L=418.2 mult=1 m=1
XCN nzero vssa sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1 m=1
XRZ ngate nzero vssa sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XMPK oksense pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt L=1 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 mult=1 m=1
XROK vssa oksense vssa sky130_fd_pr__res_high_po W=0.35 L=200 mult=1 m=1
XMPI1 okbar oksense vdda vdda sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XMNI1 okbar oksense vssa vssa sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMPI2 okmid okbar vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
XMNI2 ref_ok okbar vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XMST pgate okbar vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMPI3 ref_ok okamp okmid vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
XMNI3 ref_ok okamp vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XMPK2 okamp pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 mult=1 m=1
XMNK okamp ngate srck vssa sky130_fd_pr__nfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=2 m=2
XRK vssa srck vssa sky130_fd_pr__res_high_po W=0.35 L=255 mult=1 m=1
.ends

.subckt loop_amp_cut vdda vssa iref_a iref_b vref ref_ok loop_in loop_out
XMP1 core1 pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt L=2 W=64 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 mult=1 m=1
XMP2 pgate pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt L=2 W=64 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 mult=1 m=1
XMN1 core1 core1 emit1 vssa sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 mult=1 m=1
XMN2 pgate core1 emit2 vssa sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 mult=1 m=1
XQ1 vssa vssa emit1 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=2 mult=2
XQ2 vssa vssa qptat sky130_fd_pr__pnp_05v5_W3p40L3p40 m=4 mult=4
XR1A vtap emit2 vssa sky130_fd_pr__res_high_po W=1.41 L=443 mult=1 m=1
XR1B vssa vtap vssa sky130_fd_pr__res_high_po W=1.41 L=362 mult=1 m=1
XR2 qptat emit2 vssa sky130_fd_pr__res_high_po W=0.35 L=1070 mult=1 m=1
XMPT otail pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt L=1 W=96 nf=1 ad=27.84 as=27.84 pd=192.58 ps=192.58 nrd=0.003 nrs=0.003 sa=0 sb=0 sd=0 mult=1 m=1
XMPA omir vtap otail otail sky130_fd_pr__pfet_01v8 L=1 W=64 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 mult=1 m=1
XMPB ngate loop_in otail otail sky130_fd_pr__pfet_01v8 L=1 W=64 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 mult=1 m=1
XMPB_load ngate_copy loop_out otail_copy otail sky130_fd_pr__pfet_01v8 L=1 W=64 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 mult=1 m=1
engate ngate_copy 0 ngate 0 1
eotail otail_copy 0 otail 0 1
XMNL1 omir omir vssa vssa sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMNL2 ngate omir vssa vssa sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMNV vref ngate loop_out vssa sky130_fd_pr__nfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=30 m=30
XRY vssa loop_out vssa sky130_fd_pr__res_high_po W=2.85 L=95.3 mult=1 m=1
XRX vref vdda vssa sky130_fd_pr__res_high_po W=2.85 L=224.4 mult=1 m=1
XMNA iref_a ngate srca vssa sky130_fd_pr__nfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=4 m=4
XRA vssa srca vssa sky130_fd_pr__res_high_po W=1.41 L=557.1 mult=1 m=1
XMNB iref_b ngate srcb vssa sky130_fd_pr__nfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=5 m=5
XRB vssa srcb vssa sky130_fd_pr__res_high_po W=1.41 L=418.2 mult=1 m=1
XCN nzero vssa sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1 m=1
XRZ ngate nzero vssa sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
XMPK oksense pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt L=1 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 mult=1 m=1
XROK vssa oksense vssa sky130_fd_pr__res_high_po W=0.35 L=200 mult=1 m=1
XMPI1 okbar oksense vdda vdda sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XMNI1 okbar oksense vssa vssa sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMPI2 okmid okbar vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
XMNI2 ref_ok okbar vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XMST pgate okbar vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMPI3 ref_ok okamp okmid vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
XMNI3 ref_ok okamp vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XMPK2 okamp pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 mult=1 m=1
XMNK okamp ngate srck vssa sky130_fd_pr__nfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=2 m=2
XRK vssa srck vssa sky130_fd_pr__res_high_po W=0.35 L=255 mult=1 m=1
.ends

.subckt loop_supply in vdda vssa
xfeed in vdda vssa sky130_fd_pr__res_high_po W=5 L=1 mult=10 m=10
.ends

vsupply supply 0 {vdd}
vmid mid 0 {vdd/2}

* comparator A regulated cascode
* The compare node is held at mid-supply through a large L, so the cascode stays in saturation
* as it does at the trip, while the loop sees an open node at AC.
xsupa supply vdda_a 0 loop_supply
xrefa vdda_a 0 irefa_a irefb_a vref_a ok_a ts_pnp_ref
xsena vdda_a 0 vref_a isa_a isb_a ts_pmos_sensor
xcuta vdda_a 0 isa_a irefa_a c0_a cut_a loop_rgc_cut
xcmpb_a vdda_a 0 isb_a irefb_a c1_a ts_rgc_comparator
lholda irefa_a mid 1g
lbreaka isa_a cut_a 1g
cinja cut_a inja 1
vinja inja 0 dc 0 ac 1

* comparator B regulated cascode
xsupb supply vdda_b 0 loop_supply
xrefb vdda_b 0 irefa_b irefb_b vref_b ok_b ts_pnp_ref
xsenb vdda_b 0 vref_b isa_b isb_b ts_pmos_sensor
xcmpa_b vdda_b 0 isa_b irefa_b c0_b ts_rgc_comparator
xcutb vdda_b 0 isb_b irefb_b c1_b cut_b loop_rgc_cut
lholdb irefb_b mid 1g
lbreakb isb_b cut_b 1g
cinjb cut_b injb 1
vinjb injb 0 dc 0 ac 1

* reference core, positive feedback with a loop gain below one
xsupr supply vdda_r 0 loop_supply
xcutr vdda_r 0 irefa_r irefb_r vref_r ok_r cut_r core_r loop_ref_cut
xsenr vdda_r 0 vref_r isa_r isb_r ts_pmos_sensor
xcmpa_r vdda_r 0 isa_r irefa_r c0_r ts_rgc_comparator
xcmpb_r vdda_r 0 isb_r irefb_r c1_r ts_rgc_comparator
lbreakr core_r cut_r 1g
cinjr cut_r injr 1
vinjr injr 0 dc 0 ac 1

* vref amplifier around MNV
xsupv supply vdda_v 0 loop_supply
xcutv vdda_v 0 irefa_v irefb_v vref_v ok_v cut_v fb_v loop_amp_cut
xsenv vdda_v 0 vref_v isa_v isb_v ts_pmos_sensor
xcmpa_v vdda_v 0 isa_v irefa_v c0_v ts_rgc_comparator
xcmpb_v vdda_v 0 isb_v irefb_v c1_v ts_rgc_comparator
lbreakv fb_v cut_v 1g
cinjv cut_v injv 1
vinjv injv 0 dc 0 ac 1

.control
set num_threads=1
* The default sparse solver returned a false 80 dB peak on the comparator A loop at ss_cold once
* ts_pnp_ref gained its ref_ok NOR (1 F and 1 GH elements make the matrix ill-conditioned), so use KLU.
option klu
save v(isa_a) v(cut_a) v(isb_b) v(cut_b) v(core_r) v(cut_r) v(fb_v) v(cut_v)
ac dec 40 1 10g

* Each negative-feedback loop must cross 0 dB, so a failed crossing voids the run.
* The phase is taken relative to its low-frequency value, which cph can start at 360, and is
* wrapped below zero, so a loop whose phase climbs through 180 before the crossing reads low.
let worst = 180
* comp_a
let ret = -v(isa_a)/v(cut_a)
let gain = db(ret)
let phase = 180/pi*cph(ret)
let dc_gain = gain[0]
let peak = vecmax(gain)
echo "comp_a_dc_gain_db = $&dc_gain"
let dc_phase = phase[0]
echo "comp_a_dc_phase_deg = $&dc_phase"
meas ac unity_comp_a when gain=0 fall=last
meas ac phase_comp_a find phase at=unity_comp_a
let phase_rel = phase_comp_a - 360*floor(phase[0]/360 + 0.5)
let margin = 180 + phase_rel - 360*ceil(phase_rel/360)
echo "comp_a_margin_deg = $&margin"
let worst = (worst + margin - abs(worst - margin))/2

* comp_b
let ret = -v(isb_b)/v(cut_b)
let gain = db(ret)
let phase = 180/pi*cph(ret)
let dc_gain = gain[0]
let peak = vecmax(gain)
echo "comp_b_dc_gain_db = $&dc_gain"
let dc_phase = phase[0]
echo "comp_b_dc_phase_deg = $&dc_phase"
meas ac unity_comp_b when gain=0 fall=last
meas ac phase_comp_b find phase at=unity_comp_b
let phase_rel = phase_comp_b - 360*floor(phase[0]/360 + 0.5)
let margin = 180 + phase_rel - 360*ceil(phase_rel/360)
echo "comp_b_margin_deg = $&margin"
let worst = (worst + margin - abs(worst - margin))/2

* vref_amp
let ret = -v(fb_v)/v(cut_v)
let gain = db(ret)
let phase = 180/pi*cph(ret)
let dc_gain = gain[0]
let peak = vecmax(gain)
echo "vref_amp_dc_gain_db = $&dc_gain"
let dc_phase = phase[0]
echo "vref_amp_dc_phase_deg = $&dc_phase"
meas ac unity_vref_amp when gain=0 fall=last
meas ac phase_vref_amp find phase at=unity_vref_amp
let phase_rel = phase_vref_amp - 360*floor(phase[0]/360 + 0.5)
let margin = 180 + phase_rel - 360*ceil(phase_rel/360)
echo "vref_amp_margin_deg = $&margin"
let worst = (worst + margin - abs(worst - margin))/2

* The core loop is positive feedback below unity gain, so it has no crossing.
* Its gain margin is the distance of its peak from 0 dB, and it must stay positive.
* ref_core
let ret = -v(core_r)/v(cut_r)
let gain = db(ret)
let phase = 180/pi*cph(ret)
let dc_gain = gain[0]
let peak = vecmax(gain)
echo "ref_core_dc_gain_db = $&dc_gain"
let dc_phase = phase[0]
echo "ref_core_dc_phase_deg = $&dc_phase"
let core_margin = -peak
echo "ref_core_gain_margin_db = $&core_margin"

echo "phase_margin_deg = $&worst"
.endc
.end
