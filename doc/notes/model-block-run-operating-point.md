# Model block runs: the operating point of the latches and the gate line

The transient block runs start from an operating point. In the first calibration block run at tt
the operating point left the data driver's slave latch between its states, with both outputs near
1.4 V, so both switches of unary cell 0 were off. At the first clock edge the cell turned on and
kicked the gate lines, and the output took about 20 ns to settle, so the pulse's charge came out
40 times too large for the typical class. In the 1 mA range the transient of ts_core settled on a
gate line near the 2 mA level, and the first updates read 36 LSB away from the static run.

Fix: every driver output is given its first state with .ic, which holds it during the operating
point only, and vbp and vcp get a .nodeset from the static run at the same corner. The calibration
run holds code 0 for six updates before the first turn-on. Both runs now check that they start
settled: two updates of the same code may differ by 0.01 LSB at most, or the block run fails.
