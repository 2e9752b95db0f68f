* fullscale: full scale of both ranges in one run, with the region of every cell device
.include $ROOT/benches/harness.spice
.include $ROOT/spice/ts_unary_array.spice
.include $ROOT/spice/ts_core.spice
.include $ROOT/spice/tinfoil_steer.spice
* the logic as its gates in Icarus (make logic-cosim), which hold the class through both ranges
.include $ROOT/build/logic/ts_cal_logic_cosim.spice

Xh nd0 nd1 nd2 nd3 nd4 nd5 nd6 nd7 outp outn cal_done class0 class1 class_flag vdda vddd ts_harness
+ vdd={vdd} range_ma=2 trange=580n

* 2 mA: code 255 from the clock edge at 480 ns, code 0 from 485 ns
* 1 mA from 535 ns: code 255 from 835 ns, code 0 from 885 ns
Vd0 nd0 0 PWL(0 0 477.45n 0 477.55n {vdd} 527.45n {vdd} 527.55n 0 877.45n 0 877.55n {vdd} 
+ 927.45n {vdd} 927.55n 0)
Vd1 nd1 0 PWL(0 0 477.45n 0 477.55n {vdd} 527.45n {vdd} 527.55n 0 877.45n 0 877.55n {vdd} 
+ 927.45n {vdd} 927.55n 0)
Vd2 nd2 0 PWL(0 0 477.45n 0 477.55n {vdd} 527.45n {vdd} 527.55n 0 877.45n 0 877.55n {vdd} 
+ 927.45n {vdd} 927.55n 0)
Vd3 nd3 0 PWL(0 0 477.45n 0 477.55n {vdd} 527.45n {vdd} 527.55n 0 877.45n 0 877.55n {vdd} 
+ 927.45n {vdd} 927.55n 0)
Vd4 nd4 0 PWL(0 0 477.45n 0 477.55n {vdd} 527.45n {vdd} 527.55n 0 877.45n 0 877.55n {vdd} 
+ 927.45n {vdd} 927.55n 0)
Vd5 nd5 0 PWL(0 0 477.45n 0 477.55n {vdd} 527.45n {vdd} 527.55n 0 877.45n 0 877.55n {vdd} 
+ 927.45n {vdd} 927.55n 0)
Vd6 nd6 0 PWL(0 0 477.45n 0 477.55n {vdd} 527.45n {vdd} 527.55n 0 877.45n 0 877.55n {vdd} 
+ 927.45n {vdd} 927.55n 0)
Vd7 nd7 0 PWL(0 0 477.45n 0 477.55n {vdd} 527.45n {vdd} 527.55n 0 877.45n 0 877.55n {vdd} 
+ 927.45n {vdd} 927.55n 0)

.save v(outp) v(outn) v(cal_done) v(xh.half) v(vdda) v(xh.xdut.xcore.xarray.xcell0_ns) v(xh.xdut.xcore.xarray.xcell0_nc) v(xh.xdut.xcore.xarray.xcell1_ns) v(xh.xdut.xcore.xarray.xcell1_nc) v(xh.xdut.xcore.xarray.xcell2_ns) v(xh.xdut.xcore.xarray.xcell2_nc) v(xh.xdut.xcore.xarray.xcell3_ns) v(xh.xdut.xcore.xarray.xcell3_nc) v(xh.xdut.xcore.xarray.xcell4_ns) v(xh.xdut.xcore.xarray.xcell4_nc) v(xh.xdut.xcore.xarray.xcell5_ns) v(xh.xdut.xcore.xarray.xcell5_nc) v(xh.xdut.xcore.xarray.xcell6_ns) v(xh.xdut.xcore.xarray.xcell6_nc) v(xh.xdut.xcore.xbin0.ns) v(xh.xdut.xcore.xbin0.nc) v(xh.xdut.xcore.xbin1.ns) v(xh.xdut.xcore.xbin1.nc) v(xh.xdut.xcore.xbin2.ns) v(xh.xdut.xcore.xbin2.nc) v(xh.xdut.xcore.xbin3.ns) v(xh.xdut.xcore.xbin3.nc) v(xh.xdut.xcore.xbin4.ns) v(xh.xdut.xcore.xbin4.nc) @m.xh.xdut.xcore.xbin0.xmsrc.msky130_fd_pr__pfet_01v8[vdsat] @m.xh.xdut.xcore.xbin0.xmcas.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xh.xdut.xcore.xbin1.xmsrc.msky130_fd_pr__pfet_01v8[vdsat] @m.xh.xdut.xcore.xbin1.xmcas.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xh.xdut.xcore.xbin2.xmsrc.msky130_fd_pr__pfet_01v8[vdsat] @m.xh.xdut.xcore.xbin2.xmcas.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xh.xdut.xcore.xbin3.xmsrc.msky130_fd_pr__pfet_01v8[vdsat] @m.xh.xdut.xcore.xbin3.xmcas.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xh.xdut.xcore.xbin4.xmsrc.msky130_fd_pr__pfet_01v8[vdsat] @m.xh.xdut.xcore.xbin4.xmcas.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.control
set num_threads=1
* ngspice drops trtol from 7 to 1 for the whole circuit once it holds an XSPICE device.
set xtrtol=7
option method=gear klu
tran 100p 980n 0 500p uic
let vdiff = v(outp) - v(outn)
meas tran top2 avg vdiff from=520n to=530n
meas tran bottom2 avg vdiff from=570n to=580n
meas tran top1 avg vdiff from=920n to=930n
meas tran bottom1 avg vdiff from=970n to=980n
let fullscale2_mv = (top2 - bottom2) * 1e3
let fullscale1_mv = (top1 - bottom1) * 1e3
let ratio = fullscale2_mv / fullscale1_mv
print fullscale2_mv fullscale1_mv ratio
* saturation margins (VDS - Vdsat) at code 255 in the 2 mA range
* The drawn array is simulated from its extraction, whose devices carry no schematic names, so its
* unary sources and cascodes take the Vdsat of the 16-unit binary cell, which has the same devices
* at the same current density.
let src_u0_v = (v(vdda) - v(xh.xdut.xcore.xarray.xcell0_ns) - abs(@m.xh.xdut.xcore.xbin4.xmsrc.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
meas tran src_u0_mv find src_u0_v at=525n
let cas_u0_v = (v(xh.xdut.xcore.xarray.xcell0_ns) - v(xh.xdut.xcore.xarray.xcell0_nc) - abs(@m.xh.xdut.xcore.xbin4.xmcas.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
meas tran cas_u0_mv find cas_u0_v at=525n
let src_u1_v = (v(vdda) - v(xh.xdut.xcore.xarray.xcell1_ns) - abs(@m.xh.xdut.xcore.xbin4.xmsrc.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
meas tran src_u1_mv find src_u1_v at=525n
let cas_u1_v = (v(xh.xdut.xcore.xarray.xcell1_ns) - v(xh.xdut.xcore.xarray.xcell1_nc) - abs(@m.xh.xdut.xcore.xbin4.xmcas.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
meas tran cas_u1_mv find cas_u1_v at=525n
let src_u2_v = (v(vdda) - v(xh.xdut.xcore.xarray.xcell2_ns) - abs(@m.xh.xdut.xcore.xbin4.xmsrc.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
meas tran src_u2_mv find src_u2_v at=525n
let cas_u2_v = (v(xh.xdut.xcore.xarray.xcell2_ns) - v(xh.xdut.xcore.xarray.xcell2_nc) - abs(@m.xh.xdut.xcore.xbin4.xmcas.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
meas tran cas_u2_mv find cas_u2_v at=525n
let src_u3_v = (v(vdda) - v(xh.xdut.xcore.xarray.xcell3_ns) - abs(@m.xh.xdut.xcore.xbin4.xmsrc.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
meas tran src_u3_mv find src_u3_v at=525n
let cas_u3_v = (v(xh.xdut.xcore.xarray.xcell3_ns) - v(xh.xdut.xcore.xarray.xcell3_nc) - abs(@m.xh.xdut.xcore.xbin4.xmcas.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
meas tran cas_u3_mv find cas_u3_v at=525n
let src_u4_v = (v(vdda) - v(xh.xdut.xcore.xarray.xcell4_ns) - abs(@m.xh.xdut.xcore.xbin4.xmsrc.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
meas tran src_u4_mv find src_u4_v at=525n
let cas_u4_v = (v(xh.xdut.xcore.xarray.xcell4_ns) - v(xh.xdut.xcore.xarray.xcell4_nc) - abs(@m.xh.xdut.xcore.xbin4.xmcas.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
meas tran cas_u4_mv find cas_u4_v at=525n
let src_u5_v = (v(vdda) - v(xh.xdut.xcore.xarray.xcell5_ns) - abs(@m.xh.xdut.xcore.xbin4.xmsrc.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
meas tran src_u5_mv find src_u5_v at=525n
let cas_u5_v = (v(xh.xdut.xcore.xarray.xcell5_ns) - v(xh.xdut.xcore.xarray.xcell5_nc) - abs(@m.xh.xdut.xcore.xbin4.xmcas.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
meas tran cas_u5_mv find cas_u5_v at=525n
let src_u6_v = (v(vdda) - v(xh.xdut.xcore.xarray.xcell6_ns) - abs(@m.xh.xdut.xcore.xbin4.xmsrc.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
meas tran src_u6_mv find src_u6_v at=525n
let cas_u6_v = (v(xh.xdut.xcore.xarray.xcell6_ns) - v(xh.xdut.xcore.xarray.xcell6_nc) - abs(@m.xh.xdut.xcore.xbin4.xmcas.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
meas tran cas_u6_mv find cas_u6_v at=525n
let src_b0_v = (v(vdda) - v(xh.xdut.xcore.xbin0.ns) - abs(@m.xh.xdut.xcore.xbin0.xmsrc.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
meas tran src_b0_mv find src_b0_v at=525n
let cas_b0_v = (v(xh.xdut.xcore.xbin0.ns) - v(xh.xdut.xcore.xbin0.nc) - abs(@m.xh.xdut.xcore.xbin0.xmcas.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
meas tran cas_b0_mv find cas_b0_v at=525n
let src_b1_v = (v(vdda) - v(xh.xdut.xcore.xbin1.ns) - abs(@m.xh.xdut.xcore.xbin1.xmsrc.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
meas tran src_b1_mv find src_b1_v at=525n
let cas_b1_v = (v(xh.xdut.xcore.xbin1.ns) - v(xh.xdut.xcore.xbin1.nc) - abs(@m.xh.xdut.xcore.xbin1.xmcas.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
meas tran cas_b1_mv find cas_b1_v at=525n
let src_b2_v = (v(vdda) - v(xh.xdut.xcore.xbin2.ns) - abs(@m.xh.xdut.xcore.xbin2.xmsrc.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
meas tran src_b2_mv find src_b2_v at=525n
let cas_b2_v = (v(xh.xdut.xcore.xbin2.ns) - v(xh.xdut.xcore.xbin2.nc) - abs(@m.xh.xdut.xcore.xbin2.xmcas.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
meas tran cas_b2_mv find cas_b2_v at=525n
let src_b3_v = (v(vdda) - v(xh.xdut.xcore.xbin3.ns) - abs(@m.xh.xdut.xcore.xbin3.xmsrc.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
meas tran src_b3_mv find src_b3_v at=525n
let cas_b3_v = (v(xh.xdut.xcore.xbin3.ns) - v(xh.xdut.xcore.xbin3.nc) - abs(@m.xh.xdut.xcore.xbin3.xmcas.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
meas tran cas_b3_mv find cas_b3_v at=525n
let src_b4_v = (v(vdda) - v(xh.xdut.xcore.xbin4.ns) - abs(@m.xh.xdut.xcore.xbin4.xmsrc.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
meas tran src_b4_mv find src_b4_v at=525n
let cas_b4_v = (v(xh.xdut.xcore.xbin4.ns) - v(xh.xdut.xcore.xbin4.nc) - abs(@m.xh.xdut.xcore.xbin4.xmcas.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
meas tran cas_b4_mv find cas_b4_v at=525n
* 17 significant digits: with the default 11, a breakpoint and the tiny step
* after it can print as one time, which the post-processing refuses.
set numdgt=16
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(cal_done) v(xh.half)
.endc
.end
