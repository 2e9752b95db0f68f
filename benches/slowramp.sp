* slowramp: class after a 10 us supply ramp, rst_n released as the supplies cross 1.7 V
* rst_n then follows the supply, as a power-on reset does. The clock starts at the
* last 5 ns edge at least 200 ns before the release: with rst_n low the logic is held
* in reset and the data are constant, so earlier edges change no state. A clock from
* time zero made the run seven times longer.
.param range_ma=2 tramp=10u trelease={tramp*1.7/vdd} tclock={5n*floor((trelease - 200n)/5n)}

* The class is held from cal_done on, so the run stops 10 ns after cal_done rises. tstop is past
* the latest cal_done that the logic allows (191 edges after two restarts), and a run whose
* cal_done has not risen by then fails instead of reading the class that reset leaves.
.param tstop={trelease + 1u}
.csparam tstop={tstop}
.csparam trelease={trelease}
.include $ROOT/benches/harness.spice
.include $ROOT/spice/ts_unary_array.spice
.include $ROOT/spice/ts_core.spice
.include $ROOT/spice/tinfoil_steer.spice
.include $ROOT/build/logic/ts_cal_logic.spice

* data held at code 0
Xh 0 0 0 0 0 0 0 0 outp outn cal_done class0 class1 class_flag vdda vddd ts_harness
+ vdd={vdd} range_ma={range_ma} tramp={tramp} trst={trelease} tclk={tclock}

* expected class of the corner, as a node for the measurements
Vclass nclass 0 {process_class}
Rclass nclass 0 1k

* cal_done after the release, as a node for the stop condition
Bdone done 0 V = (time > {trelease}) * (v(cal_done) > v(xh.half))

.save v(cal_done) v(class0) v(class1) v(nclass) v(xh.half) v(vdda) v(xh.rst_n) v(done)
.control
set num_threads=1
option method=gear klu
stop when v(done) > 0.5
* 5 ns steps at most while the supply ramps; the clock edges set finer ones
tran 1n $&tstop 0 5n uic
let tread = time[length(time) - 1]
if tread < tstop - 1n
  let tread = tread + 10n
  delete all
  stop when time > $&tread
  resume
end
meas tran release_s when v(xh.rst_n)=v(xh.half) rise=1 td=100n
meas tran cal_done_s when v(cal_done)=v(xh.half) rise=1 td=$&trelease
meas tran vdda_at_done find v(vdda) when v(cal_done)=v(xh.half) rise=1 td=$&trelease
meas tran class0_v find v(class0) at=$&tread
meas tran class1_v find v(class1) at=$&tread
meas tran half_v find v(xh.half) at=$&tread
meas tran expected find v(nclass) at=$&tread
meas tran cal_done_v find v(cal_done) at=$&tread
let detected = (class1_v gt half_v) - (class0_v lt half_v)
let class_error = detected - expected + 9 * (cal_done_v lt half_v)
let release_ns = release_s * 1e9
let cal_done_ns = cal_done_s * 1e9
print class_error release_ns cal_done_ns vdda_at_done
.endc
.end
