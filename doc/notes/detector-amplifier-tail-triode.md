# Detector reference: amplifier tail in triode at ss_cold

## Cause
With the pfet_01v8 pair at W=16/L=4 in strong inversion, VSG was 1.29 V at ss, -40 C. otail sat at 1.65 V on a 1.7 V supply, so MPT had 47 mV and worked as a resistor. The loop still regulated at DC, but after start-up vfb stayed 20 mV off vtap for about 100 ns and the 1 % settling at ss_cold took almost 300 ns.

Swapping in pfet_01v8_lvt did not work. Its VSG falls by about as much as VGS of MNV, so MPB (and MPA against the MNL mirror) was left with 0.15 V and the loop lost 15 to 30 mV of accuracy at tt and ss_hot.

## Fix
The pair stays pfet_01v8 with its body on otail, but at W=64/L=1 (same area, so the offset is unchanged). In weak inversion VSG is about 0.15 V lower, and MPT now has 0.2 V at ss_cold and 1.7 V. The static error between vfb and vtap is below 1.2 mV at every locked corner.
