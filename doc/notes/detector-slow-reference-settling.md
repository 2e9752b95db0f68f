# Detector reference: slow settling after start-up

## Cause
On the 10 ns ramp the first core went past its final value by about 30 % and then needed 480 ns to come within 1 %. There were two slow nodes. The first was the NMOS mirror gate (22 units of W=2/L=4, about 1.6 pF, driven through 1/gm of the diode, tau near 160 ns). The second was the delta-VBE branch (Q2 with m=16 behind 1.4 Mohm of res_high_po, tau near 400 ns).

## Fix
The delta-VBE pair became Q1 m=2 and Q2 m=4 with R2 = 1070 um, and the NMOS sink mirror was later replaced by the vref amplifier. The core pair MN1/MN2 is kept at W=32/L=1, because W=64/L=2 delayed ref_ok by 100 ns.

## Status
The start-up was reworked later (see detector-startup-speed.md). On the 10 ns ramp the reference now reaches 90 % within 68 to 87 ns of the supply and 1 % within 136 to 191 ns at the locked corners.
