# Detector reference: amplifier tail headroom at ss_cold

## Cause
The first vref amplifier took vtap at 0.62 of VEB (0.50 V at ss_cold). The pfet_01v8 pair needs about 1.15 V of VSG there, so the tail MPT was left with 18 mV of VDS at 1.7 V and worked as a resistor. The amplifier gain then fell with the supply, and on the 10 us ramp the reference needed 1.7 us to come within 1 % at ss_cold.

## Fix
The tap was moved to 0.45 of VEB (R1A L=443, R1B L=362), and RY, RA and RB were scaled with it to keep the same currents. The tail now has about 0.18 V at ss_cold and 1.7 V.
