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

Fix: not made yet. The next step runs the ramp with the pulse held off at each corner to measure
the raw carry error directly, finds where the extra charge comes from (the unary drivers carry the
logic's t_now inputs and the array's wire load on top of the switch gates), and then sets the
direction and size of the step for each class from those figures.
