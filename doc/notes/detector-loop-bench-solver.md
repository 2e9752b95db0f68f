# Detector loop bench: false gain peak from the sparse solver

## Cause
After the ref_ok NOR was added to ts_pnp_ref, benches/loop.sp reported -154 degrees for the comparator A loop at ss_cold. The loop gain showed an 84 dB peak near 100 kHz and a 0 dB crossing at 9.9 GHz. The operating point was unchanged, and the peak vanished when the two NOR devices were removed from the copy of the reference feeding comparator A. ngspice's default sparse solver was losing accuracy on the 1 F and 1 GH elements of the bench.

## Fix
The deck selects KLU (`option klu`). The comparator A loop then peaks at 0.74 dB with a margin of 162 degrees, as before.
