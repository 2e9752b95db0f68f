tinfoil-steer detector reference start-up on a fast and a slow supply ramp

* fast ramp, 10 ns
vfast fast_in 0 pwl(0 0 100n 0 110n {vdd})
xfeedfast fast_in vdda_fast 0 sky130_fd_pr__res_high_po W=5 L=1 mult=10 m=10
xreffast vdda_fast 0 irefa_fast irefb_fast vref_fast ok_fast ts_pnp_ref
xsensorfast vdda_fast 0 vref_fast isensea_fast isenseb_fast ts_pmos_sensor
xcompafast vdda_fast 0 isensea_fast irefa_fast c0_fast ts_rgc_comparator
xcompbfast vdda_fast 0 isenseb_fast irefb_fast c1_fast ts_rgc_comparator

* slow ramp, 10 us
vslow slow_in 0 pwl(0 0 100n 0 10.1u {vdd})
xfeedslow slow_in vdda_slow 0 sky130_fd_pr__res_high_po W=5 L=1 mult=10 m=10
xrefslow vdda_slow 0 irefa_slow irefb_slow vref_slow ok_slow ts_pnp_ref
xsensorslow vdda_slow 0 vref_slow isensea_slow isenseb_slow ts_pmos_sensor
xcompaslow vdda_slow 0 isensea_slow irefa_slow c0_slow ts_rgc_comparator
xcompbslow vdda_slow 0 isenseb_slow irefb_slow c1_slow ts_rgc_comparator

.control
set num_threads=1
save v(vdda_fast) v(vref_fast) v(ok_fast) v(vdda_slow) v(vref_slow) v(ok_slow)
tran 1n 13u

* the drop across RX is the reference current times a fixed resistor
let drop_fast = v(vdda_fast) - v(vref_fast)
let drop_slow = v(vdda_slow) - v(vref_slow)
let last = length(time) - 1
let final_fast = drop_fast[last]
let final_slow = drop_slow[last]
let half = v(vdda_fast)[last]/2
let supply90 = 0.9*v(vdda_fast)[last]

meas tran supply_fast when v(vdda_fast)=supply90 rise=1
meas tran supply_slow when v(vdda_slow)=supply90 rise=1
let level_fast = 0.9*final_fast
let level_slow = 0.9*final_slow
meas tran ref_fast when drop_fast=level_fast cross=last
meas tran ref_slow when drop_slow=level_slow cross=last
meas tran ok_up_fast when v(ok_fast)=half cross=last
meas tran ok_up_slow when v(ok_slow)=half cross=last

* last time outside the 1 % band
let err_fast = abs(drop_fast/final_fast - 1)
let err_slow = abs(drop_slow/final_slow - 1)
meas tran band_fast when err_fast=0.01 cross=last
meas tran band_slow when err_slow=0.01 cross=last

let start_fast_ns = 1e9*((ref_fast - supply_fast) + abs(ref_fast - supply_fast))/2
let start_slow_ns = 1e9*((ref_slow - supply_slow) + abs(ref_slow - supply_slow))/2
let ref_ok_fast_ns = 1e9*((ok_up_fast - supply_fast) + abs(ok_up_fast - supply_fast))/2
let ref_ok_slow_ns = 1e9*((ok_up_slow - supply_slow) + abs(ok_up_slow - supply_slow))/2
let settle_1pct_fast_ns = 1e9*((band_fast - supply_fast) + abs(band_fast - supply_fast))/2
let settle_1pct_slow_ns = 1e9*((band_slow - supply_slow) + abs(band_slow - supply_slow))/2
let start_ns = (start_fast_ns + start_slow_ns + abs(start_fast_ns - start_slow_ns))/2
echo "start_fast_ns = $&start_fast_ns"
echo "start_slow_ns = $&start_slow_ns"
echo "ref_ok_fast_ns = $&ref_ok_fast_ns"
echo "ref_ok_slow_ns = $&ref_ok_slow_ns"
echo "settle_1pct_fast_ns = $&settle_1pct_fast_ns"
echo "settle_1pct_slow_ns = $&settle_1pct_slow_ns"
echo "start_ns = $&start_ns"
.endc
.end
