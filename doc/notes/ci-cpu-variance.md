# CI: the CPU total moved by 11 % between two runs of the same circuit

Two clean-clone runs of .ci/run on this machine, at commits e8a0386 and ffc4dee, with the same
circuit and only the README changed between them, took 196.3 and 218.2 CPU minutes (8 cores,
`time`). Run by run, the benches with the
calibration logic on transistors grew the most (function 2.9 to 3.6 CPU minutes, slowramp 4.6 to
5.6), while the linearity runs, whose logic runs through d_cosim, grew by 3 %. The first figure was
under the 200 minutes allowed, and the second was not.

Cause: each whole-circuit bench spends most of its time in the 64-update calibration count before
its first code, and with the logic on transistors that count is its largest cost. A total that
lands a few minutes under the limit on a good run does not land on a slow one.

Fix: the step and fullscale benches now run the logic through d_cosim as the linearity bench does,
with the same hd inverters at its ports. The pulse drivers latch the logic's outputs at the clock
edge, so the output waveform does not depend on the logic's internal delays. A step run at tt took
2.3 CPU minutes before and 1.0 after, and a fullscale run 3.3 and 1.4. The fullscale figures were
unchanged to five digits, and the step at tt read settle 1.582 ns against 1.568 ns and feedthrough
0.058 LSB against 0.063 LSB. Both posts now fail the run when cal_done has not risen before the
first code or when the ngspice log shows a fault of the cosimulated logic. The function, power and
slowramp benches keep the logic on transistors.

After the fix the clean-clone run at d923fb3 took 172.8 CPU minutes and 30.5 minutes on 8 cores.
The run at 243ad4b, which changed only documents, gave the same figures but took 280.1 CPU minutes
and 49.5 minutes. The same step deck, rerun alone on the idle machine, took 59.4 s of CPU at 16:40
and 109.0 s at 18:30 with almost no steal time, so the machine's speed moved by nearly a factor of
two and the work did not. A CPU total read on this machine must be read beside such a fixed deck.
