* ts_cal_logic transistor-level check: reset release, count to cal_done, class, one pulse
.param tclk=5n trel=21.2n tstep=380n tstop=400n
.param c0_level={vdd} c1_level={vdd} c0_toggle={c0_level}

* supply and stimuli, each input through its own hd buffer
vdd vddd 0 {vdd}
vss vssd 0 0

vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
vrst rst_src 0 {vdd}
vref ref_src 0 pwl(0 0 {trel} 0 {trel+100p} {vdd})
vrange range_src 0 {vdd}
* With c0_toggle apart from c0_level, c0 alternates every update from the first falling edge,
* so the count restarts twice and the class takes c0 as last held.
vc0 c0_src 0 pulse({c0_level} {c0_toggle} {tclk/2} 100p 100p {tclk-100p} {2*tclk})
vc1 c1_src 0 {c1_level}
* t_now steps 0 -> 2 and t_next 0 -> 4 half a cycle before the edge at tstep
vnow now_src 0 0
vnext next_src 0 pwl(0 0 {tstep-2.5n} 0 {tstep-2.4n} {vdd})
vnow_on now_on_src 0 pwl(0 0 {tstep-2.5n} 0 {tstep-2.4n} {vdd})

xbclk clk_src vssd vssd vddd vddd clk sky130_fd_sc_hd__buf_2
xbrst rst_src vssd vssd vddd vddd rst_n sky130_fd_sc_hd__buf_1
xbref ref_src vssd vssd vddd vddd ref_ok sky130_fd_sc_hd__buf_1
xbrange range_src vssd vssd vddd vddd range2 sky130_fd_sc_hd__buf_1
xbc0 c0_src vssd vssd vddd vddd c0 sky130_fd_sc_hd__buf_1
xbc1 c1_src vssd vssd vddd vddd c1 sky130_fd_sc_hd__buf_1
xbn0 next_src vssd vssd vddd vddd tn0 sky130_fd_sc_hd__buf_1
xbn1 next_src vssd vssd vddd vddd tn1 sky130_fd_sc_hd__buf_1
xbn2 next_src vssd vssd vddd vddd tn2 sky130_fd_sc_hd__buf_1
xbn3 next_src vssd vssd vddd vddd tn3 sky130_fd_sc_hd__buf_1
xbn4 now_src vssd vssd vddd vddd tn4 sky130_fd_sc_hd__buf_1
* t_now_n is the inverted state, from an inv_1 as in the core
xbw0 now_on_src vssd vssd vddd vddd twn0 sky130_fd_sc_hd__inv_1
xbw1 now_on_src vssd vssd vddd vddd twn1 sky130_fd_sc_hd__inv_1
xbw2 now_src vssd vssd vddd vddd twn2 sky130_fd_sc_hd__inv_1

* t_next = 0001111 and t_now = 0000011 after tstep, so cell 3 is the one to pulse
xdut vddd vssd clk rst_n ref_ok c0 c1 range2
+ tn0 tn1 tn2 tn3 tn4 tn4 tn4 twn0 twn1 twn2 twn2 twn2 twn2 twn2
+ p0 p1 p2 p3 p4 p5 p6 class0 class1 cal_done class_flag step0 step1 step2 dirp dirn ts_cal_logic

* pulse loads, an inverter gate is close to a latch driver input
xl0 p0 vssd vssd vddd vddd pl0 sky130_fd_sc_hd__inv_1
xl1 p1 vssd vssd vddd vddd pl1 sky130_fd_sc_hd__inv_1
xl2 p2 vssd vssd vddd vddd pl2 sky130_fd_sc_hd__inv_1
xl3 p3 vssd vssd vddd vddd pl3 sky130_fd_sc_hd__inv_1
xl4 p4 vssd vssd vddd vddd pl4 sky130_fd_sc_hd__inv_1
xl5 p5 vssd vssd vddd vddd pl5 sky130_fd_sc_hd__inv_1
xl6 p6 vssd vssd vddd vddd pl6 sky130_fd_sc_hd__inv_1

* figures
.meas tran cal_done_time when v(cal_done)='vdd/2' rise=1
.meas tran cal_done_delay trig v(ref_ok) val='vdd/2' rise=1 targ v(cal_done) val='vdd/2' rise=1
.meas tran class0_level find v(class0) at='tstep-5n'
.meas tran class1_level find v(class1) at='tstep-5n'
.meas tran flag_level find v(class_flag) at='tstep-5n'
.meas tran step0_level find v(step0) at='tstep-5n'
.meas tran step1_level find v(step1) at='tstep-5n'
.meas tran step2_level find v(step2) at='tstep-5n'
.meas tran dirp_level find v(dirp) at='tstep-5n'
.meas tran dirn_level find v(dirn) at='tstep-5n'
.meas tran pulse3_before max v(p3) from='tstep-20n' to='tstep-3n'
.meas tran pulse3_level find v(p3) at='tstep+5n'
.meas tran pulse2_max max v(p2) from='tstep+1n' to='tstep+20n'
.meas tran pulse4_max max v(p4) from='tstep+1n' to='tstep+20n'

.save clk ref_ok cal_done class0 class1 class_flag step0 step1 step2 dirp dirn p2 p3 p4
.tran 50p {tstop}

.control
set num_threads=1
.endc
.end
