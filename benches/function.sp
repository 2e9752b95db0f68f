* function: settled codes with major carries and full-scale jumps, after calibration
.param range_ma=2
.include $ROOT/benches/harness.spice
.include $ROOT/spice/ts_unary_array.spice
.include $ROOT/spice/ts_core.spice
.include $ROOT/spice/tinfoil_steer.spice
.include $ROOT/build/logic/ts_cal_logic.spice

Xh nd0 nd1 nd2 nd3 nd4 nd5 nd6 nd7 outp outn cal_done class0 class1 class_flag vdda vddd ts_harness
+ vdd={vdd} range_ma={range_ma}

* codes 0 255 31 32 127 128 223 224 and back, each held two updates, from the clock edge at 435 ns
Vd0 nd0 0 PWL(0 0 442.45n 0 442.55n {vdd} 462.45n {vdd} 462.55n 0 472.45n 0 472.55n {vdd} 
+ 482.45n {vdd} 482.55n 0 492.45n 0 492.55n {vdd} 502.45n {vdd} 502.55n 0 522.45n 0 522.55n {vdd} 
+ 532.45n {vdd} 532.55n 0 542.45n 0 542.55n {vdd} 552.45n {vdd} 552.55n 0 562.45n 0 562.55n {vdd} 
+ 582.45n {vdd} 582.55n 0)
Vd1 nd1 0 PWL(0 0 442.45n 0 442.55n {vdd} 462.45n {vdd} 462.55n 0 472.45n 0 472.55n {vdd} 
+ 482.45n {vdd} 482.55n 0 492.45n 0 492.55n {vdd} 502.45n {vdd} 502.55n 0 522.45n 0 522.55n {vdd} 
+ 532.45n {vdd} 532.55n 0 542.45n 0 542.55n {vdd} 552.45n {vdd} 552.55n 0 562.45n 0 562.55n {vdd} 
+ 582.45n {vdd} 582.55n 0)
Vd2 nd2 0 PWL(0 0 442.45n 0 442.55n {vdd} 462.45n {vdd} 462.55n 0 472.45n 0 472.55n {vdd} 
+ 482.45n {vdd} 482.55n 0 492.45n 0 492.55n {vdd} 502.45n {vdd} 502.55n 0 522.45n 0 522.55n {vdd} 
+ 532.45n {vdd} 532.55n 0 542.45n 0 542.55n {vdd} 552.45n {vdd} 552.55n 0 562.45n 0 562.55n {vdd} 
+ 582.45n {vdd} 582.55n 0)
Vd3 nd3 0 PWL(0 0 442.45n 0 442.55n {vdd} 462.45n {vdd} 462.55n 0 472.45n 0 472.55n {vdd} 
+ 482.45n {vdd} 482.55n 0 492.45n 0 492.55n {vdd} 502.45n {vdd} 502.55n 0 522.45n 0 522.55n {vdd} 
+ 532.45n {vdd} 532.55n 0 542.45n 0 542.55n {vdd} 552.45n {vdd} 552.55n 0 562.45n 0 562.55n {vdd} 
+ 582.45n {vdd} 582.55n 0)
Vd4 nd4 0 PWL(0 0 442.45n 0 442.55n {vdd} 462.45n {vdd} 462.55n 0 472.45n 0 472.55n {vdd} 
+ 482.45n {vdd} 482.55n 0 492.45n 0 492.55n {vdd} 502.45n {vdd} 502.55n 0 522.45n 0 522.55n {vdd} 
+ 532.45n {vdd} 532.55n 0 542.45n 0 542.55n {vdd} 552.45n {vdd} 552.55n 0 562.45n 0 562.55n {vdd} 
+ 582.45n {vdd} 582.55n 0)
Vd5 nd5 0 PWL(0 0 442.45n 0 442.55n {vdd} 452.45n {vdd} 452.55n 0 462.45n 0 462.55n {vdd} 
+ 482.45n {vdd} 482.55n 0 502.45n 0 502.55n {vdd} 522.45n {vdd} 522.55n 0 542.45n 0 542.55n {vdd} 
+ 562.45n {vdd} 562.55n 0 572.45n 0 572.55n {vdd} 582.45n {vdd} 582.55n 0)
Vd6 nd6 0 PWL(0 0 442.45n 0 442.55n {vdd} 452.45n {vdd} 452.55n 0 472.45n 0 472.55n {vdd} 
+ 482.45n {vdd} 482.55n 0 492.45n 0 492.55n {vdd} 532.45n {vdd} 532.55n 0 542.45n 0 542.55n {vdd} 
+ 552.45n {vdd} 552.55n 0 572.45n 0 572.55n {vdd} 582.45n {vdd} 582.55n 0)
Vd7 nd7 0 PWL(0 0 442.45n 0 442.55n {vdd} 452.45n {vdd} 452.55n 0 482.45n 0 482.55n {vdd} 
+ 542.45n {vdd} 542.55n 0 572.45n 0 572.55n {vdd} 582.45n {vdd} 582.55n 0)

* expected class of the corner, as a node for the measurements
Vclass nclass 0 {process_class}
Rclass nclass 0 1k

.save v(outp) v(outn) v(cal_done) v(class0) v(class1) v(nclass) v(xh.half)
.control
set num_threads=1
option method=gear klu
tran 100p 600n 0 500p uic
meas tran cal_done_s when v(cal_done)=v(xh.half) rise=1
meas tran class0_v find v(class0) at=595n
meas tran class1_v find v(class1) at=595n
meas tran half_v find v(xh.half) at=595n
meas tran expected find v(nclass) at=595n
let detected = (class1_v gt half_v) - (class0_v lt half_v)
let class_error = detected - expected
let cal_done_ns = cal_done_s * 1e9
print class_error cal_done_ns
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(outp) v(outn)
.endc
.end
