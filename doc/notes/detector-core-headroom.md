# Detector reference: headroom at ss_cold

## Cause
At ss, 1.7 V and -40 C the branch with the PMOS diode stacks VSG (about 0.8 V for pfet_01v8_lvt), the pair NMOS and VEB (0.83 V). The pair NMOS was left with 60 mV of VDS and went into triode, which opened a 10 to 15 mV offset between the emitters. Most of the ss_cold ratio error came from that offset.

## Fix
The mirror and pair were widened (W = 32, pfet_01v8_lvt / nfet_01v8_lvt) to run in weak inversion, and Q1 was made m=2 to lower VEB. The offset at ss_cold fell to about 9 mV. That is still the weakest point of the core, and a cascode-free error amplifier would be the next step if it matters. An NMOS-input error amplifier was tried in its place, but without compensation it oscillated together with the start-up, so it was dropped for this cut.
