# ts_cell_unary and ts_bias: cascode bias point

The unit sources are pfet_01v8 at L = 2 um, whose VSG is 1.19 to 1.36 V over the locked corners. The first cascode bias (an lvt diode of W/L = 1/4 from vdda) set vcp near 0.16 V, so the sources ran at 0.9 V of VSD while the cascodes were left with 0.16 V and fell into triode.

Fix: the diode is W/L = 1.2/1. In the DC run of ts_bias with one unary cell at code 255 the margins (VDS minus Vdsat) are at least 0.147 V for the sources and 0.185 V for the cascodes at every locked corner in both ranges.
