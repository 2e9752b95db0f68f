# tinfoil-steer datasheet

tinfoil-steer is an 8-bit, 200 MS/s current-steering DAC for the transmit path of an optical link
on SKY130. It steers 255 equal units of current between two outputs, each terminated by the user
in 50 ohm to ground with 2 pF of pad load, with a full scale of 1 mA or 2 mA. A process detector
reads the die as slow, typical or fast once after reset, and the class and the range select a
small calibration step that each unary cell adds in the one update in which it turns on. The
technique follows "A 10-bit 400-MS/s Current-Steering DAC with Process Calibration" (section II).

Every figure below names its run and its source. Transistor figures come from ngspice 45 with the
sky130A models, the unary array and the decoupling from their extracted layouts (capacitance only)
and every other block from its schematic, with the package below in every bench. Model figures
come from model/ts_dac_model.sv in Icarus, with every parameter taken from block runs at the same
corner. Run U is `.ci/run` on a clean clone of commit fdc5568 on 2026-12-24. Run X is
`signoff sim signoff/tinfoil_steer.toml linearity --corner tt --at range_ma=1 --samples 4` at
commit 8a1bc15 with the waveform digits of doc/notes/wave-time-digits.md, which gives the one
mismatch sample that run U could not read. Run M is `.ci/run` at commit 0786040 on 2026-12-23,
before the package, on ideal supplies with 200 pF at the pins. Run AC is `python3
python/calibration_effect.py --part corners --variant held_off --jobs 8 --options ""` at commit
8dbb886, the linearity ramp with the core's calibration inputs tied low, so that the step is zero,
with the package and ts_decap. Runs Y and AB are the mismatch samples with the calibration on and
held off (README, calibration effect). Run AG is the detector bench at commit 200f509 at tt with
the kit's low and high resistor and capacitor corners, and at tt with typical ones
(doc/notes/detector-resistor-corner.md).

## Block diagram

```
        d[7:5] -> decoder -> t_next[6:0] -> 7 latch drivers -> unary array (7 x 32 units) --+
        d[4:0] ---------------------------> 5 latch drivers -> binary cells (1 .. 16 units) -+-> outp, outn
                                  |        7 latch drivers (calibration pulses) --^
                                  v                                  step, dirp, dirn
  pnp/resistor reference -> PMOS sensor -> 2 comparators -> calibration logic -> pulse_next[6:0]
  iref (50 uA) -> bias (x8, cascoded replica, range2) -> vbp, vcp to every cell
```

## Ports

| port | direction | function |
| --- | --- | --- |
| vdda, vssa | supply | current cells, bias and detector, 1.7 to 1.9 V |
| vddd, vssd | supply | decoder, drivers, logic and clock buffers, at the level of vdda |
| clk | input | update clock, up to 200 MHz |
| d[7:0] | input | offset-binary code, taken at the rising edge of clk (change it on the falling edge) |
| range2 | input | 0 for the 1 mA range, 1 for the 2 mA range, static in use |
| rst_n | input | low restarts calibration, and must stay low until vdda and vddd are above 1.7 V |
| iref | input | 50 uA drawn out of the pin by the user's current source |
| outp, outn | output | current outputs, each into 50 ohm to ground |
| cal_done | output | high once the class is held and the calibration pulses run |
| class[1:0] | output | 00 slow, 01 typical, 11 fast |
| class_flag | output | the detector gave the invalid pattern 10, which is taken as typical |

A set bit steers its current into outp, so code 255 puts the whole full scale into outp and code 0
into outn. The differential output then spans plus and minus 100 mV in the 2 mA range.

## Operating conditions

| parameter | value |
| --- | --- |
| supplies vdda, vddd | 1.7 to 1.9 V |
| temperature | -40 to 85 C |
| reference current | 50 uA |
| load | 50 ohm to ground with 2 pF on each output |
| update rate | 200 MS/s |

## Package and decoupling

The dynamic figures are stated for this package, which benches/harness.spice models in every
bench: 1 nH and 0.1 ohm in each of vdda, vssa, vddd and vssd, the two grounds returning separately
to the board's ground, a board supply of 0.5 ohm source resistance with 200 pF of board decoupling
(its own 0.5 nH and 0.1 ohm) on each supply outside the pins, and the loads, clock, data, range,
reset and reference sources on the board's ground. The rows of the table below that name run U
were taken in it. With the package and the decoupling, the full-scale step settles in 1.47 to
1.88 ns and the feedthrough reads 0.13 to 0.18 LSB over the locked corners (run U). On ideal
supplies (run M) the same figures were 1.43 to 1.84 ns and 0.048 to 0.066 LSB. Without the IP's
decoupling the package alone gave settle times of 3.4 to 3.9 ns and feedthrough of 3.6 to 8.2 LSB
(doc/ts_decap.md).

The IP carries its own decoupling, one ts_decap between vddd and vssd and one between vdda and
vssa: 122 pF of MOS capacitance straight across the rails and 913 pF behind 2.55 ohm, which damps
the resonance with the pins to a Q of 0.50 to 0.68 over the corners, with the board source at 0 or
0.5 ohm (doc/ts_decap.md). The leakage of its 0.131 mm2 of thin gate oxide is not modelled by the
kit and is not given here. Each leaf is 419.8 by 396.9 um, so the decoupling sets the area of the
IP.

## Electrical characteristics

Conditions are 2 mA range, nominal devices and every locked corner unless the row says otherwise.
The corners are tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C), ss_hot (1.7 V, 85 C) and ff_cold (1.9 V,
-40 C). "typ" is the tt value and "worst" the worst corner, named in the last column.

| parameter | condition | typ | worst | limit | source | run, worst corner |
| --- | --- | --- | --- | --- | --- | --- |
| resolution | | 8 bit | | | | |
| update rate | | 200 MS/s | | | | |
| differential full scale | 2 mA range | 195.8 mV | 189.6 mV | | schematic, extracted array | U, ss_cold |
| differential full scale | 1 mA range | 98.4 mV | 95.4 mV | | schematic, extracted array | U, ss_cold |
| gain error | 2 mA range, against 200 mV | -2.1 % | -5.2 % | | schematic, extracted array | U, ss_cold |
| range ratio | 2 mA over 1 mA full scale | 1.990 | 1.987 | 1.96 to 2.04 | schematic, extracted array | U, ss_cold |
| DNL | both ranges | 0.057 LSB | 0.121 LSB | 0.5 LSB | schematic, extracted array | U, ff_cold, 1 mA |
| INL | both ranges, end-point line | 0.084 LSB | 0.098 LSB | | schematic, extracted array | U, ss_cold, 2 mA |
| DNL with mismatch | 10 fixed seeds at tt, both ranges | | 0.307 LSB | 0.5 LSB | schematic, extracted array | U and X, 1 mA, sample 10 |
| INL with mismatch | 10 fixed seeds at tt, both ranges | | 0.322 LSB | 1.0 LSB | schematic, extracted array | U and X, 1 mA, sample 5 |
| settling of a full-scale step | to 0.5 LSB after the clock edge | 1.63 ns | 1.88 ns | 4.0 ns | schematic, extracted array | U, ss_hot |
| clock feedthrough | largest disturbance in an update with no code change | 0.160 LSB | 0.180 LSB | 0.25 LSB | schematic, extracted array | U, ff_cold |
| settled conversion error | held codes with major carries, both ranges | 0.053 LSB | 0.062 LSB | 0.25 LSB at tt, 0.5 LSB | schematic, extracted array | U, ss_cold |
| SFDR | 10.01 MHz tone, 200 MS/s, DC to 100 MHz, both ranges | 67.5 dB | 64.0 dB | 48 dB | model | U, ss_cold |
| second harmonic | 10.01 MHz tone, 200 MS/s, both ranges | -68.4 dBc | -64.0 dBc | | model | U, ss_cold, 2 mA |
| second harmonic, transistors | 9.96 MHz tone of 1024 updates, 200 MS/s, both ranges | -74.0 dBc | -71.2 dBc | | schematic, extracted array and decoupling | Z (README, Tone on transistors), ss_cold, 2 mA |
| settled DNL | nominal ramp, last fifth of each update before the next clock edge, both ranges | 0.043 LSB | 0.083 LSB | | schematic, extracted array | U, ss_cold, 2 mA |
| model against transistors | largest code-by-code DNL difference on the same ramp | 0.065 LSB | 0.139 LSB | 0.15 LSB | model and schematic | U, ff_cold, 1 mA |
| power | 10 MHz tone, 2 mA range, both supplies | 5.92 mW | | 10 mW | schematic, extracted array | U, tt only |
| headroom at code 255 | smallest VDS - Vdsat of a source or cascode | 222 mV | 172 mV | | schematic, extracted array | U, ss_cold |
| process class | detector class against the corner's process | right | right at every locked corner; with low resistors a typical die sits inside the slow trip's hysteresis at 1.7 V, -40 C and can read slow | | schematic | U; AG for low resistors |
| detector margin | sensed ratio from the trip it must not cross | 12.7 % | 12.7 % | 8 % | schematic | U, tt |
| detector margin, typical die | -40 and 85 C, 1.7 and 1.9 V | | 10.2 % | 8 % | schematic | U, tt at 85 C and 1.9 V |
| comparator hysteresis | rising over falling trip, both comparators | 1.6 % | 1.56 to 1.87 % | 0.5 to 3 % | schematic | U |
| comparator booster gain | loop gain at DC at the trip, both comparators | 38.4 dB | 34.8 dB | 20 dB | schematic | U, ss_cold |
| comparator input impedance | at the trip, 1 kHz | 256 ohm | 510 ohm | | schematic | U, ss_hot |
| reference start-up | to 90 % of its current after the supply | 98.5 ns | 109.1 ns | 300 ns | schematic | U, ss_hot |
| loop phase margin | worst loop of the IP | 70.8 deg | 62.6 deg | 45 deg | schematic | U, ff_cold |
| calibration time | rst_n release at 40 ns to cal_done, linearity runs | 360 ns | 385 ns | | schematic, logic through d_cosim | U, ss_hot |
| calibration logic timing | stock OpenROAD flow on sky130hd, slow and fast Liberty | | setup +0.232 ns, hold +0.140 ns | 0 ns | flow | U |
| unary array area | drawn, 7 x 32 units | 11,444 um2 | | | layout | U |
| decoupling area | drawn, two ts_decap leaves | 0.333 mm2 | | | layout | doc/ts_decap.md |

The mismatch figures are the worst of the 10 samples in each range: 19 of the 20 ramps come from
run U and sample 4 of the 1 mA range from run X (0.298 LSB DNL, 0.268 LSB INL). Gain error,
headroom, the settled DNL and the calibration time are given for the integrator and judged by no
row. The model's figures come from block runs that keep their own supplies of 0.5 ohm and 200 pF
without the pins, and read the same as run R, the model bench at commit 3eb4b86 before the package
(doc/notes/model-agreement-package.md).

The typical SFDR of 67.5 dB is the quantisation floor of the 205/4096 tone, not a distortion
figure. Ideal 8-bit codes of the same tone give 67.40 dB, with the largest spur at bin 865, so a
run at 67.5 dB shows no distortion above the floor. The worst figure, 64.0 dB at ss_cold in the
2 mA range, is set by the second harmonic. Run U reads a second harmonic of -74.8 and -68.4 dBc
at tt (1 and 2 mA), -68.1 and -64.0 dBc at ss_cold, -73.2 and -66.7 dBc at ss_hot and -86.6 and
-77.0 dBc at ff_cold. It comes from the unary cells' switching charge, whose turn-off removes
more charge than the turn-on adds (doc/notes/model-second-harmonic.md). Run M, before the block
runs held each code three updates, read 62.9 dB at ss_cold, 2 mA.

The settled DNL is taken from the last fifth of each update, closed by the clock edge that
launches the next code. In run U it reads 0.045 and 0.043 LSB at tt (1 and 2 mA), 0.033 and
0.083 LSB at ss_cold, 0.026 and 0.057 LSB at ss_hot and 0.075 and 0.046 LSB at ff_cold.

## Curves

The curves are made by doc/plots.py from the output of run U (transistor ramps, step and model
tone, with the package and ts_decap). The DNL at each corner takes its held-off ramps from run AC.
Every plot carries its run in its corner.

DNL and INL against code at tt and at the worst corner, with the model's DNL on the same ramp:

![DNL and INL, 2 mA](plots/dnl_inl_2ma.png)

![DNL and INL, 1 mA](plots/dnl_inl_1ma.png)

DNL at each corner with the calibration on (run U) and held off (run AC), 2 mA range. Run AC holds
the step at zero in every class and range, so its ramps show the raw carry error:

![DNL at each corner](plots/dnl_corners.png)

The worst DNL of each ramp, with the calibration held off (run AC) and on (run U), both with the
package and ts_decap and at the default tolerance of the rows:

| corner | 1 mA held off | 1 mA on | 2 mA held off | 2 mA on |
| --- | --- | --- | --- | --- |
| tt | 0.081 LSB | 0.085 LSB | 0.099 LSB | 0.057 LSB |
| ss_cold | 0.119 LSB | 0.091 LSB | 0.112 LSB | 0.097 LSB |
| ss_hot | 0.070 LSB | 0.081 LSB | 0.121 LSB | 0.065 LSB |
| ff_cold | 0.126 LSB | 0.121 LSB | 0.105 LSB | 0.076 LSB |

In the 2 mA range the step takes 0.015 to 0.056 LSB off the worst DNL at every corner, and nearly
halves it at ss_hot. In the 1 mA range the steps are zero (slow) or one and two units, and the
worst DNL moves by 0.028 LSB at most, down at ss_cold and ff_cold and up by 0.004 and 0.011 LSB
at tt and ss_hot. At this tolerance the carries move by up to 0.03 LSB between runs of slightly
different netlists, so the project's calibration table is made at reltol 1e-4 (README,
calibration effect).

On a die with mismatch (ten samples at tt, README), the step moves each carry by the same amount
as on nominal devices, -0.040 LSB at the turn-on code in the 2 mA range and +0.016 LSB in the
1 mA range, but the unary cells' current mismatch spreads the carries by an sd of 0.09 to 0.12
LSB. The mean worst DNL of the ten samples is 0.164 LSB held off and 0.169 LSB calibrated in the
2 mA range, and 0.246 against 0.236 LSB in the 1 mA range (runs Y and AB). The calibration takes
out the carry error that every die of a class shares; it does not correct a die's mismatch.

The full-scale step at tt and at the slowest corner, with the 0.5 LSB band:

![full-scale step](plots/step.png)

The settling time is read within the update after each edge, as the settle row reads it. The
short spikes 2.5 ns before each step are the next code's data, which move at the falling clock
edge: with all eight inputs moving at once, the output moves by 0.72 to 1.60 LSB at its peak and
stays beyond 0.5 LSB for 105 to 171 ps, at 497.6 and 517.6 ns in run U's step waves at the four
corners, and the mean of its update moves by at most 0.004 LSB. No row judges it; the ramps'
DNL, taken from each update's mean, includes it. On ideal supplies (run M) it stayed within the
0.5 LSB band.

The model's spectrum of the 10.01 MHz tone at tt in both ranges:

![spectrum](plots/spectrum.png)

## Start-up and calibration

After rst_n and the detector's ref_ok are both high, the logic counts 64 updates, restarts the count
at most twice if the detector output moves late in it, and then holds the class and raises cal_done.
Until then class reads typical and no calibration current flows. Switching in the calibration step
at cal_done kicks the gate line vbp. The output moves most at the ends of the code range and settles
with a time constant of about 10 ns, so codes should start about 60 ns after cal_done.

| class | 1 mA range | 2 mA range |
| --- | --- | --- |
| slow | 0 | 5 units into outn |
| typical | 1 unit into outp | 3 units into outn |
| fast | 2 units into outp | 1 unit into outn |

A step unit is about 0.03 of one unit source's current, and flows for the update in which the
highest turning-on unary cell turns on.

## Integration

xschem/tinfoil_steer.sym places the IP in a schematic as one instance of the subcircuit
tinfoil_steer. The deck must include spice/tinfoil_steer.spice and the netlists below it: the
leaf netlists that `make setup` writes into build/xschem, the extracted array
build/extracted/ts_unary_array.merged.spice (or build/lvs/ts_unary_array.spice for the array's
schematic), spice/ts_core.spice, the calibration logic build/logic/ts_cal_logic.spice and the
sky130_fd_sc_hd SPICE library of the PDK, as benches/function.sp does. Every leaf has a symbol
too.

The model is model/ts_dac_model.sv (the converter) and model/tinfoil_steer_model.sv (with the
calibration RTL). It reads a parameter file that python/ts_model.py writes from block runs at one
corner: each cell's current and output conductance, the charge that each cell adds beyond an
ideal step in the update it switches in and in the one before, the calibration charge of each
class, and the detector's class. It computes each update's mean output exactly for the 50 ohm and
2 pF loads. benches/model.py shows its use on a tone.

## Layout

The unary array is drawn in 77.0 by 148.6 um (11,444 um2): seven 32-unit cells with
common-centroid sources in eight rows, shared cascodes, edge dummies, the calibration devices, each
switch pair in its own n-well, and the outp and outn rails between two vssa shields. DRC is clean
in the KLayout deck and in Magic and LVS matches (run U). ts_decap is drawn too, 419.8 by 396.9 um
a leaf, one between vddd and vssd and one between vdda and vssa, with zero DRC errors in KLayout
and in Magic and an LVS match (run U, doc/ts_decap.md). The other blocks are schematics.

![unary array layout](ts_unary_array.png)

![ts_decap layout](ts_decap.png)
