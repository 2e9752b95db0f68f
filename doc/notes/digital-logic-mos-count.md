# Calibration logic is above its MOS target

## Cause

The target for ts_cal_logic was about 450 MOS. The first synthesis came out at 710 MOS. The flip-flops alone take most of it: the two-flop reset synchroniser, two flops per bit of c, a held copy of c for change detection and the class, six counter bits and a cal_done flop are 15 flops, or 396 MOS with the async-reset cells. ABC's default delay script added another 314 MOS of gates.

## Fix

We reduced it to 612 MOS without giving up any behaviour:

| Change | Saving (MOS) |
|---|---|
| cal_done decoded from the counter at 63 instead of a flop of its own | about 30 |
| counter cleared synchronously by the synchronised reset (dfxtp_1 instead of dfrtp_1) | 24 |
| the held copy of c also holds the class, so there is no separate class register | about 50 |
| ABC area script (`dc2; dch -f; map -a`) instead of the default | about 40 |

The target is still not met. The remaining gap is mostly the 14 flops. A further 52 MOS could be saved by holding the class in the second synchroniser stage and comparing it with the first, but then the change detection would see an unsynchronised value, so we did not do it.
