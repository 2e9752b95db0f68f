# Detector reference: vref amplifier stability

## Cause
The amplifier that holds MNV's source at vtap was first built with no capacitor on its output (ngate). Its only pole there came from the gates of MNV, MNA and MNB, which is not far below the pole at vfb (1/gm of MNV with the pair's gate). At tt the loop phase passed 180 degrees before the 0 dB crossing (about 27 degrees of margin once unwrapped), the reference rang for 300 ns after start-up, and a version with shorter sinks (L=1) and a wider pair oscillated at ff_cold.

## Fix
A 15 um x 15 um MIM capacitor (CN) was placed on ngate to make it the dominant pole. The tail MPT was widened to W=96 to recover the slew rate that the capacitor costs during start-up. The margin is now 50 degrees at ff_cold and 59 to 68 degrees at the other locked corners. A 10 um x 10 um capacitor left 29 degrees at ff_cold, and 20 um x 20 um pushed the fast-ramp start-up to 426 ns at ss_hot.

At ss_cold the opened loop still shows a small gain peak (about 4 dB) near 100 to 300 kHz with a fast phase step. The closed loop settles without ringing there, but the peak has not been traced to a device yet.

With the W=64/L=1 pair and three times the MNV current, CN was kept at 15 um x 15 um. The pole at vfb moved up, and the margin is now 53 degrees at ff_cold and 61 to 65 degrees at the other locked corners.
