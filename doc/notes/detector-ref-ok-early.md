# Detector reference: ref_ok before the reference is ready

## Cause
ref_ok was taken from oksense alone, which is a copy of the core current. It rose 12 to 23 ns after the supply reached 90 % on the fast ramp, while the amplifier had not started and vref was still at vdda.

## Fix
ref_ok is now a NOR of okbar and okamp. okamp is pulled up by MPK2 (a quarter of the core current) and pulled down by MNK, a copy of the vref sink on ngate with RK. MNK wins once the sink current is between 80 and 88 % of final, depending on the corner. The threshold margin was checked with MNK held in saturation, where MPK2 delivers 65 to 71 % of the MNK current at the locked corners and the supply and temperature extremes, before RK was lengthened by 1.23.

ref_ok now rises 43 to 82 ns after the supply reaches 90 % on the fast ramp, when the drop across RX is within about 15 % of final. Note that the NOR output can still glitch high for a few ns during the supply ramp, as the old inverter did, because okbar starts low. This happens before rst_n is released.
