# ts_bias: the range switch could not turn on

The first range switch was a pfet_01v8 in series with the second half of the reference, gated by range2. In the 1 mA range its source sits at the gate line vbp, about 0.6 V, so with its gate at 0 V it sees less than its threshold (near 0.9 V with the well on vdda). The second half then carried only part of its current, and the unit current of the 1 mA range came out several percent high.

Fix: the switch is an nfet_01v8 driven from range2 through a small inverter. With its gate at vdda and its source near 0.6 V it is fully on, and the ratio of the ranges came to 2.003 to 2.008 at the four locked corners (DC runs of ts_bias with one unary cell, schematic).
