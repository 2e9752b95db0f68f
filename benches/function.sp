* function: settled codes with major carries and full-scale jumps, after calibration
.param range_ma=2
.include $ROOT/benches/harness.spice
.include $ROOT/spice/ts_unary_array.spice
.include $ROOT/spice/ts_core.spice
.include $ROOT/spice/tinfoil_steer.spice
.include $ROOT/build/logic/ts_cal_logic.spice

Xh nd0 nd1 nd2 nd3 nd4 nd5 nd6 nd7 outp outn cal_done class0 class1 class_flag vdda vddd ts_harness
+ vdd={vdd} range_ma={range_ma}

* codes 0 255 31 32 127 128 223 224 and back, each held two updates, from the clock edge at 505 ns
Vd0 nd0 0 PWL(0 0 512.45n 0 512.55n {vdd} 532.45n {vdd} 532.55n 0 542.45n 0 542.55n {vdd} 
+ 552.45n {vdd} 552.55n 0 562.45n 0 562.55n {vdd} 572.45n {vdd} 572.55n 0 592.45n 0 592.55n {vdd} 
+ 602.45n {vdd} 602.55n 0 612.45n 0 612.55n {vdd} 622.45n {vdd} 622.55n 0 632.45n 0 632.55n {vdd} 
+ 652.45n {vdd} 652.55n 0)
Vd1 nd1 0 PWL(0 0 512.45n 0 512.55n {vdd} 532.45n {vdd} 532.55n 0 542.45n 0 542.55n {vdd} 
+ 552.45n {vdd} 552.55n 0 562.45n 0 562.55n {vdd} 572.45n {vdd} 572.55n 0 592.45n 0 592.55n {vdd} 
+ 602.45n {vdd} 602.55n 0 612.45n 0 612.55n {vdd} 622.45n {vdd} 622.55n 0 632.45n 0 632.55n {vdd} 
+ 652.45n {vdd} 652.55n 0)
Vd2 nd2 0 PWL(0 0 512.45n 0 512.55n {vdd} 532.45n {vdd} 532.55n 0 542.45n 0 542.55n {vdd} 
+ 552.45n {vdd} 552.55n 0 562.45n 0 562.55n {vdd} 572.45n {vdd} 572.55n 0 592.45n 0 592.55n {vdd} 
+ 602.45n {vdd} 602.55n 0 612.45n 0 612.55n {vdd} 622.45n {vdd} 622.55n 0 632.45n 0 632.55n {vdd} 
+ 652.45n {vdd} 652.55n 0)
Vd3 nd3 0 PWL(0 0 512.45n 0 512.55n {vdd} 532.45n {vdd} 532.55n 0 542.45n 0 542.55n {vdd} 
+ 552.45n {vdd} 552.55n 0 562.45n 0 562.55n {vdd} 572.45n {vdd} 572.55n 0 592.45n 0 592.55n {vdd} 
+ 602.45n {vdd} 602.55n 0 612.45n 0 612.55n {vdd} 622.45n {vdd} 622.55n 0 632.45n 0 632.55n {vdd} 
+ 652.45n {vdd} 652.55n 0)
Vd4 nd4 0 PWL(0 0 512.45n 0 512.55n {vdd} 532.45n {vdd} 532.55n 0 542.45n 0 542.55n {vdd} 
+ 552.45n {vdd} 552.55n 0 562.45n 0 562.55n {vdd} 572.45n {vdd} 572.55n 0 592.45n 0 592.55n {vdd} 
+ 602.45n {vdd} 602.55n 0 612.45n 0 612.55n {vdd} 622.45n {vdd} 622.55n 0 632.45n 0 632.55n {vdd} 
+ 652.45n {vdd} 652.55n 0)
Vd5 nd5 0 PWL(0 0 512.45n 0 512.55n {vdd} 522.45n {vdd} 522.55n 0 532.45n 0 532.55n {vdd} 
+ 552.45n {vdd} 552.55n 0 572.45n 0 572.55n {vdd} 592.45n {vdd} 592.55n 0 612.45n 0 612.55n {vdd} 
+ 632.45n {vdd} 632.55n 0 642.45n 0 642.55n {vdd} 652.45n {vdd} 652.55n 0)
Vd6 nd6 0 PWL(0 0 512.45n 0 512.55n {vdd} 522.45n {vdd} 522.55n 0 542.45n 0 542.55n {vdd} 
+ 552.45n {vdd} 552.55n 0 562.45n 0 562.55n {vdd} 602.45n {vdd} 602.55n 0 612.45n 0 612.55n {vdd} 
+ 622.45n {vdd} 622.55n 0 642.45n 0 642.55n {vdd} 652.45n {vdd} 652.55n 0)
Vd7 nd7 0 PWL(0 0 512.45n 0 512.55n {vdd} 522.45n {vdd} 522.55n 0 552.45n 0 552.55n {vdd} 
+ 612.45n {vdd} 612.55n 0 642.45n 0 642.55n {vdd} 652.45n {vdd} 652.55n 0)

* expected class of the corner, as a node for the measurements
Vclass nclass 0 {process_class}
Rclass nclass 0 1k

.save v(outp) v(outn) v(cal_done) v(class0) v(class1) v(nclass) v(xh.half)
.control
set num_threads=1
option method=gear klu
tran 100p 670n 0 500p uic
meas tran cal_done_s when v(cal_done)=v(xh.half) rise=1
meas tran class0_v find v(class0) at=665n
meas tran class1_v find v(class1) at=665n
meas tran half_v find v(xh.half) at=665n
meas tran expected find v(nclass) at=665n
let detected = (class1_v gt half_v) - (class0_v lt half_v)
let class_error = detected - expected
let cal_done_ns = cal_done_s * 1e9
print class_error cal_done_ns
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(outp) v(outn)
.endc
.end
