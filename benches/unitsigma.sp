* unitsigma: spread of the seven 32-unit cells of the drawn array against that of single units, at DC
.param range_ma=2
.include $ROOT/spice/ts_unary_array.spice

* supply, reference and bias
Vdd vdda 0 {vdd}
Iref iref 0 50u
Vrange range2 0 {(range_ma > 1.5) ? vdd : 0}
Xbias vdda 0 iref range2 vbp vcp ts_bias

* the array with every cell on outn, outputs held at half the 2 mA swing
Xarray vdda 0 vbp vcp swp0 swn0 swp1 swn1 swp2 swn2 swp3 swn3 swp4 swn4 swp5 swn5 swp6 swn6
+ cal0 calb0 cal1 calb1 cal2 calb2 cal3 calb3 cal4 calb4 cal5 calb5 cal6 calb6
+ step0 step1 step2 dirp dirn outp outn ts_unary_array
Vswp0 swp0 0 {vdd}
Vswn0 swn0 0 0
Vcal0 cal0 0 0
Vcalb0 calb0 0 {vdd}
Vswp1 swp1 0 {vdd}
Vswn1 swn1 0 0
Vcal1 cal1 0 0
Vcalb1 calb1 0 {vdd}
Vswp2 swp2 0 {vdd}
Vswn2 swn2 0 0
Vcal2 cal2 0 0
Vcalb2 calb2 0 {vdd}
Vswp3 swp3 0 {vdd}
Vswn3 swn3 0 0
Vcal3 cal3 0 0
Vcalb3 calb3 0 {vdd}
Vswp4 swp4 0 {vdd}
Vswn4 swn4 0 0
Vcal4 cal4 0 0
Vcalb4 calb4 0 {vdd}
Vswp5 swp5 0 {vdd}
Vswn5 swn5 0 0
Vcal5 cal5 0 0
Vcalb5 calb5 0 {vdd}
Vswp6 swp6 0 {vdd}
Vswn6 swn6 0 0
Vcal6 cal6 0 0
Vcalb6 calb6 0 {vdd}
Vstep0 step0 0 0
Vstep1 step1 0 0
Vstep2 step2 0 0
Vdirp dirp 0 0
Vdirn dirn 0 0
Voutp outp 0 0.05
Voutn outn 0 0.05

* 32 single units, drains held near a cell's source node
Xunit0 u0 vbp vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
Vunit0 u0 0 {vdd - 0.45}
Xunit1 u1 vbp vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
Vunit1 u1 0 {vdd - 0.45}
Xunit2 u2 vbp vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
Vunit2 u2 0 {vdd - 0.45}
Xunit3 u3 vbp vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
Vunit3 u3 0 {vdd - 0.45}
Xunit4 u4 vbp vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
Vunit4 u4 0 {vdd - 0.45}
Xunit5 u5 vbp vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
Vunit5 u5 0 {vdd - 0.45}
Xunit6 u6 vbp vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
Vunit6 u6 0 {vdd - 0.45}
Xunit7 u7 vbp vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
Vunit7 u7 0 {vdd - 0.45}
Xunit8 u8 vbp vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
Vunit8 u8 0 {vdd - 0.45}
Xunit9 u9 vbp vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
Vunit9 u9 0 {vdd - 0.45}
Xunit10 u10 vbp vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
Vunit10 u10 0 {vdd - 0.45}
Xunit11 u11 vbp vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
Vunit11 u11 0 {vdd - 0.45}
Xunit12 u12 vbp vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
Vunit12 u12 0 {vdd - 0.45}
Xunit13 u13 vbp vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
Vunit13 u13 0 {vdd - 0.45}
Xunit14 u14 vbp vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
Vunit14 u14 0 {vdd - 0.45}
Xunit15 u15 vbp vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
Vunit15 u15 0 {vdd - 0.45}
Xunit16 u16 vbp vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
Vunit16 u16 0 {vdd - 0.45}
Xunit17 u17 vbp vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
Vunit17 u17 0 {vdd - 0.45}
Xunit18 u18 vbp vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
Vunit18 u18 0 {vdd - 0.45}
Xunit19 u19 vbp vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
Vunit19 u19 0 {vdd - 0.45}
Xunit20 u20 vbp vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
Vunit20 u20 0 {vdd - 0.45}
Xunit21 u21 vbp vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
Vunit21 u21 0 {vdd - 0.45}
Xunit22 u22 vbp vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
Vunit22 u22 0 {vdd - 0.45}
Xunit23 u23 vbp vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
Vunit23 u23 0 {vdd - 0.45}
Xunit24 u24 vbp vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
Vunit24 u24 0 {vdd - 0.45}
Xunit25 u25 vbp vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
Vunit25 u25 0 {vdd - 0.45}
Xunit26 u26 vbp vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
Vunit26 u26 0 {vdd - 0.45}
Xunit27 u27 vbp vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
Vunit27 u27 0 {vdd - 0.45}
Xunit28 u28 vbp vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
Vunit28 u28 0 {vdd - 0.45}
Xunit29 u29 vbp vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
Vunit29 u29 0 {vdd - 0.45}
Xunit30 u30 vbp vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
Vunit30 u30 0 {vdd - 0.45}
Xunit31 u31 vbp vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
Vunit31 u31 0 {vdd - 0.45}

.control
set num_threads=1
let cells = vector(7)
let units = vector(32)
op
let high = v(vdda)
set high = "$&high"
let units[0] = i(vunit0)
let units[1] = i(vunit1)
let units[2] = i(vunit2)
let units[3] = i(vunit3)
let units[4] = i(vunit4)
let units[5] = i(vunit5)
let units[6] = i(vunit6)
let units[7] = i(vunit7)
let units[8] = i(vunit8)
let units[9] = i(vunit9)
let units[10] = i(vunit10)
let units[11] = i(vunit11)
let units[12] = i(vunit12)
let units[13] = i(vunit13)
let units[14] = i(vunit14)
let units[15] = i(vunit15)
let units[16] = i(vunit16)
let units[17] = i(vunit17)
let units[18] = i(vunit18)
let units[19] = i(vunit19)
let units[20] = i(vunit20)
let units[21] = i(vunit21)
let units[22] = i(vunit22)
let units[23] = i(vunit23)
let units[24] = i(vunit24)
let units[25] = i(vunit25)
let units[26] = i(vunit26)
let units[27] = i(vunit27)
let units[28] = i(vunit28)
let units[29] = i(vunit29)
let units[30] = i(vunit30)
let units[31] = i(vunit31)
alter vswp0 dc=0
alter vswn0 dc=$high
op
let cells[0] = i(voutp)
alter vswp0 dc=$high
alter vswn0 dc=0
alter vswp1 dc=0
alter vswn1 dc=$high
op
let cells[1] = i(voutp)
alter vswp1 dc=$high
alter vswn1 dc=0
alter vswp2 dc=0
alter vswn2 dc=$high
op
let cells[2] = i(voutp)
alter vswp2 dc=$high
alter vswn2 dc=0
alter vswp3 dc=0
alter vswn3 dc=$high
op
let cells[3] = i(voutp)
alter vswp3 dc=$high
alter vswn3 dc=0
alter vswp4 dc=0
alter vswn4 dc=$high
op
let cells[4] = i(voutp)
alter vswp4 dc=$high
alter vswn4 dc=0
alter vswp5 dc=0
alter vswn5 dc=$high
op
let cells[5] = i(voutp)
alter vswp5 dc=$high
alter vswn5 dc=0
alter vswp6 dc=0
alter vswn6 dc=$high
op
let cells[6] = i(voutp)
alter vswp6 dc=$high
alter vswn6 dc=0
let cell_mean = mean(cells)
let unit_mean = mean(units)
let cell_sigma_pct = 100 * sqrt(mean((cells - cell_mean)^2) * 7 / 6) / cell_mean
let unit_sigma_pct = 100 * sqrt(mean((units - unit_mean)^2) * 32 / 31) / unit_mean
let unit_sigma_ratio = cell_sigma_pct / unit_sigma_pct
let cell_units = cell_mean / unit_mean
print cell_sigma_pct unit_sigma_pct unit_sigma_ratio cell_units
.endc
.end
