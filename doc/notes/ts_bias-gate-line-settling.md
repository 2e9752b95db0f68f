# ts_bias: the gate line settled too slowly for calibration

In the first whole-circuit function run at tt the full scale shrank by about 2 % over the 160 ns of held codes, and the worst error against the end-point line was 0.9 LSB (1 mA) and 1.6 LSB (2 mA). The gate line vbp carries the gates of all 255 unit sources, about 37 pF. With the bench's 50 uA as the only current in the reference diode, the line first slews down from near vdda after the supply ramp (about 0.5 us) and then settles with a time constant near 90 ns (37 pF against a diode gm of 0.4 mS).

Fix: the pin current goes into a small pin diode, is copied eight times (Mgain) and returned by an nfet mirror (Mgn1, Mgn2) into the reference halves, which now carry 400 uA as 51 unit devices each. The line is at its final value within 100 ns of the supply in the next function run (tt, 2 mA range), and the function error came down to 0.026 LSB. The cascode bias got the same treatment (16 units into the vcp diode). The price is about 0.9 mW at 1.8 V and a range ratio of 1.988 instead of 2.000, because Mgn2's drain follows vbp, which differs by 74 mV between the ranges.
