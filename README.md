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

RESULTS_TABLE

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
updates after rst_n and the detector's ref_ok are both high, which is under 400 ns after the supply
at every locked corner.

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
