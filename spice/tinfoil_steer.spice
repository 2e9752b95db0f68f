* tinfoil_steer: 8-bit 200 MS/s current-steering DAC with process calibration

.subckt tinfoil_steer vdda vssa vddd vssd clk d0 d1 d2 d3 d4 d5 d6 d7 range2 rst_n iref
+ outp outn cal_done class0 class1 class_flag

* range bias
* The bench's 50 uA is multiplied by eight before it reaches the gate line vbp,
* so that the 50 pF of source gates settle within the calibration time.
Xbias vdda vssa iref range2 vbp vcp ts_bias

* process detector
Xref vdda vssa irefa irefb vref ref_ok ts_pnp_ref
Xsense vdda vssa vref isensea isenseb ts_pmos_sensor
Xcompa vdda vssa isensea irefa c0 ts_rgc_comparator
Xcompb vdda vssa isenseb irefb c1 ts_rgc_comparator

* calibration logic
Xcklog clk vssd vssd vddd vddd cklog sky130_fd_sc_hd__clkbuf_2
Xlogic vddd vssd cklog rst_n ref_ok c0 c1 range2
+ tnext0 tnext1 tnext2 tnext3 tnext4 tnext5 tnext6 tnown0 tnown1 tnown2 tnown3 tnown4 tnown5 tnown6
+ pulse0 pulse1 pulse2 pulse3 pulse4 pulse5 pulse6 class0 class1 cal_done class_flag
+ step0 step1 step2 dirp dirn ts_cal_logic

* converter core
Xcore vdda vssa vddd vssd clk d0 d1 d2 d3 d4 d5 d6 d7
+ pulse0 pulse1 pulse2 pulse3 pulse4 pulse5 pulse6 step0 step1 step2 dirp dirn vbp vcp outp outn
+ tnext0 tnext1 tnext2 tnext3 tnext4 tnext5 tnext6 tnown0 tnown1 tnown2 tnown3 tnown4 tnown5 tnown6
+ ts_core

* supply decoupling, one leaf for each domain
Xdecapd vddd vssd ts_decap
Xdecapa vdda vssa ts_decap
.ends tinfoil_steer
