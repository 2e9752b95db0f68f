# Detector: sensed ratio spread from mismatch

## Cause
A fixed-seed mismatch run of 10 samples at tt (benches/detector.sp with MC_MM_SWITCH=1, seeds 1 to 10) spread ratio_a from 0.99 to 1.27 around a nominal 1.14, and seed 9 read fast at tt. The sensor drive (vdda minus vref) was a copy of the core current through two mirrors and RX, so every mirror error reached the ratio about five times larger. The worst contributor was the pfet_01v8_lvt copy MP3 in weak inversion (sigma near 3 % of current), followed by the W=1/L=2 sink units and the W=4/L=2 sensors.

## Fix
The drive no longer goes through a current mirror. A tap on R1 gives vtap (about 0.45 of VEB), and an amplifier (MPA/MPB pair, W=16/L=4) holds the source of MNV at vtap, so the current through RY flows unchanged through RX. The drive is then vtap times RX/RY, set by two wide res_high_po resistors (W=1.41) and the amplifier offset. The trip sinks MNA and MNB share the amplifier output and carry vtap across their own resistors RA and RB, so their errors appear once and not five times. The sensors became W=24/L=8.

The same 10 seeds now give ratio_a 1.136 to 1.178 (sigma 1.2 %) and ratio_b 0.857 to 0.891 (sigma 1.3 %), and every sample reads typical with at least 10.9 % margin. The trip currents spread by 0.6 % (sigma), which includes the shared vtap error.

After the start-up rework (wider core mirror, W=64/L=1 amplifier pair, 30 MNV units) the same 10 seeds give ratio_a 1.130 to 1.161 (sigma 0.85 %) and ratio_b 0.858 to 0.884 (sigma 1.0 %), with at least 11.6 % margin.
