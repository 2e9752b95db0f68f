# Waveform files: two time points printed as one time

In run U (`.ci/run` at fdc5568, package and ts_decap) the linearity ramp of tt, 1 mA, mismatch
sample 4 ended without a value: ts_measure refused its wave.txt because the time column did not
increase after 1.56755e-06 s (data row 41024). The file held two rows at 1.5675500000e-06 s whose
voltages differed in the ninth digit. ngspice had stepped from a source breakpoint at 1567.55 ns to
a point less than 5e-17 s later, and wrdata prints 11 significant digits by default, so the two
times read as one. The rows dnl_mismatch and inl_mismatch had no value there.

Fix: every deck that writes a waveform for the post-processing sets `numdgt=16` before wrdata, so
that each time prints with 17 significant digits, enough to tell any two doubles apart.
ts_measure still refuses a time column that does not increase. tests/test_decks.py holds every
waveform writer to it. The same sample, run again with
`signoff sim signoff/tinfoil_steer.toml linearity --corner tt --at range_ma=1 --samples 4 -j 5`
(run X, the tree of 8a1bc15 with this fix), reads a DNL of 0.298 LSB (code 128) and an INL of
0.268 LSB (code 127), and its samples 1 to 3 read the same figures as in run U.
