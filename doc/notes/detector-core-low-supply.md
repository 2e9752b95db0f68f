# Detector reference: core accuracy at low supply

## Cause
On the 10 us ramp at ss_cold the reference came within 1 % only 414 ns after the supply reached 90 %, once the amplifier tail had been fixed. The core was the limit. MN2 sits between pgate (vdda minus VSG of MP2) and emit2, and at 1.58 V it had 35 mV of VDS, so the emitters were 21 mV apart instead of 9 mV.

## Fix
MP1 and MP2 went to W=64 (L=2), which lowers VSG of MP2 by about 25 mV at ss_cold and leaves MN2 more VDS. MPT became L=1 and MPK W=32/L=1 so that their ratios to the mirror stay the same and pgate carries less gate area. The slow-ramp 1 % settling at ss_cold is now 227 ns.
