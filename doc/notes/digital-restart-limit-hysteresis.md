# Calibration logic: a restart limit and comparator hysteresis instead of a majority vote

A die whose sensed ratio sits within noise of a trip can toggle c[1:0] at random. A count that restarts on every move in its second half would then finish only after 32 quiet samples in a row, which at a coin toss each is a chance of 2^-32. Two remedies fit the 8 % margin: after at most two restarts the majority of the last 32 samples decides, or the comparators get hysteresis well inside the margin, so that a die at a trip does not toggle.

The majority logic worked and passed its benches, but every whole-circuit bench simulates the synthesised cells of ts_cal_logic, and the two counters made them much larger:

| ts_cal_logic | MOS | step bench at tt |
| --- | --- | --- |
| restarts without limit | 580 | 2.5 CPU min |
| two restarts, then the majority of each c bit over the last 32 edges | 942 | 4.0 CPU min |
| two restarts, class from the last held sample (first cut) | 654 | not run |
| the same, with the restarts counted in a two-bit thermometer (kept) | 648 | 2.3 CPU min |

The last figure comes from the step bench as it stands now, whose codes start earlier after calibration than in the runs above it, so it is not a like-for-like comparison with them. CI must stay within 200 CPU minutes, so the majority logic could not stay.

We kept the restart limit, which makes cal_done rise at the latest 191 edges after the release, and take the class from the last held sample of c. ts_rgc_comparator gained about 1.8 % of hysteresis for two devices in each comparator (see ts_rgc_comparator-hysteresis-tap.md), so a die at a trip holds its comparator output unless the noise on its sensed current spans that band. A die whose output toggles anyway still finishes within 191 edges, with one of the two classes that it sits between.

The restart flops can also be clocked by the fall of upper, with D tied high and an asynchronous clear from run, which gives 642 MOS. We kept the synchronous version, because the clocked-by-data flops would leave the restart logic out of STA for a saving of 6 MOS.
