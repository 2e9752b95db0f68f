* function: settled codes with major carries and full-scale jumps, after calibration
.param range_ma=2
.include $ROOT/benches/harness.spice
.include $ROOT/spice/ts_unary_array.spice
.include $ROOT/spice/ts_core.spice
.include $ROOT/spice/tinfoil_steer.spice
.include $ROOT/build/logic/ts_cal_logic.spice

Xh nd0 nd1 nd2 nd3 nd4 nd5 nd6 nd7 outp outn cal_done class0 class1 class_flag vdda vddd ts_harness
+ vdd={vdd} range_ma={range_ma}

* codes 0 255 31 32 127 128 223 224 and back, each held two updates, from the clock edge at 480 ns
Vd0 nd0 0 PWL(0 0 487.45n 0 487.55n {vdd} 507.45n {vdd} 507.55n 0 517.45n 0 517.55n {vdd} 
+ 527.45n {vdd} 527.55n 0 537.45n 0 537.55n {vdd} 547.45n {vdd} 547.55n 0 567.45n 0 567.55n {vdd} 
+ 577.45n {vdd} 577.55n 0 587.45n 0 587.55n {vdd} 597.45n {vdd} 597.55n 0 607.45n 0 607.55n {vdd} 
+ 627.45n {vdd} 627.55n 0)
Vd1 nd1 0 PWL(0 0 487.45n 0 487.55n {vdd} 507.45n {vdd} 507.55n 0 517.45n 0 517.55n {vdd} 
+ 527.45n {vdd} 527.55n 0 537.45n 0 537.55n {vdd} 547.45n {vdd} 547.55n 0 567.45n 0 567.55n {vdd} 
+ 577.45n {vdd} 577.55n 0 587.45n 0 587.55n {vdd} 597.45n {vdd} 597.55n 0 607.45n 0 607.55n {vdd} 
+ 627.45n {vdd} 627.55n 0)
Vd2 nd2 0 PWL(0 0 487.45n 0 487.55n {vdd} 507.45n {vdd} 507.55n 0 517.45n 0 517.55n {vdd} 
+ 527.45n {vdd} 527.55n 0 537.45n 0 537.55n {vdd} 547.45n {vdd} 547.55n 0 567.45n 0 567.55n {vdd} 
+ 577.45n {vdd} 577.55n 0 587.45n 0 587.55n {vdd} 597.45n {vdd} 597.55n 0 607.45n 0 607.55n {vdd} 
+ 627.45n {vdd} 627.55n 0)
Vd3 nd3 0 PWL(0 0 487.45n 0 487.55n {vdd} 507.45n {vdd} 507.55n 0 517.45n 0 517.55n {vdd} 
+ 527.45n {vdd} 527.55n 0 537.45n 0 537.55n {vdd} 547.45n {vdd} 547.55n 0 567.45n 0 567.55n {vdd} 
+ 577.45n {vdd} 577.55n 0 587.45n 0 587.55n {vdd} 597.45n {vdd} 597.55n 0 607.45n 0 607.55n {vdd} 
+ 627.45n {vdd} 627.55n 0)
Vd4 nd4 0 PWL(0 0 487.45n 0 487.55n {vdd} 507.45n {vdd} 507.55n 0 517.45n 0 517.55n {vdd} 
+ 527.45n {vdd} 527.55n 0 537.45n 0 537.55n {vdd} 547.45n {vdd} 547.55n 0 567.45n 0 567.55n {vdd} 
+ 577.45n {vdd} 577.55n 0 587.45n 0 587.55n {vdd} 597.45n {vdd} 597.55n 0 607.45n 0 607.55n {vdd} 
+ 627.45n {vdd} 627.55n 0)
Vd5 nd5 0 PWL(0 0 487.45n 0 487.55n {vdd} 497.45n {vdd} 497.55n 0 507.45n 0 507.55n {vdd} 
+ 527.45n {vdd} 527.55n 0 547.45n 0 547.55n {vdd} 567.45n {vdd} 567.55n 0 587.45n 0 587.55n {vdd} 
+ 607.45n {vdd} 607.55n 0 617.45n 0 617.55n {vdd} 627.45n {vdd} 627.55n 0)
Vd6 nd6 0 PWL(0 0 487.45n 0 487.55n {vdd} 497.45n {vdd} 497.55n 0 517.45n 0 517.55n {vdd} 
+ 527.45n {vdd} 527.55n 0 537.45n 0 537.55n {vdd} 577.45n {vdd} 577.55n 0 587.45n 0 587.55n {vdd} 
+ 597.45n {vdd} 597.55n 0 617.45n 0 617.55n {vdd} 627.45n {vdd} 627.55n 0)
Vd7 nd7 0 PWL(0 0 487.45n 0 487.55n {vdd} 497.45n {vdd} 497.55n 0 527.45n 0 527.55n {vdd} 
+ 587.45n {vdd} 587.55n 0 617.45n 0 617.55n {vdd} 627.45n {vdd} 627.55n 0)

* expected class of the corner, as a node for the measurements
Vclass nclass 0 {process_class}
Rclass nclass 0 1k

.save v(outp) v(outn) v(cal_done) v(class0) v(class1) v(nclass) v(xh.half)
.control
set num_threads=1
option method=gear klu
tran 100p 645n 0 500p uic
meas tran cal_done_s when v(cal_done)=v(xh.half) rise=1
meas tran class0_v find v(class0) at=640n
meas tran class1_v find v(class1) at=640n
meas tran half_v find v(xh.half) at=640n
meas tran expected find v(nclass) at=640n
let detected = (class1_v gt half_v) - (class0_v lt half_v)
let class_error = detected - expected
let cal_done_ns = cal_done_s * 1e9
print class_error cal_done_ns
* 17 significant digits: with the default 11, a breakpoint and the tiny step
* after it can print as one time, which the post-processing refuses.
set numdgt=16
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(outp) v(outn)
.endc
.end
