* step: full-scale steps in the 2 mA range, rising and falling, after calibration
* The leaf netlists are included for the drawn blocks' own configurations, which list only their block.
* The array comes as its merged extraction, since the decoupling's configuration does not list it.
.include $ROOT/build/hd/sky130_fd_sc_hd.spice
.include $ROOT/build/xschem/ts_bias.spice
.include $ROOT/build/xschem/ts_cell_binary.spice
.include $ROOT/build/xschem/ts_latch_driver.spice
.include $ROOT/build/xschem/ts_decoder.spice
.include $ROOT/build/xschem/ts_pnp_ref.spice
.include $ROOT/build/xschem/ts_pmos_sensor.spice
.include $ROOT/build/xschem/ts_rgc_comparator.spice
.include $ROOT/build/xschem/ts_decap.spice
.include $ROOT/benches/harness.spice
.include $ROOT/build/extracted/ts_unary_array.merged.spice
.include $ROOT/spice/ts_core.spice
.include $ROOT/spice/tinfoil_steer.spice
* The logic runs as its gates in Icarus (make logic-cosim), because its calibration count would
* cost more than the steps. The pulse drivers latch its outputs at the clock edge.
.include $ROOT/build/logic/ts_cal_logic_cosim.spice

* The board source's resistance is a condition, so that a run can show the damping on a stiff board.
.param rboard=0.5
Xh nd0 nd1 nd2 nd3 nd4 nd5 nd6 nd7 outp outn cal_done class0 class1 class_flag vdda vddd ts_harness
+ vdd={vdd} range_ma=2 rboard={rboard}

* code 255 from the clock edge at 500 ns, code 0 again from 520 ns; the updates from 510 and
* 530 ns carry no data change and give the settled values
Vd0 nd0 0 PWL(0 0 497.45n 0 497.55n {vdd} 517.45n {vdd} 517.55n 0)
Vd1 nd1 0 PWL(0 0 497.45n 0 497.55n {vdd} 517.45n {vdd} 517.55n 0)
Vd2 nd2 0 PWL(0 0 497.45n 0 497.55n {vdd} 517.45n {vdd} 517.55n 0)
Vd3 nd3 0 PWL(0 0 497.45n 0 497.55n {vdd} 517.45n {vdd} 517.55n 0)
Vd4 nd4 0 PWL(0 0 497.45n 0 497.55n {vdd} 517.45n {vdd} 517.55n 0)
Vd5 nd5 0 PWL(0 0 497.45n 0 497.55n {vdd} 517.45n {vdd} 517.55n 0)
Vd6 nd6 0 PWL(0 0 497.45n 0 497.55n {vdd} 517.45n {vdd} 517.55n 0)
Vd7 nd7 0 PWL(0 0 497.45n 0 497.55n {vdd} 517.45n {vdd} 517.55n 0)

.save v(outp) v(outn) v(cal_done) v(xh.half) v(vddd) v(xh.vssd) v(vdda) v(xh.vssa)
.control
set num_threads=1
* ngspice drops trtol from 7 to 1 for the whole circuit once it holds an XSPICE device.
set xtrtol=7
option method=gear klu
tran 50p 540n 467n 100p uic
* 17 significant digits: with the default 11, a breakpoint and the tiny step
* after it can print as one time, which the post-processing refuses.
set numdgt=16
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(outp) v(outn) v(cal_done) v(xh.half) v(vddd) v(xh.vssd) v(vdda) v(xh.vssa)
.endc
.end
