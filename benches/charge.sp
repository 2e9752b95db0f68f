* charge: what the die draws from each supply at every clock edge of the step bench's full-scale steps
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

.save l.xh.xpkg.lpd#branch l.xh.xpkg.lpa#branch v(vddd) v(xh.vssd) v(vdda) v(xh.vssa)
+ v(xh.xdut.xdecapd.damp) v(xh.xdut.xdecapa.damp)
.control
set num_threads=1
* ngspice drops trtol from 7 to 1 for the whole circuit once it holds an XSPICE device.
set xtrtol=7
option method=gear klu
tran 50p 540n 467n 100p uic

* The charge of an edge is what the supply pin delivers from 0.2 ns before it to 2.3 ns after it,
* plus what the decoupling gives up meanwhile, reckoned at its tt capacitance (122 pF direct,
* 913 pF behind Rdamp). vdda carries the cells' steady current, which is taken off its charges.
meas tran steady avg l.xh.xpkg.lpa#branch from=505n to=510n
let steady_ma = steady * 1e3
echo "current_vdda_ma = $&steady_ma"
let die_d = v(vddd) - v(xh.vssd)
let damp_d = v(xh.xdut.xdecapd.damp) - v(xh.vssd)
let die_a = v(vdda) - v(xh.vssa)
let damp_a = v(xh.xdut.xdecapa.damp) - v(xh.vssa)
set edges = ( fall_data_up rise_code_up rise_quiet fall_quiet fall_data_down rise_code_down )
compose when values 497.5n 500n 510n 512.5n 517.5n 520n
let k = 0
foreach edge $edges
  let from = when[k] - 0.2n
  let upto = when[k] + 2.3n
  meas tran pind integ l.xh.xpkg.lpd#branch from=$&from to=$&upto
  meas tran pina integ l.xh.xpkg.lpa#branch from=$&from to=$&upto
  meas tran vd0 find die_d at=$&from
  meas tran vd1 find die_d at=$&upto
  meas tran md0 find damp_d at=$&from
  meas tran md1 find damp_d at=$&upto
  meas tran va0 find die_a at=$&from
  meas tran va1 find die_a at=$&upto
  meas tran ma0 find damp_a at=$&from
  meas tran ma1 find damp_a at=$&upto
  let qd = (pind + 122p * (vd0 - vd1) + 913p * (md0 - md1)) * 1e12
  let qa = (pina - 2.5n * steady + 122p * (va0 - va1) + 913p * (ma0 - ma1)) * 1e12
  echo "charge_vddd_$edge = $&qd"
  echo "charge_vdda_$edge = $&qa"
  let k = k + 1
end
.endc
.end
