# tinfoil-steer

tinfoil-steer is an 8-bit, 200 MS/s current-steering transmit DAC for SKY130, meant for the driver
path of an optical link. It steers 255 equal units of current between outp and outn, each
terminated in 50 ohm to ground with 2 pF of pad load, with a full scale of 1 mA or 2 mA. A process
detector classifies the die as slow, typical or fast once after reset, and the class and the range
set a small calibration step in each unary cell for the one update in which that cell turns on. The
technique follows "A 10-bit 400-MS/s Current-Steering DAC with Process Calibration" (section II,
the process detector and the current cells).

```
        d[7:5] -> ts_decoder (hd cells) -t_next-+-> 7 ts_latch_driver -> ts_unary_array (drawn) -+
        d[4:0] -------------------------------------> 5 ts_latch_driver -> 5 ts_cell_binary -------+-> outp, outn
                                                |    7 ts_latch_driver (calibration) ----^            50 ohm || 2 pF
                                                v                                     step, dirp, dirn
  ts_pnp_ref -> ts_pmos_sensor -> 2 ts_rgc_comparator -> ts_cal_logic --pulse_next[6:0]--+
  iref (50 uA) -> ts_bias (x8 gain, cascoded replica, range2) -> vbp, vcp to every cell
```

## Results

Every figure in this table comes from run U, `.ci/run` on a clean clone of commit fdc5568 on
2026-12-24 (8 cores), with the package of benches/harness.spice in every bench and ts_decap in both
domains, except the mismatch sample that run U could not read (tt, 1 mA, sample 4), which comes
from run X (below). The unary array and ts_decap are simulated from their extracted layouts
(capacitance only, parallel devices merged), and every other block from its schematic: the leaf
netlists from xschem and the synthesised logic as hd cells, in ngspice 45 with the sky130A models.
The model rows come from model/ts_dac_model.sv in Icarus, with its parameters from block runs of the
same netlists at the same corner. Corners: tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C), ss_hot (1.7 V,
85 C), ff_cold (1.9 V, -40 C). Mismatch is 10 fixed-seed samples at tt in each range.

| row | limit | worst | where | source | status |
| --- | --- | --- | --- | --- | --- |
| dnl, both ranges, nominal devices | at most 0.5 LSB | 0.121 LSB | ff_cold, 1 mA | schematic, extracted array | met |
| dnl_mismatch | at most 0.5 LSB | 0.307 LSB | tt, 1 mA, sample 10 | schematic, extracted array | met |
| inl_mismatch | at most 1.0 LSB | 0.322 LSB | tt, 1 mA, sample 5 | schematic, extracted array | met |
| settle, full-scale step, 2 mA | at most 4.0 ns | 1.882 ns | ss_hot | schematic, extracted array | met |
| range_ratio | 1.96 to 2.04 | 1.987 to 1.991 | ss_cold to ff_cold | schematic, extracted array | met |
| power, 10 MHz tone, 2 mA | at most 10 mW | 5.92 mW | tt | schematic, extracted array | met |
| function_typical, both ranges | at most 0.25 LSB | 0.053 LSB | tt, 2 mA | schematic, extracted array | met |
| function, every corner | at most 0.5 LSB | 0.062 LSB | ss_cold, 2 mA | schematic, extracted array | met |
| process_class | within 0.5 | 0 at every corner | both ranges | schematic | met |
| loop_margin | at least 45 deg | 62.6 deg | ff_cold | schematic | met |
| reference_startup | at most 300 ns | 109.1 ns | ss_hot | schematic | met |
| sfdr, both ranges | at least 48 dB | 64.0 dB | ss_cold, 2 mA | model | met |
| sfdr_stretch (stretch) | at least 55 dB | 64.0 dB | ss_cold, 2 mA | model | met |
| model_dnl_agreement, both ranges | at most 0.15 LSB | 0.139 LSB | ff_cold, 1 mA, code 32 | model against schematic | met |
| logic_bench | 0 failures | 0 | Icarus, RTL around the converter model | RTL and model | met |
| logic_reset | 0 unknowns | 0 | Icarus, RTL | RTL | met |
| logic_route | 0 violations | 0 | stock OpenROAD flow | layout of the logic | met |
| logic_setup_slack | at least 0 ns | +0.232 ns | flow's slow and fast corners | layout of the logic | met |
| logic_hold_slack | at least 0 ns | +0.140 ns | flow's slow and fast corners | layout of the logic | met |
| feedthrough (project row) | at most 0.25 LSB | 0.180 LSB | ff_cold | schematic, extracted array | met |
| comparator_booster_gain_a and _b (project rows) | at least 20 dB | 34.8 dB | ss_cold | schematic | met |
| detector_margin (project row) | at least 8 % | 12.7 % | tt | schematic | met |
| detector_margin_typical_range (project row) | at least 8 % | 10.2 % | tt, 85 C, 1.9 V | schematic | met |
| detector_class_typical_range (project row) | within 0.5 | 0 | tt, -40 and 85 C, 1.7 and 1.9 V | schematic | met |
| comparator_hysteresis_a and _b (project rows) | 0.5 to 3 % | 1.56 to 1.87 % | every corner | schematic | met |
| comparator hysteresis over the typical range (project rows) | 0.5 to 3 % | 1.51 to 1.76 % | tt, -40 and 85 C, 1.7 and 1.9 V | schematic | met |
| slow_ramp_class (project row) | within 0.5 | 0 at every corner | 10 us supply ramp | schematic | met |
| unit_sigma_ratio (project row) | 0.12 to 0.25 | 0.167 | tt, mean of 10 seeds | extracted array | met |

In run U signoff/ts_decap.toml and signoff/ts_unary_array.toml give SIGNOFF PASS, and
signoff/tinfoil_steer.toml SIGNOFF FAIL: its lock, its three planted faults and 28 of its 30 rows
passed, and dnl_mismatch and inl_mismatch had no value at tt, 1 mA, sample 4, because ts_measure
refused that ramp's waveform, whose time column did not increase. Two time points less than
5e-17 s apart had printed as one time with wrdata's 11 digits. Every waveform deck now prints 17
(doc/notes/wave-time-digits.md). Run X is `signoff sim signoff/tinfoil_steer.toml linearity
--corner tt --at range_ma=1 --samples 4 -j 5` on the tree of 8a1bc15 with that fix: sample 4 reads
a DNL of 0.298 LSB (code 128) and an INL of 0.268 LSB (code 127), and the nominal ramp and
samples 1 to 3 read the same figures as in run U. The other 19 samples of run U met both rows.
signoff/ts_decap.toml's own rows, settle_decoupled and feedthrough_decoupled, are given in
doc/ts_decap.md. The items of the design still open are listed in signoff/pending.

The figures by corner, from run U:

| corner | DNL 1 mA | DNL 2 mA | model error 1 mA | model error 2 mA | SFDR 1 mA | SFDR 2 mA | settle | feedthrough | loop margin | detector margin |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.085 LSB | 0.057 LSB | 0.108 LSB | 0.065 LSB | 67.5 dB | 67.5 dB | 1.631 ns | 0.160 LSB | 70.8 deg | 12.7 % |
| ss_cold | 0.091 LSB | 0.097 LSB | 0.089 LSB | 0.107 LSB | 67.5 dB | 64.0 dB | 1.861 ns | 0.138 LSB | 73.7 deg | 29.4 % |
| ss_hot | 0.081 LSB | 0.065 LSB | 0.081 LSB | 0.068 LSB | 67.5 dB | 66.7 dB | 1.882 ns | 0.132 LSB | 72.3 deg | 24.9 % |
| ff_cold | 0.121 LSB | 0.076 LSB | 0.139 LSB | 0.092 LSB | 67.5 dB | 67.5 dB | 1.474 ns | 0.180 LSB | 62.6 deg | 13.8 % |

The model error is model_dnl_error_lsb, the largest code-by-code DNL difference on the same ramp.
It sits at code 32 at tt and ff_cold and at codes 224 and 240 at the slow corners. Run M
(`.ci/run` at 0786040, before the package, on ideal supplies with 200 pF at the pins) read a worst
DNL of 0.123 LSB, settle 1.43 to 1.84 ns, feedthrough 0.048 to 0.066 LSB and a model error of
0.110 LSB at ss_cold, 1 mA, whose cause was not traced. With the package and ts_decap the DNL at tt
in the 1 mA range rises from 0.059 to 0.085 LSB and the feedthrough to 0.13 to 0.18 LSB
(doc/notes/model-agreement-package.md, doc/notes/ts_decap-feedthrough-aim.md).

The first circuit, with a clocked driver output stage and the array as a schematic with estimated
wire loads, read settle 3.23 to 3.65 ns and a glitch of 0.5 to 1.3 LSB at every clock edge. The
static driver output took feedthrough to 0.05 to 0.07 LSB and settle to 1.4 to 1.8 ns
(doc/notes/ts_latch_driver-clocked-output.md).

### Detector

The comparators' booster got an active load and a capacitor on cgate, and the vref amplifier a
nulling resistor in series with CN (doc/notes/ts_rgc_comparator-booster-gain.md). The detector
benches were rerun on the schematic at commit a28596f, one bench at a time, with
`signoff sim signoff/tinfoil_steer.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold -j 2` for the
loop, detector, startup and slowramp benches. Run U, with the package and ts_decap, reads every
figure of this table to the digits given here:

| corner | booster gain c0 / c1 | comparator margin c0 / c1 | vref amplifier margin | input impedance | detector margin | hysteresis c0 / c1 | start-up |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 38.4 / 38.5 dB | 78.5 / 78.4 deg | 70.8 deg | 256 ohm | 12.7 % | 1.60 / 1.59 % | 98.5 ns |
| ss_cold | 34.8 / 34.9 dB | 85.6 / 85.3 deg | 73.7 deg | 397 ohm | 29.4 % | 1.87 / 1.83 % | 102.6 ns |
| ss_hot | 38.6 / 38.6 dB | 77.1 / 76.7 deg | 72.3 deg | 510 ohm | 24.9 % | 1.70 / 1.69 % | 109.1 ns |
| ff_cold | 38.2 / 38.3 dB | 78.9 / 78.5 deg | 62.6 deg | 137 ohm | 13.8 % | 1.58 / 1.56 % | 92.0 ns |

The booster gain is the loop gain at DC with the compare node held at mid-supply, and the input
impedance is read at 1 kHz at the same point. The two comparators carry the same sensed current
there, so they show the same impedance. With the resistor-loaded booster of run M the gain was
8.1 dB at tt and about 0 dB at ss_cold, and the input impedance 2.8 to 11.4 kohm. The worst loop
is still the vref amplifier at ff_cold. The class is right at every locked corner and over the
typical range, and the slow-ramp class is right at every locked corner.

## How it works

The unit source is a pfet_01v8 of 8/2 um. The 32 units of a unary cell share four pfet_01v8_lvt
cascodes of 32/0.5 um, one per quarter, and each cell steers its current with a pair of
pfet_01v8_lvt switches (two fingers of 8/0.35 um) whose n-well sits on the pair's common node, so
the switch adds no body effect to the headroom at ss_cold. The five binary cells hold 1 to 16
units and carry dummy gates so that every driver sees the load of a unary cell. Every unit of a
schematic carries `mult` equal to `m`, which the PDK's mismatch model divides by, and the extracted
array keeps that on its merged devices, so a 32-unit cell shows 1/sqrt(32) of a unit's sigma.

ts_bias copies the 50 uA of iref eight times into a cascoded replica of 51 units, which sets the
gate line vbp of all 255 sources. In the 1 mA range a second replica half is switched in, so the
same gate line carries half the unit current. The gain stage is there because the gate line holds
about 50 pF, which a 50 uA diode settles far too slowly (doc/notes/ts_bias-gate-line-settling.md).

The detector compares a pfet_01v8_lvt sensor current with a pnp_05v5 and res_high_po reference that
has a delta-VBE share. The sensor's drive is set by the reference through resistors of the same
kind, so most of the temperature drift cancels in the ratio. The resistor corner does not cancel. In
run AG (detector bench, schematic, typical transistors) the low resistor corner leaves the ratio
0.86 % above the slow trip at 1.8 V and 27 C and 0.23 % below it at 1.7 V and -40 C, inside the
comparator's hysteresis, where the class depends on the way c0 came up and can read slow; the high
corner leaves it 1.8 % below the fast trip at 1.9 V and 85 C
(doc/notes/detector-resistor-corner.md). Two regulated-cascode comparators at trip ratios 0.75 and
1.0 give c0 (not slow) and c1 (fast). Each has about 1.6 % of hysteresis on its rising trip, so that
c does not chatter when the sensed ratio sits at a trip, and ts_pnp_ref raises ref_ok once its
amplifier has settled. The cascode of each comparator is regulated by a one-transistor booster with
an nfet current-source load, which holds the sensor's output 0.4 to 0.8 V below vdda and gives an
input impedance of 140 to 510 ohm at the trip.

ts_cal_logic holds reset until rst_n and ref_ok, releases it through a two-flop synchroniser,
synchronises c[1:0] and counts 64 updates. The count restarts if c[1:0] moves in its second half,
but at most twice, and the class is the last held sample. cal_done then gates the logic's clock off.
The class and range2 select the calibration step from a table:

| class | 1 mA range | 2 mA range |
| --- | --- | --- |
| slow | 0 | 5 units into outn |
| typical | 1 unit into outp | 3 units into outn |
| fast | 2 units into outp | 1 unit into outn |

A unit is one copy of a pfet_01v8 of 0.42/8 um on vbp, about 0.03 of one unit source's current. Each
unary cell holds one, two and four copies behind nfet selects (step[2:0]), a pfet pair that sends
their current to vssa or, for the update in which that cell turns on, to the sign selects (dirp,
dirn) into outp or outn. The step goes into one output, so a unit moves the differential output by
0.012 to 0.018 LSB in the 2 mA range. The table was set from the raw carry error that
`make calibration-effect` measured with the calibration held off. The pulse for the highest unary
cell that turns on (pulse_next) is latched by its own latch driver at the same edge as the cell's
switches. The logic takes t_now from inverters on the unary drivers' q, so it keeps no copy of the
code, and every data driver carries the same inverter so that the carries see equal loads.

Each switch pair is driven by ts_latch_driver, a master-slave latch of 24 transistors whose slave
drives the switches through a static inverter pair, so no clocked device sits on a switch gate. Its
two outputs cross low, so a pair is never off at once.

## Ports of tinfoil_steer

| port | direction | function |
| --- | --- | --- |
| vdda, vssa | supply | current cells, bias and detector, 1.7 to 1.9 V |
| vddd, vssd | supply | decoder, drivers, logic and clock buffers, at the level of vdda |
| clk | input | 200 MHz update clock |
| d[7:0] | input | offset-binary code, taken at the rising edge of clk (change it on the falling edge) |
| range2 | input | 0 for the 1 mA range, 1 for the 2 mA range, static in use |
| rst_n | input | low restarts calibration. It must stay low until vdda and vddd are both above 1.7 V. |
| iref | input | 50 uA drawn out of the pin by the user's current source |
| outp, outn | output | current outputs, each into 50 ohm to ground |
| cal_done, class[1:0], class_flag | output | calibration status (class 00 slow, 01 typical, 11 fast, and class_flag marks the invalid detector pattern 10, which is taken as typical) |

Before cal_done the class reads typical and no calibration current flows. Calibration takes 64
updates after rst_n and the detector's ref_ok are both high, and at most 191 if c[1:0] moves late
in the count. In the function and linearity benches of run J cal_done rises 380 to 420 ns after
time zero (rst_n is released at 40 ns). Switching in the calibration step at cal_done kicks the
gate line vbp. The output moves most at the ends of the code range and settles with a time
constant of about 10 ns, so codes should start about 60 ns after cal_done. The benches start them
at 477.5 to 480 ns.

## Layout

The unary array is drawn (doc/ts_unary_array.md): seven 32-unit cells in 77.0 by 148.6 um, with
common-centroid sources in eight rows, shared cascodes, edge dummies, the calibration devices, each
switch pair in its own n-well and the outp and outn rails between two vssa shields.

The supply decoupling is drawn too (doc/ts_decap.md). ts_decap holds 122 pF of MOS capacitance
straight across its rails and 913 pF behind 2.55 ohm of res_generic_po, which damps the resonance
with the package's pins to a Q of 0.50 to 0.68 at every corner. One leaf sits between vddd and
vssd and one between vdda and vssa, since a leaf with both grounds would join them through the
substrate. Each leaf is 419.8 by 396.9 um, so the two set the area of the IP. DRC is clean in both
decks, LVS matches, and the extraction's 1636 devices merge into three. Every other block is still
a schematic.

![ts_unary_array](doc/ts_unary_array.png)

![ts_decap](doc/ts_decap.png)

## Model

model/ts_dac_model.sv is a real-number model of the converter at one corner, and
model/tinfoil_steer_model.sv puts the calibration RTL around it. The model knows the corner only
through a parameter file that python/ts_model.py writes from block runs, with the extracted array
and the same header as the bench that calls them:

| block run | what it gives the model |
| --- | --- |
| ts_bias, the array and the binary cells, DC with outp held at 50 and 100 mV | each cell's current and output conductance |
| ts_core with its own bias into the real loads, 97 updates | the charge that each cell adds beyond an ideal step, in the update before its edge, its own and the next |
| the array, one data driver and one pulse driver, once for each class's step setting | the charge of the calibration pulse in the update before, its own and the next |
| the detector, 600 ns from the supply ramp | c[1:0] and the time of ref_ok |
| ts_cal_logic in Icarus | the step setting of each class in the range |

Each output is one pole, the 50 ohm load with the conductance of the cells steered to it against
the 2 pF pad, so between two edges v relaxes to I/(1/R + G), and the mean over an update is
v_final + (v_start - v_final) tau/T (1 - exp(-T/tau)). A charge q that the block runs saw
delivered within an update adds R q/T to that update's mean. The windows start where the LSB
driver's outputs cross, as in the transistor ramp, and a unary cell's switches move about 50 ps
before that, so part of its charge lands in the update before its edge. On a ramp a unary cell
turns on only in a major carry, and the carry's timing differs from that of the cells moving
alone, so the block run measures each unary turn-on as the carry into it
(doc/notes/model-carry-timing.md).

The ts_core block run holds every code for three updates and stores three windows of each move:
the update before its edge, its own and the next. It fails if the update after the last move's
windows still holds more than 0.01 LSB of charge, and likewise if the run is not settled before
the first move. It measures these transitions, each from a code with no other cell moving:

| transition | from and to |
| --- | --- |
| binary cell b on | 0 to 2^b |
| binary cell b off | 2^b to 0 |
| unary cell k on | 32k + 31 to 32(k + 1), the major carry, less the five binary turn-offs measured alone |
| unary cell k off | 32(k + 1) to 32k, with the binary cells off |
| calibration pulse of each class | unary cell 0 on from code 0, once with and once without the pulse |

Every other transition is the sum of these. A tone also turns unary cells on with the binary cells
moving in other ways, moves two unary cells at one edge, turns them off with binary cells turning
on, and moves binary cells at every output level, none of which a block run measures. The tone
bench below compares the two on the same codes.

The linearity bench runs the block runs and the model on its own ramp after the transistor ramp,
on nominal devices, and prints model_dnl_error_lsb, the largest code-by-code difference between the
two DNLs. The model bench (benches/model.py) runs its own block runs and a 4096-update tone of 205
cycles (10.01 MHz) at 200 MS/s, and ts_measure takes sfdr_db from the spectrum of the update means.

In run U, with the package and ts_decap, the model's DNL differs from the transistors' by 0.139 LSB
at most (ff_cold, 1 mA, code 32), and by 0.065 to 0.108 LSB at tt. On the ideal supplies of run M
it was 0.110 LSB at most (ss_cold, 1 mA, code 193) and 0.022 to 0.027 LSB at tt
(doc/notes/model-agreement-package.md). The model bench reads an SFDR of 67.5 dB at tt in both
ranges and 64.0 dB at worst (ss_cold, 2 mA, run U; 62.9 dB in run M), where the largest spur is
the second harmonic. Run U's model bench reads the SFDR, hd2 and hd3 of run R below to the digits
given there, because the block runs keep their own supplies of 0.5 ohm and 200 pF without the
pins (doc/notes/model-agreement-package.md). 67.5 dB is the quantisation floor of the 205/4096 tone. Ideal 8-bit codes give 67.40 dB, with the largest
spur at bin 865, so the six runs at 67.5 dB show no distortion above the floor. The model bench
therefore also prints hd2_dbc and hd3_dbc, the second and third harmonics folded into DC to
100 MHz, relative to the fundamental. The block runs and the model take 35 to 52 s of CPU time a
run, most of it the ts_core transient.

Run R is the model bench again with the three-update block runs (`signoff sim
signoff/tinfoil_steer.toml model --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 1` at commit
3eb4b86, model from block runs on the schematic with the extracted array, no package):

| corner | SFDR 1 mA | hd2 1 mA | hd3 1 mA | SFDR 2 mA | hd2 2 mA | hd3 2 mA |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 67.5 dB | -74.8 dBc | -78.0 dBc | 67.5 dB | -68.4 dBc | -77.9 dBc |
| ss_cold | 67.5 dB | -68.1 dBc | -79.0 dBc | 64.0 dB | -64.0 dBc | -73.1 dBc |
| ss_hot | 67.5 dB | -73.2 dBc | -74.5 dBc | 66.7 dB | -66.7 dBc | -73.4 dBc |
| ff_cold | 67.5 dB | -86.6 dBc | -77.8 dBc | 67.5 dB | -77.0 dBc | -79.5 dBc |

The second harmonic comes from the unary cells, whose turn-off removes 0.15 to 0.48 LSB updates
more differential charge than their turn-on adds at ss_cold, and from the calibration pulse, which
runs at turn-on only. It stays above -70 dBc at tt, ss_cold and ss_hot in the 2 mA range and is
not removed yet (doc/notes/model-second-harmonic.md).
The self-checking logic bench (tests/logic/tb_ts_cal_logic.sv) runs ts_cal_logic with the model in
both ranges, from hand-written case files in tests/cases, and checks beside the logic's pins that
every calibration pulse lands in the model's output in the right update, for the right cell and
with the charge of the logic's class.

## Tone on transistors

`make tone` runs the whole circuit on transistors through a coherent tone of 1024 updates and 51
cycles (9.96 MHz at 200 MS/s), after eight updates of the same tone to settle, and then the model
on the same codes from its own block runs at the same corner (benches/tone.py, outside CI). A
tone leaves the LSB driver still in about half of its updates, so the windows open at a fixed
offset after each rising edge of the clock pin. The offset is the block runs' delay from the clock
pin to the LSB driver's crossing, and the model's windows, which start at its clock edges, hold the
block runs' charges at that same offset. Both records go through the same spectrum, and the bench
prints SFDR, hd2 and hd3 for each, their differences and the largest update-by-update difference.

Ideal 8-bit codes of this tone give 65.8 dB SFDR (largest spur at bin 415), hd2 -96.3 dBc and hd3
-78.6 dBc, so an SFDR near 66 dB is the quantisation floor and hd2 is the figure that shows
distortion. Run Z is `make tone` at every locked corner in both ranges (`TONE_CORNERS=ss_cold,ss_hot,ff_cold
JOBS=6` from the working tree that became commit afd5d8b, then `TONE_CORNERS=tt JOBS=2` at
06394a8, whose circuit and benches are the same). The
transistors are the schematic with the extracted array and the extracted ts_decap, in the harness
with the package. The model's block runs keep their own supplies without the pins.

| corner | range | SFDR, transistors | SFDR, model | hd2, transistors | hd2, model | hd3, transistors | hd3, model | largest update difference |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1 mA | 66.1 dB | 66.1 dB | -76.5 dBc | -75.4 dBc | -78.3 dBc | -75.8 dBc | 0.098 LSB |
| tt | 2 mA | 66.2 dB | 66.2 dB | -74.0 dBc | -68.7 dBc | -80.6 dBc | -76.5 dBc | 0.109 LSB |
| ss_cold | 1 mA | 65.9 dB | 66.0 dB | -74.1 dBc | -68.4 dBc | -78.6 dBc | -77.7 dBc | 0.213 LSB |
| ss_cold | 2 mA | 66.1 dB | 64.2 dB | -71.2 dBc | -64.2 dBc | -79.7 dBc | -73.6 dBc | 0.251 LSB |
| ss_hot | 1 mA | 66.0 dB | 66.2 dB | -75.8 dBc | -73.7 dBc | -77.5 dBc | -73.2 dBc | 0.156 LSB |
| ss_hot | 2 mA | 66.2 dB | 66.2 dB | -72.5 dBc | -67.0 dBc | -75.0 dBc | -72.8 dBc | 0.203 LSB |
| ff_cold | 1 mA | 66.1 dB | 66.0 dB | -77.9 dBc | -84.5 dBc | -76.8 dBc | -75.6 dBc | 0.148 LSB |
| ff_cold | 2 mA | 66.2 dB | 66.2 dB | -76.7 dBc | -77.7 dBc | -83.2 dBc | -77.6 dBc | 0.115 LSB |

On the transistors the second harmonic stays under -70 dBc at every corner in both ranges, with
-71.2 dBc at ss_cold, 2 mA, the worst, and SFDR sits at the quantisation floor everywhere. The
model's hd2 is 1.1 to 7.0 dB higher than the transistors' at tt, ss_cold and ss_hot, so it errs on
the safe side there, and 1.0 and 6.7 dB lower at ff_cold, where both are under -76 dBc. Single
updates differ by up to 0.25 LSB (ss_cold, 2 mA). The clock-pin offset was 0.53 ns at ff_cold,
0.66 ns at tt and 0.87 to 0.90 ns at the slow corners. Each tone took under an hour on one core
of a shared machine.

Run Q, the first tt run (commit e1d79f6, package without ts_decap), read -76.4 and -71.8 dBc hd2 on
the transistors (1 and 2 mA). ts_decap and the comparators' booster came in between, and the
2 mA figure moved from -71.8 to -74.0 dBc. The model's second harmonic and its cause are in
doc/notes/model-second-harmonic.md. Why the model reads 5 to 7 dB more hd2 than the transistors at
the slow corners on this tone is not traced yet.

## Planted faults

Each planted fault is a patch in tests/faults that signoff applies to a copy of the project, and
each must fail the row it is aimed at.

| fault | what it breaks | caught by | run U |
| --- | --- | --- | --- |
| binary_switch_gates_swapped | the gate labels of the binary cell's switch pair | function_typical | 71.9 LSB against 0.25 (tt, 1 mA) |
| binary_source_width_slip | the binary cell's unit source drawn 7 um wide instead of 8 um | sfdr (the block runs read the short cells) | 45.9 to 46.5 dB at all eight corner and range runs, against 48 |
| logic_pulse_on_held_cell | t_now_n dropped from pulse_next, so a cell already on is pulsed | logic_bench | 47868 failures |
| unary_array_wrong_drain | a slot of the drawn array strapped to the wrong cell | lvs (signoff/ts_unary_array.toml) | cell 5 sources 192 um wide and cell 6 320 um, against 256 |

## Calibration effect

`make calibration-effect` runs the linearity ramp in patched copies under build/calibration: with
the calibration on, held off (tests/calibration/held_off.patch), and with the step table read for
the wrong class (one off at ss_hot and ff_cold, two off at both). The ramps run at reltol 1e-4,
because at the default tolerance the carries move by up to 0.03 LSB between runs of slightly
different netlists, more than a step unit. The carry error of a carry is the larger DNL magnitude
of codes 32k and 32k + 1, the two steps around the update in which a unary cell turns on. Run E
is that target at commit 815c788, with the array extracted and the rest schematic, on the ideal
supplies of that commit (before the package and ts_decap). At that commit
the pulse ran only in classes with a non-zero step. It now runs in every class, with no current
where the step is zero, and the step table is the same.

| corner | range | raw worst carry | calibrated worst carry | calibrated worst DNL | class one off | class two off |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 2 mA | 0.101 | 0.059 | 0.059 | | |
| ss_cold | 2 mA | 0.127 | 0.090 | 0.090 | | |
| ss_hot | 2 mA | 0.126 | 0.071 | 0.071 | 0.094 (typical) | 0.117 (fast) |
| ff_cold | 2 mA | 0.077 | 0.072 | 0.072 | 0.106 (typical) | 0.140 (slow) |
| tt | 1 mA | 0.073 | 0.063 | 0.063 | | |
| ss_cold | 1 mA | 0.082 | 0.082 | 0.082 | | |
| ss_hot | 1 mA | 0.059 | 0.059 | 0.059 | 0.075 (typical) | 0.090 (fast) |
| ff_cold | 1 mA | 0.110 | 0.069 | 0.069 | 0.091 (typical) | 0.109 (slow) |

All figures are LSB. The class forced off is given as the worst DNL of that run. The calibration
lowers the worst carry error in six of the eight cases and leaves the two with a zero step as they
were. tt is no larger in either range, but the raw error is not halved at ss_cold, ss_hot and
ff_cold. The raw error has a part shared by the two codes of a carry and a part that falls along
the ramp, and one step per class and range can follow neither
(doc/notes/calibration-step-halving.md). That miss is listed in signoff/pending. The first
circuit's raw carry error was 0.16 to 0.28 LSB and its calibrated DNL up to 0.39 LSB. Most of it
came from the clocked driver output and the state tap on the latch node, and was removed there.

Run E held the step off with a patch of the RTL. The held-off patch now ties the core's pulse,
step and direction inputs to vssd and leaves the logic as it is (below). With the package and
ts_decap this table has not been made again at reltol 1e-4. Run AD is the calibrated and the
held-off variants at reltol 1e-4 on commit 8dbb886, four ramps at once in each, and only the two
calibrated tt ramps finished within the linearity bench's 30 minutes: a worst carry of 0.065 LSB
in the 1 mA range and 0.050 LSB in the 2 mA range. At the rows' default tolerance, run AC and run U
give the held-off and calibrated worst DNL at every corner (datasheet, curves).

### On a die with mismatch

`make calibration-effect PART=mismatch` runs the ten mismatch samples of the dnl_mismatch row at tt
in both ranges, with the calibration on and held off, and writes the worst DNL and the worst carry
of each sample side by side (build/calibration/mismatch.md). The held-off copy ties the core's
pulse, step and direction inputs to vssd and changes nothing else, so that each device draws the
same mismatch as in the product. A copy with other RTL once drew other dies
(doc/notes/calibration-mismatch-draws.md, run AA). The calibrated ramps are run Y's (tree of
afd5d8b, the rows' default tolerance, the same worst DNL as run U and run X). The held-off ramps
are run AB, `python3 python/calibration_effect.py --part mismatch --variant held_off --options ""
--jobs 7` on the code of commit 8dbb886 on 2026-12-24; the product's netlists have not changed
since afd5d8b. Both are the schematic with the array extracted, with the package and ts_decap.
Figures in LSB:

| range | sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | mean |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 mA | held off | 0.265 | 0.159 | 0.179 | 0.283 | 0.334 | 0.286 | 0.192 | 0.292 | 0.147 | 0.322 | 0.246 |
| 1 mA | calibrated | 0.244 | 0.149 | 0.170 | 0.298 | 0.297 | 0.294 | 0.187 | 0.271 | 0.146 | 0.307 | 0.236 |
| 2 mA | held off | 0.130 | 0.098 | 0.086 | 0.266 | 0.202 | 0.267 | 0.156 | 0.137 | 0.149 | 0.150 | 0.164 |
| 2 mA | calibrated | 0.168 | 0.102 | 0.086 | 0.234 | 0.260 | 0.225 | 0.160 | 0.184 | 0.106 | 0.168 | 0.169 |

Away from the carries the two ramps of each sample agree to within 0.016 LSB, so they are the same
die. The step moves every carry by about what it moves on nominal devices: -0.040 LSB at code 32k
and +0.039 LSB at 32k + 1 in the 2 mA range, +0.016 and -0.014 LSB in the 1 mA range (sd 0.010 to
0.012 over the 70 carries of each range). That is against the sign of the carries' mean raw
error (+0.044 LSB in the 2 mA range, -0.041 LSB in the 1 mA range), so the step takes out the
part that every die shares. The cells' current mismatch spreads the raw DNL at the carries by an
sd of 0.086 LSB (2 mA) and 0.116 LSB (1 mA), two to seven times the step. A die's worst DNL
therefore moves by up to 0.06 LSB either way, and the mean worst DNL stays within 0.01 LSB. The
process class cannot see a die's mismatch, and the calibration does not correct it. On nominal
devices at reltol 1e-4 the step takes the worst carry from 0.091 to 0.050 LSB in the 2 mA range and
from 0.077 to 0.065 LSB in the 1 mA range (run V: the nominal ramps of the mismatch part on a trial
merge whose circuit is that of run U, held off by the RTL patch of that time). At the rows' default
tolerance, the worst carry of the nominal tt ramps of run AB (held off) and of run U (calibrated)
reads 0.099 against 0.057 LSB in the 2 mA range and 0.073 against 0.085 LSB in the 1 mA range. At
that tolerance the carries move by up to 0.03 LSB between runs of slightly different netlists.

## Crossings

`make crossings` runs every short bench once at ten corners that the locked set leaves out (run D,
`signoff sim benches/crossings.toml detector startup loop fullscale step function` at commit
815c788, extracted array, schematic elsewhere): ss at -40 C and 1.9 V, ff at 85 C and 1.7 V, ss
with low R and C and ff with high R and C at both temperature ends, and tt at both temperature and
both supply ends. The detector, startup and loop rows below come from the same benches rerun at
commit a28596f (`signoff sim benches/crossings.toml detector startup --corner ... -j 1` and
`signoff sim benches/crossings.toml loop --corner ... -j 2`, with the ten crossings named as in the
Makefile), and the other rows from run D.

| figure | worst over the crossings | where |
| --- | --- | --- |
| process class | right at all ten | |
| detector margin | 10.2 % | tt, 85 C, 1.9 V |
| comparator hysteresis | 1.41 to 1.87 % | |
| function error | 0.062 LSB | ss, -40 C, 1.9 V, 2 mA |
| settle | 1.83 ns | ss with low R and C, 85 C |
| feedthrough | 0.067 LSB | ff with high R and C, -40 C |
| range ratio | 1.987 to 1.991 | |
| reference start-up | 118.9 ns | ff with high R and C, -40 C |
| loop margin | 68.0 deg (vref amplifier) | ss with low R and C, -40 C |
| comparator loop margin | 70.9 deg | ss with low R and C, 85 C |
| booster gain | 32.2 dB | ss with low R and C, -40 C |
| input impedance | 151 to 473 ohm | ff with high R and C at -40 C to ss with low R and C at 85 C |

In run D the booster's loop gain fell to -4.3 dB at ss with low R and C and -40 C, and the loop
bench found no unity-gain crossing there. The booster now has an active load, whose gain does not
follow the voltage left on cgate (doc/notes/ts_rgc_comparator-booster-gain.md).

## Simulation cost

The whole circuit has 1431 MOS devices: 684 in the synthesised calibration logic and 6 in its clock
buffer, 456 in the 19 latch drivers, 24 in the hd inverters on the data drivers' q, 48 in the
decoder, 98 device instances in the extracted unary array, 30 in the binary cells, 26 in the clock
buffers, 44 in the detector and 15 in ts_bias. Magic extracts 454 devices from the array (224 unit
sources, 76 dummies whose terminals are all on vdda, and the cascodes, switches and calibration
devices), and python/merge_parallel.py merges the parallel ones into 98 instances with m and mult
equal to their count and drops the dummies. The plan allows about 1450 MOS with the array
extracted. The array's schematic has the same 98 instances, so the circuit with it would also count
1431, above the 1200 that the plan gives the schematic, but no bench simulates that netlist any more.
The logic grew from 566 to 684 MOS with the restart limit and the step table, and each driver from
20 to 24 MOS with its static output.

The linearity, step and fullscale benches run the logic as its gates in Icarus through d_cosim,
behind an hd inverter on every port, which leaves 833 MOS. The function, power and slowramp
benches keep the logic on transistors. One linearity run (257 updates at full rate, 2 mA range, tt)
takes 3.5 CPU minutes (run G: `time signoff sim signoff/tinfoil_steer.toml linearity --corner tt
--at range_ma=2 --samples 0 -j 1` at commit e8a0386, 208 s user and 2 s system, on a machine busy
with run F, the clean-clone CI run of that commit). With the logic on transistors the same run took
9.9 CPU minutes in the first circuit. Run J took 30.5 minutes and 172.8 CPU minutes (171.3 user,
1.4 system). Two runs of e8a0386, whose step and fullscale benches still had the logic on
transistors, took 196.3 and 218.2 CPU minutes (doc/notes/ci-cpu-variance.md).

Run M, which added the model bench, the block runs and the model in every nominal linearity run,
the SFDR fault and the logic bench around the model, took 46.2 minutes and 263.3 CPU minutes
(260.9 user, 2.5 system), with a sign-off run of the same commit running beside it at low priority.
The machine was slow that evening: the fixed step deck at tt took 119.7 s user at 23:20 against
59.4 s at 16:40, when run J ran, and scaled by that ratio run M comes to about 130 CPU minutes. One set
of block runs and the model takes 35 to 52 s in this session's runs, the model bench's eight runs
about 10 CPU minutes in all, and the logic bench 14 s.

With the package in every bench and ts_decap in both domains, every whole-circuit run costs two to
three times as much. One linearity run at tt, 2 mA, with its block runs and the model, took 754 s
user, the function bench at tt (both ranges) 1249 s against about 407 s, and the slowramp bench at
tt 426 s. The slowramp bench now stops 10 ns after cal_done, which took its run on the ideal
supplies from 303 to 182 s. On the same linearity deck the pins' inductance doubles the Newton
iterations and nearly triples the time points, and CI's cost stays above the limit of 100 runs of
the speed reference (doc/notes/ci-cost-profile.md, ci_cost in signoff/pending). Run U (.ci/run on
a clean clone of fdc5568, 8 cores) took 86.9 minutes and 557 CPU minutes (33203.9 s user, 212.8 s
system), against 97.2 s for the speed reference read just before it, so about 344 reference runs.
Its tinfoil_steer sign-off failed on one mismatch ramp whose waveform could not be read.

The rows run at ngspice's default tolerances. Run I repeats the nominal linearity runs with reltol
ten times tighter (`TS_LINEARITY_OPTIONS=reltol=1e-4 signoff sim signoff/tinfoil_steer.toml
linearity --samples 0 -j 8` at commit ffc4dee, whose linearity bench and circuit are those of
run J, 72 CPU minutes for the eight runs):

| corner | DNL 1 mA, run J | DNL 1 mA, run I | DNL 2 mA, run J | DNL 2 mA, run I |
| --- | --- | --- | --- | --- |
| tt | 0.059 LSB | 0.063 LSB | 0.065 LSB | 0.059 LSB |
| ss_cold | 0.123 LSB | 0.089 LSB | 0.118 LSB | 0.090 LSB |
| ss_hot | 0.055 LSB | 0.060 LSB | 0.062 LSB | 0.071 LSB |
| ff_cold | 0.076 LSB | 0.069 LSB | 0.090 LSB | 0.072 LSB |

The largest change is 0.034 LSB (ss_cold, 1 mA), small against the 0.5 LSB limit but larger than a
step unit of the calibration, which is why the calibration table is made at the tighter tolerance.
The bench also prints settled_dnl_lsb, the DNL of the values settled at the end of each update,
which no row judges. Each value is the mean over the last fifth of the period before the clock edge
that launches the next code, taken from the bench's clock. Up to run I the window ended at the next
crossing of the LSB driver's outputs, 0.6 to 0.9 ns after that edge, so it took in the next
transition and read 0.17 to 0.24 LSB in the 1 mA range. With the window closed by the clock edge,
the nominal run at tt reads 0.059 LSB in the 1 mA range and 0.047 LSB in the 2 mA range (run P,
`signoff sim signoff/tinfoil_steer.toml linearity --corner tt --samples 0 -j 1` on the tree of
commit e1d79f6, schematic with the extracted array, package without decoupling), and 0.032 LSB at
ss_cold in the 1 mA range (run T, the same command with `--corner ss_cold --at range_ma=1` at
commit 3eb4b86). The rows judge
the mean over each update, which is the charge that each sample delivers.

## Using it

The project needs these tools on the PATH: `signoff`, the sign-off command of this workplace,
which judges every row of the specification (only its last line SIGNOFF PASS means signed off),
ngspice 45, xschem, Magic, Netgen, KLayout, Yosys, Icarus Verilog, OpenROAD with the flow in
$FLOW_HOME, and Python 3 with numpy, pytest and matplotlib. The PDK is read from $PDK_ROOT (default
/opt/pdk).

    make setup     # Python packages, every leaf netlist from xschem, the logic synthesised to hd cells, the array and the decoupling drawn and extracted
    make test      # unit tests, then `signoff run` on every configuration in signoff/

`make test` runs the main job: the sign-off of signoff/tinfoil_steer.toml (the whole circuit on
transistors at every corner, its logic benches and its planted faults), signoff/ts_unary_array.toml
and signoff/ts_decap.toml (the drawn blocks). Every configuration runs even when an earlier one
fails, and the target fails if any of them did. CI (.ci/run) runs the two commands and prints
signoff/pending, which lists every row that is not met yet and every part of the specification not
built yet, with its reason. `make signoff` runs the first configuration alone.

`signoff run signoff/tinfoil_steer.toml --release` was run once, on a clean clone of 0786040 beside
run M at nice 19 (72.7 minutes, 223.2 CPU minutes). Its verdict was SIGNOFF FAIL: lock, the three
faults and 26 of the 28 rows passed, while dnl and model_dnl_agreement gave no value, because the
eight nominal linearity runs, which also run the block runs and the model, did not finish within the
bench's 30-minute limit while run M held every core. The mismatch samples of the same bench, which
run no model, passed. The release run has not been repeated on an idle machine.

The steps can also be run one by one. `make setup` runs the first two below and the sign-off runs
the flow, while the calibration table and the crossings stay outside CI.

| command | what it does |
| --- | --- |
| `make layout` | draws the unary array with Magic into build/layout and writes its LVS schematic |
| `make extracted` | extracts the array and merges its parallel devices into build/extracted |
| `make layout-plot` | writes doc/ts_unary_array.png from the GDS |
| `make calibration-effect` | the calibration tables above, about 64 ramps (`JOBS=8` to run eight at once, `PART=corners` or `PART=mismatch` for one table) |
| `make crossings` | every short bench at the ten crossings above |
| `make flow` | the calibration logic through the stock OpenROAD flow |
| `python3 doc/plots.py --runs DIR --held-off DIR --label TEXT` | the datasheet's curves from the runs' output (DIR is a run's `spec` folder) |

| folder | contents |
| --- | --- |
| xschem/ | leaf cells, one a file, and a symbol of every cell, tinfoil_steer.sym among them |
| spice/ | ts_unary_array, ts_core and tinfoil_steer |
| layout/ | the array's Magic script and its plot script |
| model/ | the real-number model (ts_dac_model.sv, tinfoil_steer_model.sv) and its two Icarus benches |
| rtl/, synth/ | ts_cal_logic, its synthesis to sky130_fd_sc_hd, its d_cosim netlist and its flow |
| benches/ | ngspice decks, the linearity and model command benches and the crossings configuration |
| python/ | measurement code (ts_measure), the model's block runs (ts_model), the calibration table, the extraction merge and the logic netlist writer |
| tests/ | unit tests, logic testbenches and their model cases, calibration patches and planted faults |
| signoff/ | sign-off configurations, the copies of the locked limits, the pending list |
| doc/ | the datasheet (doc/datasheet.md) and its curves, the plot script, design review, the array's layout and design notes |

xschem/tinfoil_steer.sym places the IP in a user's schematic as one instance of the tinfoil_steer
subcircuit. The deck must include spice/tinfoil_steer.spice and the netlists below it, as
benches/function.sp does.
