* slowramp: class after a 10 us supply ramp, rst_n released as the supplies cross 1.7 V
* rst_n then follows the supply, as a power-on reset does. The clock starts at the
* last 5 ns edge at least 200 ns before the release: with rst_n low the logic is held
* in reset and the data are constant, so earlier edges change no state, and leaving
* them out keeps the run near 3 CPU minutes (22 with the clock from time zero).
.param range_ma=2 tramp=10u trelease={tramp*1.7/vdd} tclock={5n*floor((trelease - 200n)/5n)}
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

.save v(cal_done) v(class0) v(class1) v(nclass) v(xh.half) v(vdda) v(xh.rst_n)
.control
set num_threads=1
option method=gear klu
* 5 ns steps at most while the supply ramps; the clock edges set finer ones
tran 1n 10.6u 0 5n uic
meas tran release_s when v(xh.rst_n)=v(xh.half) rise=1
meas tran cal_done_s when v(cal_done)=v(xh.half) rise=1
meas tran vdda_at_done find v(vdda) when v(cal_done)=v(xh.half) rise=1
meas tran class0_v find v(class0) at=10.59u
meas tran class1_v find v(class1) at=10.59u
meas tran half_v find v(xh.half) at=10.59u
meas tran expected find v(nclass) at=10.59u
let detected = (class1_v gt half_v) - (class0_v lt half_v)
let class_error = detected - expected
let release_ns = release_s * 1e9
let cal_done_ns = cal_done_s * 1e9
print class_error release_ns cal_done_ns vdda_at_done
.endc
.end
