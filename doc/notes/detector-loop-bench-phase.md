# Detector loop bench: misleading phase margins

## Cause
benches/loop.sp printed 180 degrees for any loop that never reached 0 dB. That covered the comparators whenever they were saturated at the bench's operating point, and the reference core, which is a positive-feedback loop with gain below one. ngspice's cph can also start a loop at 360 degrees, which then reads as a margin above 360.

## Fix
The compare nodes of the comparators under test are held at mid-supply through a 1 GH inductor. The regulated cascode then runs in saturation as it does near the trip, while the node stays open at AC. Every negative-feedback loop must cross 0 dB (a missing crossing voids the run). Its phase is taken relative to the low-frequency value and wrapped below zero. The core loop is reported as ref_core_gain_margin_db (distance of its peak from 0 dB) and is left out of phase_margin_deg. The bench also measures the new vref amplifier loop.
