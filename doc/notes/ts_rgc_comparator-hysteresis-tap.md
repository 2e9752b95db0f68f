# ts_rgc_comparator: the narrow hysteresis tap did not track the cascode

The comparator gets its hysteresis from a tap MH beside the cascode MC. MH shares the gate (cgate) and the source (isense) of MC, so it carries a fixed share of the sensed current, and MS (gate on ybar) dumps that share to ground while the output is low. The compare node then sees only the rest of the current, so the output rises only once the sensed current exceeds the trip current by the tap's share. While the output is high, MS is off, the tap's drain rises to isense and MH carries nothing, so the falling trip stays at the trip current. The hysteresis therefore moves the rising trip alone, towards dies that should read high, and the detector bench counts their margin against it.

## Cause
The first taps used the minimum width of 0.42 um with a longer L to get about 2 %. Their share did not follow the 8 um wide cascode over the corners. A 2 ms sweep of comparator A with the real reference (a scratch copy of the detector bench's sweep with several taps side by side, not kept) gave these hysteresis figures in percent of the falling trip:

| MH W/L (um) | tt | ss_cold | ss_hot | ff_cold |
| --- | --- | --- | --- | --- |
| 0.42/1 | 2.96 | 2.26 | 1.96 | 4.38 |
| 0.42/1.5 | 1.86 | 1.54 | 1.31 | 2.60 |
| 0.42/2 | 1.04 | 0.93 | 0.73 | 1.27 |
| 0.6/2 | 1.80 | 1.92 | 1.96 | 1.74 |
| 0.7/2 | 2.00 | 2.26 | 2.12 | 1.96 |
| 1/2.5 | 2.00 | 2.52 | 2.11 | 1.97 |

Every 0.42 um tap spread by a factor of about two, with ff_cold the highest and ss_hot the lowest. At this width the kit's model moves the threshold with the corner differently from the wide cascode, so the share follows the threshold difference and not the geometry.

## Fix
MH is 0.6/2 um, which keeps the hysteresis within 1.73 % and 1.98 % at the four locked corners and within 1.75 % and 1.91 % for the typical die at -40 and 85 C and 1.7 and 1.9 V. MS is a minimum-size nfet_01v8, since it only switches the tap and its gate is the only load that it adds to ybar. The two devices add 4 MOS to the IP.

With the cut copy in benches/loop.sp given the same two devices, the comparator loops keep 72 to 151 deg of phase margin (67 to 164 deg without them), and the worst loop is still the vref amplifier at 46.5 deg at ff_cold.
