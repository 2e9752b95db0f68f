# ts_rgc_comparator: booster loop gain below unity at ss, low R and C, -40 C

Each comparator takes the sensed current through the cascode MC into its compare node. The booster MA senses the cascode's source (isense) and drives MC's gate (cgate), so isense is held one VSG of MA below vdda and the comparator shows a low input impedance to the sensor. How low depends on the booster's loop gain, which the loop bench reads at DC with the compare node held at mid-supply, where the comparator resolves.

## Cause
The first booster was MA (pfet_01v8_lvt, 2/1 um) loaded by a res_high_po of 0.35/100 um to vssa. A resistor load gives a gain of gm times R, and in weak or moderate inversion that is about the voltage across the resistor divided by n times kT/q. That voltage is cgate itself, which sits at vdda minus the VSG of MA and of MC. At ss, -40 C and 1.7 V both VSG are large and only 0.17 V is left, with low R the booster runs at 2.1 uA, and gm times R is 1.8. At the same time isense sits at 0.89 V, only 40 mV above the held compare node, so MC works near triode and passes only part of the booster's swing back to isense.

The loop bench and schematics of commit 9459de4, run with `signoff sim` at each corner and with an operating-point print added for cgate, gave these loop gains at DC:

| corner | comp_a | comp_b | cgate |
| --- | --- | --- | --- |
| tt | 8.1 dB | 8.3 dB | 0.57 V |
| ss_cold | -0.2 dB | +0.2 dB | 0.20 V |
| ss_lowrc_cold (crossing) | -4.3 dB | -3.8 dB | 0.17 V |

Below unity the loop bench finds no crossing and loop_margin has no value there. The detector still read slow, but the input was a plain cascode. The detector bench of commit a28596f, run on the old schematics, reads an input impedance at the trip of 5.5 kohm at tt and 2.8 to 11.4 kohm over the locked corners (8.4 kohm at ss_lowrc_cold).

## Fix
MA is now 3/2 um at 0.86 uA (tt) with an active load MNL, an nfet_01v8 of 2/4 um mirrored at half the current of the diode MNB (4/4 um). MNB is biased from vdda by RBB, a res_high_po of 0.35/600 um, so the symbol gets no bias port. The gain is now gm over the sum of the two output conductances, which does not depend on the voltage across the load once MNL is saturated. MNL is long and in weak inversion, so it stays saturated with cgate at 0.24 V (ss_lowrc_cold). The lower current also takes 40 to 50 mV off MA's VSG, which gives MC 80 to 100 mV at ss and -40 C.

The higher gain moves the loop's crossing up, so a MIM capacitor CC of 5x5 um (about 53 fF) on cgate sets the dominant pole. In a scratch copy of the loop bench without CC (not kept), the comparator loops crossed unity at 62 to 151 MHz with 16.0 to 25.5 deg of margin at tt, ss_hot and ff_cold.

Two of the loop bench's load copies (XMA_load, XMN2_load) had gate, drain and source tied together, which shorted the gate capacitance that they stand for. Every load copy now sits with the gate on the cut net and the source and drain following their true nodes through unity VCVS. With these copies and the new comparators, the vref amplifier read 41.9 deg at ff_cold, below the 45 deg of loop_margin. Two repairs were tried in scratch copies of the loop bench and the startup bench:

| vref amplifier compensation | margin at ff_cold | reference start-up at ss_hot |
| --- | --- | --- |
| CN 15x15 um on ngate | 41.9 deg | 89.1 ns |
| CN 24x24 um on ngate | 52.3 deg | 163.6 ns |
| CN 15x15 um behind RZ (res_high_po 0.35/20 um) | 62.6 deg | 109.1 ns |

RZ puts a zero near the amplifier's 0 dB crossing and keeps CN's size, so it was kept.

## Result
The locked corners come from `signoff sim signoff/tinfoil_steer.toml loop --corner tt,ss_cold,ss_hot,ff_cold` and the same for the detector bench, and the crossings from `signoff sim benches/crossings.toml loop --corner ...` and the same for the detector bench, with the ten crossings of the Makefile, all at commit a28596f on the schematic. Gains are at DC, margins are phase margins, and the input impedance is read at 1 kHz at the trip, where both comparators show the same figure.

| corner | gain c0 / c1 | margin c0 / c1 | vref amplifier margin | input impedance | detector margin | hysteresis c0 / c1 |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 38.4 / 38.5 dB | 78.5 / 78.4 deg | 70.8 deg | 256 ohm | 12.7 % | 1.60 / 1.59 % |
| ss_cold | 34.8 / 34.9 dB | 85.6 / 85.3 deg | 73.7 deg | 397 ohm | 29.4 % | 1.87 / 1.83 % |
| ss_hot | 38.6 / 38.6 dB | 77.1 / 76.7 deg | 72.3 deg | 510 ohm | 24.9 % | 1.70 / 1.69 % |
| ff_cold | 38.2 / 38.3 dB | 78.9 / 78.5 deg | 62.6 deg | 137 ohm | 13.8 % | 1.58 / 1.56 % |
| ss_cold_high | 38.0 / 38.1 dB | 81.0 / 80.6 deg | 72.4 deg | 302 ohm | 26.5 % | 1.72 / 1.69 % |
| ff_hot_low | 35.2 / 35.7 dB | 77.8 / 77.1 deg | 73.6 deg | 266 ohm | 14.6 % | 1.54 / 1.55 % |
| ss_lowrc_cold | 32.2 / 32.4 dB | 86.0 / 85.6 deg | 68.0 deg | 449 ohm | 42.5 % | 1.87 / 1.83 % |
| ss_lowrc_hot | 38.6 / 38.6 dB | 71.5 / 70.9 deg | 69.5 deg | 473 ohm | 39.1 % | 1.73 / 1.70 % |
| ff_highrc_cold | 38.1 / 38.3 dB | 82.5 / 82.3 deg | 71.6 deg | 151 ohm | 34.5 % | 1.57 / 1.55 % |
| ff_highrc_hot | 33.9 / 34.7 dB | 81.8 / 81.2 deg | 77.8 deg | 285 ohm | 40.5 % | 1.41 / 1.41 % |
| tt_cold_low | 37.2 / 37.3 dB | 82.8 / 82.7 deg | 70.6 deg | 207 ohm | 10.5 % | 1.76 / 1.73 % |
| tt_cold_high | 38.3 / 38.4 dB | 80.0 / 80.0 deg | 68.6 deg | 186 ohm | 12.8 % | 1.63 / 1.61 % |
| tt_hot_low | 38.0 / 38.1 dB | 77.3 / 77.1 deg | 72.5 deg | 336 ohm | 12.2 % | 1.62 / 1.61 % |
| tt_hot_high | 38.2 / 38.4 dB | 75.7 / 75.5 deg | 72.9 deg | 323 ohm | 10.2 % | 1.52 / 1.51 % |

The input impedance is about 20 times lower than before. The class is right everywhere. The two comparators add four MOS to the IP.
