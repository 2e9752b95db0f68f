# Mismatch table: the held-off copy is not the same die

`make calibration-effect PART=mismatch` runs the ten mismatch samples of the dnl_mismatch row with
the calibration on and held off. Run Y is that target with `--options ""` (the rows' own default
tolerance) on the tree of afd5d8b. Its first eight calibrated ramps ran out of the linearity
bench's 30-minute limit while the tones of run Z held the machine, and were run again in fresh
copies of the same tree with `signoff sim signoff/tinfoil_steer.toml linearity --corner tt
--at range_ma=1 --samples 6` and `--at range_ma=2 --samples 0`. Every calibrated ramp then read the
same worst DNL as run U and run X.

In the 1 mA range the table reads a mean worst DNL of 0.194 LSB held off against 0.236 LSB
calibrated, and sample 4 reads 0.132 against 0.298 LSB (code 128). A step of one unit (about 0.03
of a unit source's current) cannot move a carry by 0.17 LSB. The two ramps of sample 4 also differ
away from every carry: code 126 sits 0.16 mV (0.43 LSB) apart, and the INL at code 126 reads
+0.20 LSB held off and -0.23 LSB calibrated. The nominal ramps, which have no mismatch, differ by
0.01 LSB at most (run V).

Cause, most likely: held_off.patch changes the RTL, so the synthesised logic differs, and
synth/logic_cosim.py sizes the hd inverters at the cosimulated logic's boundary from it (90 MOS
calibrated, 72 MOS held off, with other drive strengths). ngspice draws each device's mismatch in
the order in which it instantiates the devices, so a different count of boundary devices hands the
converter's devices other draws, and sample k held off is another die than sample k calibrated.
That the draws move has not been shown by a run that prints one device's threshold in both copies.

Fix, not made yet: hold the calibration off without changing the devices of the deck, for instance
with boundary inverters that do not follow the synthesis, or a held-off copy that changes only a
connection. Until then the mismatch table compares different dies and shows nothing about the
technique; calibration_mismatch_table stays in signoff/pending.
