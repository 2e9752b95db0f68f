# Model: the second harmonic comes from the unary cells' switching charge

The model bench's tone sets its SFDR by the second harmonic at the slow corners in the 2 mA range.
Run R is `signoff sim signoff/tinfoil_steer.toml model --corner tt,ss_cold,ss_hot,ff_cold
--samples 0 -j 1` at commit 3eb4b86 (model, block runs on the schematic with the extracted array):

| corner | hd2, 1 mA | hd2, 2 mA | SFDR, 2 mA |
| --- | --- | --- | --- |
| tt | -74.8 dBc | -68.4 dBc | 67.5 dB |
| ss_cold | -68.1 dBc | -64.0 dBc | 64.0 dB |
| ss_hot | -73.2 dBc | -66.7 dBc | 66.7 dB |
| ff_cold | -86.6 dBc | -77.0 dBc | 67.5 dB |

Run M read 62.9 dB at ss_cold, 2 mA, with the block runs' old two-update hold.

## Cause

python/model_ablation.py runs the same tone again from one corner's parameter file with a group of
parameters zeroed, or with each unary turn-off replaced by the mirror of its turn-on (outp and
outn swapped), which keeps the timing part of a move and drops the rest. The table is
`python3 python/model_ablation.py PARAMS --range-ma 2 --out DIR`, with PARAMS the blocks/model.params
of run R at each corner:

| variant | hd2, ss_cold, 2 mA | hd2, tt, 2 mA |
| --- | --- | --- |
| as run | -64.0 dBc | -68.4 dBc |
| calibration pulse charge zero | -66.1 dBc | -72.2 dBc |
| unary turn-off mirrored from its turn-on | -78.2 dBc | -75.9 dBc |
| unary switching charge zero | -76.7 dBc | -77.4 dBc |
| binary switching charge zero | -64.1 dBc | -68.5 dBc |
| output conductance zero | -64.0 dBc | -68.4 dBc |
| equal unit currents | -64.0 dBc | -68.4 dBc |

A cell that switches late by a fixed time gives equal and opposite differential charge at turn-on
and turn-off, which only delays the tone. The sum of the two does not cancel. A tone crosses every
unary threshold once upwards and once downwards in a cycle, so that sum comes back twice a cycle
and, with the thresholds spread over the sine, folds mostly into the second harmonic. At ss_cold in
the 2 mA range a unary turn-off removes 0.85 to 1.13 LSB updates of differential charge and a
turn-on adds only 0.63 to 0.86, so each on and off pair loses 0.15 to 0.48 LSB updates (0.07 to
0.31 at tt). The binary cells' pairs are within 0.013 LSB updates of zero. The calibration pulse
runs at a turn-on only, so its charge adds to the same sum: -0.12 LSB updates in the slow class
in the 2 mA range, which is 2 dB of the second harmonic at ss_cold. Output conductance and the
spread of the static currents change nothing.

## Where it is not

Run S is the model bench at ss_cold, 2 mA, twice (`signoff sim signoff/tinfoil_steer.toml model
--corner ss_cold --at range_ma=2`). With `--schematic`, on the tree of e1d79f6, the array is its
schematic, and the sums (-0.15 to -0.46 LSB updates) and hd2 (-64.4 dBc) are those of the drawn
array, so the layout does not make it. In a copy of 3eb4b86 with tests/calibration/held_off.patch,
which holds the step at zero in every class, the sums are again the same and hd2 reads -66.1 dBc,
the pulse's share gone. So neither the array's wiring
nor the step setting of the calibration devices makes the asymmetry. The binary cells share the
drivers and the inv_1 load on q and stay symmetric, which points at ts_cell_unary or at the way a
unary move is measured: its turn-on only inside the carry from 32k + 31, less the binary turn-offs
measured alone. The transistor tone at tt, 2 mA (README, tone), reads hd2 3.1 dB below the model,
so part of the model's figure may come from that measurement.

## Status

Not removed. No single cell parameter was found to change, so there is no local fix yet. The aim
of hd2 below -70 dBc is missed at tt, ss_cold and ss_hot in the 2 mA range and at ss_cold in the
1 mA range. Next steps are a turn-on measured alone beside the carry, and a transistor tone at
ss_cold against the model.

## The transistor tone at every corner

Run Z (`make tone` at every locked corner and both ranges, package and ts_decap, circuit of afd5d8b)
reads the transistors' hd2 at -71.2 dBc at ss_cold, 2 mA, against -64.2 dBc in the model on the
same codes, and -72.5 against -67.0 dBc at ss_hot, 2 mA. On transistors every corner is under
-70 dBc. The model reads 5 to 7 dB more hd2 than the transistors at the slow corners, so the
charges that the block runs give the model make more second harmonic than the circuit shows on a
tone. Which of them does it is not traced yet, and the model's aim stays missed.
