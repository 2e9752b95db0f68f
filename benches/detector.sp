tinfoil-steer process detector, class, margins and comparator hysteresis at one corner
.param process_class=0
.param tsweep=0.5m tsweep_start=5u sweep_low=0.97 sweep_high=1.05

* supply with a 100 ns ramp through a kit resistor
vsupply supply 0 pwl(0 0 100n {vdd})
xfeed supply vdda_det 0 sky130_fd_pr__res_high_po W=5 L=1 mult=10 m=10
xdecouple vdda_det 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1

* detector as placed in the IP
xref vdda_det 0 iref_a iref_b vref ref_ok ts_pnp_ref
xsensor vdda_det 0 vref isense_a isense_b ts_pmos_sensor
xcompa vdda_det 0 isense_a iref_a c0 ts_rgc_comparator
xcompb vdda_det 0 isense_b iref_b c1 ts_rgc_comparator

* flip-flop inputs as loads
xloada c0 0 0 vdda_det vdda_det c0_load sky130_fd_sc_hd__inv_1
xloadb c1 0 0 vdda_det vdda_det c1_load sky130_fd_sc_hd__inv_1

* comparators at the trip
* A third reference, sensor and comparator pair on a steady supply, with each compare node held
* at mid-supply, where the comparator resolves. Their inputs give the level at which the replica
* below holds its sensor outputs, and the input impedance from a 1 A AC current into each input.
vtrip trip_in 0 {vdd}
xtfeed trip_in vdda_trip 0 sky130_fd_pr__res_high_po W=5 L=1 mult=10 m=10
xtref vdda_trip 0 tiref_a tiref_b tvref tref_ok ts_pnp_ref
xtsensor vdda_trip 0 tvref tsense_a tsense_b ts_pmos_sensor
xtcompa vdda_trip 0 tsense_a tiref_a tc0 ts_rgc_comparator
xtcompb vdda_trip 0 tsense_b tiref_b tc1 ts_rgc_comparator
vthold_a tiref_a 0 {vdd/2}
vthold_b tiref_b 0 {vdd/2}
izin_a 0 tsense_a dc 0 ac 0
izin_b 0 tsense_b dc 0 ac 0

* replica for the sensed ratios, outputs held at the comparators' input levels at the trip
* The booster holds that level one VSG below the supply, from 0.41 V (ff, 85 C) to 0.77 V (ss, -40 C)
* below it, so the replica follows the trip copy instead of a fixed drop.
vreplica replica_in 0 pwl(0 0 100n {vdd})
xrfeed replica_in rsupply 0 sky130_fd_pr__res_high_po W=5 L=1 mult=10 m=10
xrref rsupply 0 riref_a riref_b rvref rref_ok ts_pnp_ref
xrsensor rsupply 0 rvref risense_a risense_b ts_pmos_sensor
vsense_a risense_a rlevel_a 0
vsense_b risense_b rlevel_b 0
elevel_a rlevel_a 0 tsense_a 0 1
elevel_b rlevel_b 0 tsense_b 0 1
viref_a riref_a 0 {vdd/2}
viref_b riref_b 0 {vdd/2}

* hysteresis
* A second reference and comparator pair, each comparator fed with the replica's trip current
* times v(sweep), which rises slowly from sweep_low to sweep_high and falls back. The sensor is
* replaced by this current, which gives way within about 0.2 V of the supply as the sensor PMOS
* does when the compare node is high. A slower sweep moves the trips by less than 0.05 %.
vsweep sweep 0 pwl(0 {sweep_low} {tsweep_start} {sweep_low} {tsweep_start+tsweep} {sweep_high}
+ {tsweep_start+2*tsweep} {sweep_low})
vhyst hyst_in 0 pwl(0 0 100n {vdd})
xhfeed hyst_in vdda_hyst 0 sky130_fd_pr__res_high_po W=5 L=1 mult=10 m=10
xhdecouple vdda_hyst 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
xhref vdda_hyst 0 hiref_a hiref_b hvref href_ok ts_pnp_ref
xhsensor vdda_hyst 0 hvref hsense_a hsense_b ts_pmos_sensor
vhsense_a hsense_a 0 {vdd-0.76}
vhsense_b hsense_b 0 {vdd-0.76}
bhin_a vdda_hyst hin_a i=v(sweep)*(-i(viref_a))*(1-exp(-max(v(vdda_hyst)-v(hin_a),0)/0.05))
bhin_b vdda_hyst hin_b i=v(sweep)*(-i(viref_b))*(1-exp(-max(v(vdda_hyst)-v(hin_b),0)/0.05))
xhcompa vdda_hyst 0 hin_a hiref_a hc0 ts_rgc_comparator
xhcompb vdda_hyst 0 hin_b hiref_b hc1 ts_rgc_comparator
xhloada hc0 0 0 vdda_hyst vdda_hyst hc0_load sky130_fd_sc_hd__inv_1
xhloadb hc1 0 0 vdda_hyst vdda_hyst hc1_load sky130_fd_sc_hd__inv_1

* The step limit keeps a few points in each averaging window and 0.01 % steps on the sweep.
.tran 1n {tsweep_start+2*tsweep} 0 100n

* class and ratios
.meas tran c0_level find v(c0) at=2.9u
.meas tran c1_level find v(c1) at=2.9u
.meas tran supply_current avg i(vsupply) from=2u to=3u
.meas tran sense_a avg i(vsense_a) from=2.8u to=3u
.meas tran sense_b avg i(vsense_b) from=2.8u to=3u
.meas tran trip_a avg i(viref_a) from=2.8u to=3u
.meas tran trip_b avg i(viref_b) from=2.8u to=3u
.meas tran c0 param='c0_level > vdd/2 ? 1 : 0'
.meas tran c1 param='c1_level > vdd/2 ? 1 : 0'
.meas tran ratio_a param='-sense_a/trip_a'
.meas tran ratio_b param='-sense_b/trip_b'

* trips as ratios of the sensed to the replica's trip current, and the hysteresis in percent
* of the falling trip
.meas tran trip_rise_a find v(sweep) when v(hc0)='vdd/2' rise=1 td='tsweep_start'
.meas tran trip_fall_a find v(sweep) when v(hc0)='vdd/2' fall=1 td='tsweep_start+tsweep'
.meas tran trip_rise_b find v(sweep) when v(hc1)='vdd/2' rise=1 td='tsweep_start'
.meas tran trip_fall_b find v(sweep) when v(hc1)='vdd/2' fall=1 td='tsweep_start+tsweep'
.meas tran hysteresis_a_pct param='100*(trip_rise_a/trip_fall_a - 1)'
.meas tran hysteresis_b_pct param='100*(trip_rise_b/trip_fall_b - 1)'

* Each margin is taken against the trip that the die must stay clear of: the rising trip for a
* comparator whose output should be high, which the hysteresis moves towards the die, and the
* falling trip for one whose output should be low.
.meas tran margin_a_pct param='process_class < 0 ? 100*(1-ratio_a/trip_fall_a) : 100*(ratio_a/trip_rise_a-1)'
.meas tran margin_b_pct param='process_class > 0 ? 100*(ratio_b/trip_rise_b-1) : 100*(1-ratio_b/trip_fall_b)'
.meas tran margin_pct param='min(margin_a_pct, margin_b_pct)'
.meas tran class_error param='c1 - (1 - c0) - process_class'
.meas tran det_power_mw param='-1000*vdd*supply_current'
.meas tran input_a find v(isense_a) at=2.9u
.meas tran input_b find v(isense_b) at=2.9u

.save v(c0) v(c1) i(vsupply) i(vsense_a) i(vsense_b) i(viref_a) i(viref_b) v(isense_a) v(isense_b)
+ v(sweep) v(hc0) v(hc1) v(tsense_a) v(tsense_b)

.control
set num_threads=1

* input impedance at 1 kHz, one comparator at a time
alter izin_a acmag=1
ac dec 10 100 10k
meas ac zin_a_ohm find vm(tsense_a) at=1e3
alter izin_a acmag=0
alter izin_b acmag=1
ac dec 10 100 10k
meas ac zin_b_ohm find vm(tsense_b) at=1e3
alter izin_b acmag=0
.endc
.end
