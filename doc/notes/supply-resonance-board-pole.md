# Supply resonance: the fit picked the board's own ringing

ts_measure resonance first reported the complex pole pair with the largest residue over damping.
With two leaves in one domain (tried in the tank model while sizing) and the board source at
0.5 ohm, it reported 494 MHz with Q 3.5. That pair is the board's 200 pF ringing with its own
0.5 nH through the regulator's resistance. Seen through the pins it raises the die's impedance by
about 0.01 ohm against a peak of 1.3 ohm near 200 MHz, where the decoupling itself is overdamped.

Fix: a pair counts only if its own peak (residue over damping) is at least a quarter of the largest
impedance of the sweep, and with no such pair the network is reported as overdamped (Q = 0.5 at
the frequency of the peak). The peak impedance and its frequency are printed beside Q, so the
reading can be checked against the sweep.
