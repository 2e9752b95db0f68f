* ts_core: current cells, latch drivers, decoder and the update clock

.subckt ts_core vdda vssa vddd vssd clk d0 d1 d2 d3 d4 d5 d6 d7
+ pulse0 pulse1 pulse2 pulse3 pulse4 pulse5 pulse6 step0 step1 step2 dirp dirn vbp vcp outp outn
+ tnext0 tnext1 tnext2 tnext3 tnext4 tnext5 tnext6 tnown0 tnown1 tnown2 tnown3 tnown4 tnown5 tnown6

* update clock
* One clkbuf_8 drives all nineteen drivers, so every switch sees the same clock edge.
Xckin clk vssd vssd vddd vddd ckb sky130_fd_sc_hd__clkbuf_2
Xckdrv ckb vssd vssd vddd vddd ckd sky130_fd_sc_hd__clkbuf_8
Cwck ckd vssd 15f

* thermometer decoder
Xdec vddd vssd d5 d6 d7 tnext0 tnext1 tnext2 tnext3 tnext4 tnext5 tnext6 ts_decoder

* binary drivers and cells
* A set bit steers its current to outp, so the cell's outp switch takes the driver's qb.
* Every data driver's q carries one inv_1, which on a unary driver sends the state to the
* logic. The logic's own input loads differ from bit to bit and would skew the carries.
Xdrvb0 vddd vssd ckd d0 bq0 bqb0 ts_latch_driver
Xbload0 bq0 vssd vssd vddd vddd bload0 sky130_fd_sc_hd__inv_1
Xdrvb1 vddd vssd ckd d1 bq1 bqb1 ts_latch_driver
Xbload1 bq1 vssd vssd vddd vddd bload1 sky130_fd_sc_hd__inv_1
Xdrvb2 vddd vssd ckd d2 bq2 bqb2 ts_latch_driver
Xbload2 bq2 vssd vssd vddd vddd bload2 sky130_fd_sc_hd__inv_1
Xdrvb3 vddd vssd ckd d3 bq3 bqb3 ts_latch_driver
Xbload3 bq3 vssd vssd vddd vddd bload3 sky130_fd_sc_hd__inv_1
Xdrvb4 vddd vssd ckd d4 bq4 bqb4 ts_latch_driver
Xbload4 bq4 vssd vssd vddd vddd bload4 sky130_fd_sc_hd__inv_1
Xbin0 vdda vbp vcp bqb0 bq0 outp outn ts_cell_binary units=1
Xbin1 vdda vbp vcp bqb1 bq1 outp outn ts_cell_binary units=2
Xbin2 vdda vbp vcp bqb2 bq2 outp outn ts_cell_binary units=4
Xbin3 vdda vbp vcp bqb3 bq3 outp outn ts_cell_binary units=8
Xbin4 vdda vbp vcp bqb4 bq4 outp outn ts_cell_binary units=16

* unary drivers
* The unary drivers' q outputs are the present thermometer state, inverted for the calibration logic.
Xdrvu0 vddd vssd ckd tnext0 tnow0 uqb0 ts_latch_driver
Xuload0 tnow0 vssd vssd vddd vddd tnown0 sky130_fd_sc_hd__inv_1
Xdrvu1 vddd vssd ckd tnext1 tnow1 uqb1 ts_latch_driver
Xuload1 tnow1 vssd vssd vddd vddd tnown1 sky130_fd_sc_hd__inv_1
Xdrvu2 vddd vssd ckd tnext2 tnow2 uqb2 ts_latch_driver
Xuload2 tnow2 vssd vssd vddd vddd tnown2 sky130_fd_sc_hd__inv_1
Xdrvu3 vddd vssd ckd tnext3 tnow3 uqb3 ts_latch_driver
Xuload3 tnow3 vssd vssd vddd vddd tnown3 sky130_fd_sc_hd__inv_1
Xdrvu4 vddd vssd ckd tnext4 tnow4 uqb4 ts_latch_driver
Xuload4 tnow4 vssd vssd vddd vddd tnown4 sky130_fd_sc_hd__inv_1
Xdrvu5 vddd vssd ckd tnext5 tnow5 uqb5 ts_latch_driver
Xuload5 tnow5 vssd vssd vddd vddd tnown5 sky130_fd_sc_hd__inv_1
Xdrvu6 vddd vssd ckd tnext6 tnow6 uqb6 ts_latch_driver
Xuload6 tnow6 vssd vssd vddd vddd tnown6 sky130_fd_sc_hd__inv_1

* calibration pulse drivers
Xdrvc0 vddd vssd ckd pulse0 cal0 calb0 ts_latch_driver
Xdrvc1 vddd vssd ckd pulse1 cal1 calb1 ts_latch_driver
Xdrvc2 vddd vssd ckd pulse2 cal2 calb2 ts_latch_driver
Xdrvc3 vddd vssd ckd pulse3 cal3 calb3 ts_latch_driver
Xdrvc4 vddd vssd ckd pulse4 cal4 calb4 ts_latch_driver
Xdrvc5 vddd vssd ckd pulse5 cal5 calb5 ts_latch_driver
Xdrvc6 vddd vssd ckd pulse6 cal6 calb6 ts_latch_driver

* unary array
Xarray vdda vssa vbp vcp uqb0 tnow0 uqb1 tnow1 uqb2 tnow2 uqb3 tnow3 uqb4 tnow4 uqb5 tnow5 uqb6 tnow6
+ cal0 calb0 cal1 calb1 cal2 calb2 cal3 calb3 cal4 calb4 cal5 calb5 cal6 calb6
+ step0 step1 step2 dirp dirn outp outn ts_unary_array

* binary cells' share of the output rails
Cwbp outp vssa 6f
Cwbn outn vssa 6f
.ends ts_core
