# Detector: supply sensitivity of the reference

## Cause
The core mirror (pfet_01v8_lvt, L=2, no cascode) and the NMOS sinks moved the reference current by about 1.2 % per 100 mV of supply. The sensor drive was that current times RX, so the sensed ratio moved by about 4 % between 1.7 V and 1.9 V at tt. On the 10 us ramp the reference also needed 610 to 690 ns after the supply reached 90 % to come within 1 %.

## Fix
The drive and the trip currents now follow vtap, a fixed fraction of VEB, through the vref amplifier (see detector-mismatch.md). A supply step still changes the core current, but VEB only moves by its logarithm. The ratio now changes by 1.9 % between 1.7 V and 1.9 V at tt, and on the 10 us ramp the reference is within 1 % when the supply reaches 90 % at tt, ss_hot and ff_cold. At ss_cold it still needs 374 ns (budget 320 ns after ref_ok, which is already high).
