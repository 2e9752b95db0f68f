* power: 10 MHz tone at 200 MS/s in the 2 mA range, after calibration
.include $ROOT/benches/harness.spice
.include $ROOT/spice/ts_unary_array.spice
.include $ROOT/spice/ts_core.spice
.include $ROOT/spice/tinfoil_steer.spice
.include $ROOT/build/logic/ts_cal_logic.spice

Xh nd0 nd1 nd2 nd3 nd4 nd5 nd6 nd7 outp outn cal_done class0 class1 class_flag vdda vddd ts_harness
+ vdd={vdd} range_ma=2

* two periods of the tone from the clock edge at 480 ns, codes
* 128 167 202 231 249 255 249 231 202 167 128 88 53 24 6 0 6 24 53 88 127 167 202 231 249 255 249 231 202 167 128 88 53 24 6 0 6 24 53 88
Vd0 nd0 0 PWL(0 0 482.45n 0 482.55n {vdd} 487.45n {vdd} 487.55n 0 492.45n 0 492.55n {vdd} 
+ 517.45n {vdd} 517.55n 0 522.45n 0 522.55n {vdd} 527.45n {vdd} 527.55n 0 537.45n 0 537.55n {vdd} 
+ 542.45n {vdd} 542.55n 0 567.45n 0 567.55n {vdd} 572.45n {vdd} 572.55n 0 577.45n 0 577.55n {vdd} 
+ 587.45n {vdd} 587.55n 0 592.45n 0 592.55n {vdd} 617.45n {vdd} 617.55n 0 622.45n 0 622.55n {vdd} 
+ 627.45n {vdd} 627.55n 0 637.45n 0 637.55n {vdd} 642.45n {vdd} 642.55n 0 667.45n 0 667.55n {vdd} 
+ 672.45n {vdd} 672.55n 0)
Vd1 nd1 0 PWL(0 0 482.45n 0 482.55n {vdd} 497.45n {vdd} 497.55n 0 502.45n 0 502.55n {vdd} 
+ 507.45n {vdd} 507.55n 0 512.45n 0 512.55n {vdd} 527.45n {vdd} 527.55n 0 547.45n 0 547.55n {vdd} 
+ 552.45n {vdd} 552.55n 0 557.45n 0 557.55n {vdd} 562.45n {vdd} 562.55n 0 577.45n 0 577.55n {vdd} 
+ 597.45n {vdd} 597.55n 0 602.45n 0 602.55n {vdd} 607.45n {vdd} 607.55n 0 612.45n 0 612.55n {vdd} 
+ 627.45n {vdd} 627.55n 0 647.45n 0 647.55n {vdd} 652.45n {vdd} 652.55n 0 657.45n 0 657.55n {vdd} 
+ 662.45n {vdd} 662.55n 0)
Vd2 nd2 0 PWL(0 0 482.45n 0 482.55n {vdd} 487.45n {vdd} 487.55n 0 492.45n 0 492.55n {vdd} 
+ 497.45n {vdd} 497.55n 0 502.45n 0 502.55n {vdd} 507.45n {vdd} 507.55n 0 512.45n 0 512.55n {vdd} 
+ 517.45n {vdd} 517.55n 0 522.45n 0 522.55n {vdd} 527.45n {vdd} 527.55n 0 537.45n 0 537.55n {vdd} 
+ 542.45n {vdd} 542.55n 0 547.45n 0 547.55n {vdd} 552.45n {vdd} 552.55n 0 557.45n 0 557.55n {vdd} 
+ 562.45n {vdd} 562.55n 0 567.45n 0 567.55n {vdd} 572.45n {vdd} 572.55n 0 577.45n 0 577.55n {vdd} 
+ 587.45n {vdd} 587.55n 0 592.45n 0 592.55n {vdd} 597.45n {vdd} 597.55n 0 602.45n 0 602.55n {vdd} 
+ 607.45n {vdd} 607.55n 0 612.45n 0 612.55n {vdd} 617.45n {vdd} 617.55n 0 622.45n 0 622.55n {vdd} 
+ 627.45n {vdd} 627.55n 0 637.45n 0 637.55n {vdd} 642.45n {vdd} 642.55n 0 647.45n 0 647.55n {vdd} 
+ 652.45n {vdd} 652.55n 0 657.45n 0 657.55n {vdd} 662.45n {vdd} 662.55n 0 667.45n 0 667.55n {vdd} 
+ 672.45n {vdd} 672.55n 0)
Vd3 nd3 0 PWL(0 0 487.45n 0 487.55n {vdd} 492.45n {vdd} 492.55n 0 497.45n 0 497.55n {vdd} 
+ 512.45n {vdd} 512.55n 0 517.45n 0 517.55n {vdd} 522.45n {vdd} 522.55n 0 532.45n 0 532.55n {vdd} 
+ 537.45n {vdd} 537.55n 0 542.45n 0 542.55n {vdd} 547.45n {vdd} 547.55n 0 562.45n 0 562.55n {vdd} 
+ 567.45n {vdd} 567.55n 0 572.45n 0 572.55n {vdd} 582.45n {vdd} 582.55n 0 587.45n 0 587.55n {vdd} 
+ 592.45n {vdd} 592.55n 0 597.45n 0 597.55n {vdd} 612.45n {vdd} 612.55n 0 617.45n 0 617.55n {vdd} 
+ 622.45n {vdd} 622.55n 0 632.45n 0 632.55n {vdd} 637.45n {vdd} 637.55n 0 642.45n 0 642.55n {vdd} 
+ 647.45n {vdd} 647.55n 0 662.45n 0 662.55n {vdd} 667.45n {vdd} 667.55n 0 672.45n 0 672.55n {vdd})
Vd4 nd4 0 PWL(0 0 497.45n 0 497.55n {vdd} 512.45n {vdd} 512.55n 0 532.45n 0 532.55n {vdd} 
+ 547.45n {vdd} 547.55n 0 562.45n 0 562.55n {vdd} 582.45n {vdd} 582.55n 0 597.45n 0 597.55n {vdd} 
+ 612.45n {vdd} 612.55n 0 632.45n 0 632.55n {vdd} 647.45n {vdd} 647.55n 0 662.45n 0 662.55n {vdd})
Vd5 nd5 0 PWL(0 0 482.45n 0 482.55n {vdd} 487.45n {vdd} 487.55n 0 492.45n 0 492.55n {vdd} 
+ 517.45n {vdd} 517.55n 0 522.45n 0 522.55n {vdd} 527.45n {vdd} 527.55n 0 537.45n 0 537.55n {vdd} 
+ 542.45n {vdd} 542.55n 0 567.45n 0 567.55n {vdd} 572.45n {vdd} 572.55n 0 577.45n 0 577.55n {vdd} 
+ 587.45n {vdd} 587.55n 0 592.45n 0 592.55n {vdd} 617.45n {vdd} 617.55n 0 622.45n 0 622.55n {vdd} 
+ 627.45n {vdd} 627.55n 0 637.45n 0 637.55n {vdd} 642.45n {vdd} 642.55n 0 667.45n 0 667.55n {vdd} 
+ 672.45n {vdd} 672.55n 0)
Vd6 nd6 0 PWL(0 0 487.45n 0 487.55n {vdd} 522.45n {vdd} 522.55n 0 532.45n 0 532.55n {vdd} 
+ 537.45n {vdd} 537.55n 0 572.45n 0 572.55n {vdd} 582.45n {vdd} 582.55n 0 587.45n 0 587.55n {vdd} 
+ 622.45n {vdd} 622.55n 0 632.45n 0 632.55n {vdd} 637.45n {vdd} 637.55n 0 672.45n 0 672.55n {vdd})
Vd7 nd7 0 PWL(0 0 477.45n 0 477.55n {vdd} 532.45n {vdd} 532.55n 0 582.45n 0 582.55n {vdd} 
+ 632.45n {vdd} 632.55n 0)

.save v(vdda) v(vddd) i(v.xh.vsa) i(v.xh.vsd)
.control
set num_threads=1
option method=gear klu
tran 100p 680n 0 500p uic
meas tran ia avg i(v.xh.vsa) from=480n to=680n
meas tran id avg i(v.xh.vsd) from=480n to=680n
meas tran va avg v(vdda) from=480n to=680n
meas tran vd avg v(vddd) from=480n to=680n
let power_mw = -(ia * va + id * vd) * 1e3
let analog_mw = -ia * va * 1e3
let digital_mw = -id * vd * 1e3
print power_mw analog_mw digital_mw
.endc
.end
