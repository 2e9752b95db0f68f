# tinfoil-steer

tinfoil-steer is an 8-bit, 200 MS/s current-steering transmit DAC for SKY130, meant for the driver
path of an optical link. It steers 255 equal units of current between outp and outn, each
terminated in 50 ohm to ground with 2 pF of pad load, with a full scale of 1 mA or 2 mA. A process
detector classifies the die as slow, typical or fast once after reset, and the class sets a small
calibration current in each unary cell for the one update in which that cell turns on. The
technique follows "A 10-bit 400-MS/s Current-Steering DAC with Process Calibration" (section II,
the process detector and the current cells).

```
        d[7:5] -> ts_decoder (hd cells) -t_next-+-> 7 ts_latch_driver -> 7 ts_cell_unary --+
        d[4:0] -------------------------------------> 5 ts_latch_driver -> 5 ts_cell_binary -+-> outp, outn
                                                |    7 ts_latch_driver (calibration) ----^      50 ohm || 2 pF
                                                v
  ts_pnp_ref -> ts_pmos_sensor -> 2 ts_rgc_comparator -> ts_cal_logic --pulse_next[6:0]--+
  iref (50 uA) -> ts_bias (x8 gain, cascoded replica, range2) -> vbp, vcp to every cell
```

## Results

Every figure below comes from the schematic: the leaf netlists from xschem and the synthesised
logic as hd cells, simulated in ngspice 45 with the sky130A models. No layout is drawn yet, so the
settle row, which the specification states with the unary array extracted, is a schematic figure
too. Run A is `signoff run signoff/tinfoil_steer.toml` of 2026-12-22 (verdict SIGNOFF OPEN, open
items only the model's rows); run B is `signoff sim signoff/tinfoil_steer.toml slowramp function`
of the same day, after the slow-ramp bench was added. Corners: tt (1.8 V, 27 C), ss_cold (1.7 V,
-40 C), ss_hot (1.7 V, 85 C), ff_cold (1.9 V, -40 C); mismatch is 10 fixed-seed samples at tt.

| row | limit | worst | where | status | run |
| --- | --- | --- | --- | --- | --- |
| dnl, both ranges, nominal devices | at most 0.5 LSB | 0.389 LSB | ss_hot, 2 mA | met | A, schematic |
| dnl_mismatch | at most 0.5 LSB | 0.263 LSB | tt, 2 mA, sample 1 | met | A, schematic |
| inl_mismatch | at most 1.0 LSB | 0.395 LSB | tt, 1 mA, sample 4 | met | A, schematic |
| settle, full-scale step, 2 mA | at most 4.0 ns | 3.65 ns | ss_hot | met | A, schematic |
| range_ratio | 1.96 to 2.04 | 1.985 to 1.989 | ss_cold to ff_cold | met | A, schematic |
| power, 10 MHz tone, 2 mA | at most 10 mW | 5.88 mW | tt | met | A, schematic |
| function_typical, both ranges | at most 0.25 LSB | 0.040 LSB | tt, 1 mA | met | A, schematic |
| function, every corner | at most 0.5 LSB | 0.093 LSB | ff_cold, 1 mA | met | A, schematic |
| process_class | within 0.5 | 0 at every corner | both ranges | met | A, schematic |
| loop_margin | at least 45 deg | 46.5 deg | ff_cold | met | A, schematic |
| reference_startup | at most 300 ns | 90.0 ns | ss_hot | met | A, schematic |
| sfdr | at least 48 dB | not measured | | open: the model is not built | A |
| sfdr_stretch (stretch) | at least 55 dB | not measured | | open: the model is not built | A |
| model_dnl_agreement | at most 0.15 LSB | not measured | | open: the model is not built | A |
| logic_bench | 0 failures | 0 | Icarus | met | A, RTL |
| logic_reset | 0 unknowns | 0 | Icarus | met | A, RTL |
| logic_route | 0 violations | 0 | stock OpenROAD flow | met | A, flow |
| logic_setup_slack | at least 0 ns | +0.053 ns | flow's slow and fast corners | met | A, flow |
| logic_hold_slack | at least 0 ns | +0.139 ns | flow's slow and fast corners | met | A, flow |
| detector_margin (project row) | at least 8 % | 13.4 % | tt | met | A, schematic |
| detector_margin_typical_range (project row) | at least 8 % | 10.2 % | tt, 85 C, 1.9 V | met | A, schematic |
| detector_class_typical_range (project row) | within 0.5 | 0 | tt, -40 and 85 C, 1.7 and 1.9 V | met | A, schematic |
| slow_ramp_class (project row) | within 0.5 | 0 at every corner | 10 us ramp, class taken at 1.70 to 1.76 V | met | B, schematic |

The whole circuit has 1177 MOS devices: 566 in the synthesised calibration logic and 6 in its clock
buffer, 554 in the converter core (19 latch drivers of 20, the decoder's 48, the unary array's 70,
the binary cells' 30 and the clock buffers' 26), 36 in the detector and 15 in ts_bias. One linearity
run (a full-rate ramp of 257 updates on the whole circuit, 2 mA range, schematic) takes 9.9 CPU
minutes at tt and 6.2 CPU minutes at ss_hot on one core. The ss_hot figure is `time` around
`signoff sim signoff/tinfoil_steer.toml linearity --corner ss_hot --at range_ma=2 --samples 0 -j 1`,
and the tt figure comes from a one-core run of the same bench in an earlier session. That is more than the 6 CPU minutes aimed at, with the device count already cut to 1177. Run A took
39 minutes on 8 cores.

Run C repeats that linearity command with reltol ten times tighter (TS_LINEARITY_OPTIONS set to
reltol=1e-4) in the 2 mA range, on the schematic, at ss_cold, ss_hot and ff_cold. The tt pair comes
from the same comparison in an earlier session. The DNL moves by little:

| corner | DNL, run A | DNL, run C | change |
| --- | --- | --- | --- |
| tt | 0.2269 LSB | 0.2258 LSB | 0.001 LSB |
| ss_cold | 0.3331 LSB | 0.3344 LSB | 0.001 LSB |
| ss_hot | 0.3892 LSB | 0.3990 LSB | 0.010 LSB |
| ff_cold | 0.0779 LSB | 0.0730 LSB | 0.005 LSB |

The linearity bench also prints the DNL of the values settled at the end of each update, which no
row judges. It is not resolved at the default tolerance: at ss_hot it reads 0.51 LSB in run A and
0.44 LSB in run C, and at tt 0.34 and 0.22 LSB. The rows judge the mean over each update,
which is the charge that each sample delivers.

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
| cal_done, class[1:0], class_flag | output | calibration status (class 00 slow, 01 typical, 11 fast; class_flag marks the invalid detector pattern 10, which is taken as typical) |

Before cal_done the class reads typical and no calibration current flows. Calibration takes 64
updates after rst_n and the detector's ref_ok are both high. In the function and slowramp benches
cal_done rises 320 to 385 ns after rst_n at every corner (runs A and B).

## How it works

The unit source is a pfet_01v8 of 8/2 um under a pfet_01v8_lvt cascode, and each cell steers its
current with a pair of pfet_01v8_lvt switches whose n-well sits on the pair's common node, so the
switch adds no body effect to the headroom at ss_cold. The five binary cells hold 1 to 16 units and
carry dummy gates so that every driver sees the load of a unary cell. Every unit is carried by
`mult` equal to `m`, which the PDK's mismatch model divides by, so a 32-unit cell shows 1/sqrt(32) of
a unit's sigma.

ts_bias copies the 50 uA of iref eight times into a cascoded replica of 51 units, which sets the
gate line vbp of all 255 sources. In the 1 mA range a second replica half is switched in, so the
same gate line carries half the unit current. The gain stage is there because the gate line holds
about 50 pF, which a 50 uA diode settles far too slowly (doc/notes/ts_bias-gate-line-settling.md).

The detector compares a pfet_01v8_lvt sensor current with a pnp_05v5 and res_high_po reference that
has a delta-VBE share. The sensor's drive is set by the reference through resistors of the same
kind, so the resistor corner and most of the temperature drift cancel in the ratio. Two
regulated-cascode comparators at trip ratios 0.75 and 1.0 give c0 (not slow) and c1 (fast), and
ts_pnp_ref raises ref_ok once its amplifier has settled.

ts_cal_logic holds reset until rst_n and ref_ok, releases it through a two-flop synchroniser,
synchronises c[1:0], counts 64 updates (restarting if c[1:0] moves in the last 32), and then holds
the class. In the slow class the highest unary cell that turns on gets its calibration current
(about 0.2 LSB) into outp for that one update, and in the fast class into outn. The pulse is latched
by its own latch driver at the same edge as the cell's switches. t_now comes from the unary
drivers, so the logic keeps no copy of the code.

Each switch pair is driven by ts_latch_driver, a 20-transistor master-slave latch whose two outputs
cross low, so a pair is never off at once.

## Using it

The project needs these tools on the PATH: `signoff` (the sign-off command of this workplace,
which judges every row of the specification; only its last line SIGNOFF PASS means signed off),
ngspice 45, xschem, Yosys, Icarus Verilog and Python 3 with numpy and pytest. The PDK is read
from $PDK_ROOT (default /opt/pdk).

    make setup     # Python packages, every leaf netlist from xschem, the logic synthesised to hd cells
    make test      # unit tests, the logic's benches, and the whole circuit converting at tt

`make test` ends with `signoff sim signoff/tinfoil_steer.toml function --corner tt`, the main job:
the whole circuit on transistors, calibrated and converting codes with major carries in both ranges.
The full sign-off is `signoff run signoff/tinfoil_steer.toml`, which CI (.ci/run) runs after the
two commands above. Every row that is not met yet, and every part of the specification not built
yet, is listed with its reason in signoff/pending, which CI prints.

| folder | contents |
| --- | --- |
| xschem/ | leaf cells, one a file |
| spice/ | ts_unary_array, ts_core and tinfoil_steer |
| rtl/, synth/ | ts_cal_logic and its synthesis to sky130_fd_sc_hd |
| benches/ | ngspice decks and the linearity command bench |
| python/ | measurement code (ts_measure) and the logic netlist writer |
| tests/ | unit tests, logic testbenches, planted faults |
| signoff/ | sign-off configuration, the copy of the locked limits, the pending list |
| doc/ | design review and design notes |
