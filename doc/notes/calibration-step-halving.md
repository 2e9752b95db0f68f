# Calibration: one step per class and range does not halve the carry error

The acceptance for the calibration is that the calibrated worst carry error (the larger DNL
magnitude of codes 32k and 32k + 1 over the seven carries) is at most half the raw one at ss_cold,
ss_hot and ff_cold and no larger at tt, in both ranges. `make calibration-effect` (ramps at
reltol 1e-4, extracted array, schematic elsewhere) gave this on the first setting of the step table:

| corner | raw, 2 mA | calibrated, 2 mA | raw, 1 mA | calibrated, 1 mA |
| --- | --- | --- | --- | --- |
| tt | 0.101 | 0.059 | 0.073 | 0.063 |
| ss_cold | 0.127 | 0.090 | 0.082 | 0.082 |
| ss_hot | 0.126 | 0.071 | 0.059 | 0.059 |
| ff_cold | 0.077 | 0.072 | 0.110 | 0.069 |

tt is met in both ranges, the other six cases are not. With the class forced one or two off the
worst DNL stays at or below 0.14 LSB.

## Cause

The raw error at a carry has three parts. A part that removes charge from the turn-on update only,
which is what a calibration pulse can take back. A part in which codes 32k and 32k + 1 read high
together (their DNL adds up to +0.06 to +0.08 LSB at every corner); the pulse moves charge between
the two codes and cannot touch it. And a part that falls along the ramp by about 0.007 LSB a carry,
from the carry at 32 to the one at 224, so one step size fits the middle carries and misses both
ends. The slow class also has to serve ss_cold and ss_hot, whose raw errors differ by up to 0.03
LSB in the 1 mA range with opposite best steps, so its 1 mA step is zero.

Two further things were found on the way. At the default reltol the carries move by up to 0.03 LSB
between runs of slightly different netlists, more than a step unit, so the table is made at 1e-4.
And a step that goes into one output moves the differential output by half an LSB for each unit of
current, which halves the step that the first sizing assumed.

## Status

This is the first of the recorded attempts and the miss stays on signoff/pending. The next
attempts go at the causes: the pair that reads high together (the carry transient's tail into the
following update) and the slope along the ramp, which a per-cell step size would follow.

## With the package

Run AD is `python3 python/calibration_effect.py --part corners --variant calibrated` and
`--variant held_off` at reltol 1e-4 on commit 8dbb886, with the package and ts_decap, four ramps
at once in each. Only the calibrated tt ramps finished within the linearity bench's 30 minutes
(worst carry 0.065 LSB at 1 mA and 0.050 LSB at 2 mA), so the table of this note has not been made
again. The calibrated 1 mA ramp shows the slope along the ramp more clearly than before: the DNL
at the seven carries runs from -0.040 LSB at code 32 to +0.065 LSB at code 224, about 0.018 LSB a
carry. A step that is the same for every cell can at best centre that line, which leaves about
0.053 LSB at both ends.
