# ts_cell_unary: the slow class's calibration adds to the carry error

The first linearity runs in the 2 mA range (schematic, one run at each locked corner, nominal
devices) show the same pattern at every major carry: the code that turns a unary cell on reads
high in its update mean, and the next code reads correspondingly low.

| corner | class | DNL at code 32 | DNL at code 128 | worst DNL |
| --- | --- | --- | --- | --- |
| tt | typical, no pulse | +0.16 | +0.14 | 0.23 |
| ss_cold | slow, pulse into outp | +0.30 | +0.27 | 0.33 |
| ss_hot | slow, pulse into outp | +0.29 | +0.26 | 0.39 |
| ff_cold | fast, pulse into outn | -0.02 | -0.04 | 0.08 |

With a calibration step near 0.2 LSB, this puts the uncalibrated carry error near +0.17 LSB at
ff_cold, +0.16 LSB at tt and +0.08 LSB at the slow corners. The error has the same sign at every
corner, so the carry code gains charge rather than losing it on a slow turn-on, and the pulse
into outp in the slow class makes it worse. Every figure is still inside the 0.5 LSB row.

Fix: the ramp was run with the pulse held off at each corner. The excess came from the drivers'
clocked output stage (doc/notes/ts_latch_driver-clocked-output.md), and once that was static, from
the state tap on the latch node (doc/notes/ts_core-state-tap-skew.md). With both removed, the raw
carry error is within 0.1 LSB at every corner in both ranges, and it falls along the ramp, from
the carry at code 32 to the one at 224. The step is now selectable in size and sign, and the table
in ts_cal_logic is set from the measured raw error (README, calibration table).
