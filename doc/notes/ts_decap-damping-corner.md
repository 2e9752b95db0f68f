# ts_decap: the first damping resistor let Q reach 0.76 at ss_hot

The first leaf fed its 913 pF damped part through four res_generic_po of 48/11.15 um in parallel
(2.8 ohm at tt). The supply bench (extracted leaf, both domains) read Q 0.60 and 0.62 at tt with the
board source at 0 and 0.5 ohm, but 0.76 and 0.75 at ss_hot, where the resistor corner (+11 %) and
85 C (+5 %) raise it to about 3.3 ohm. With the 2 nH of pins and the 122 pF direct part, Q stays at
0.7 or less only for Rdamp between 2.1 and 3.15 ohm, and 2.8 ohm sat too close to the top of that
window. A lower resistance leaves the whole 1 nF ringing with the pins near 125 MHz, and a higher one
leaves the direct part ringing near 300 MHz.

Fix: Rdamp is now 2.55 ohm (four 96/20.3 um), in the middle of the window, so the corners span
about 2.2 to 3.0 ohm. The supply bench then reads Q from 0.50 to 0.68 over the four locked corners
at both board resistances, the highest 0.684 at ss_hot with 0.5 ohm (extracted leaf, `signoff sim
signoff/ts_decap.toml supply --corner tt,ss_cold,ss_hot,ff_cold --at rboard=0,0.5`). The
resistors were made longer as well as wider, so that their end contacts, which the kit's model
leaves out, add about 10 % instead of 18 %.
