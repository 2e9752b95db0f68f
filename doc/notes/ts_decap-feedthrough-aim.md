# ts_decap: feedthrough stays above the 0.1 LSB aim

With the package and both leaves extracted, the step bench meets its rows at the four locked
corners, but the feedthrough (0.127 to 0.173 LSB) is above the aim of 0.1 LSB. The largest
disturbance sits 0.4 to 0.65 ns after the falling clock edge of a quiet update. At that edge the
latch drivers draw about 0.27 pC from vddd (charge bench, tt), and vddd - vssd dips about 1.3 mV.
Because the supply and ground pins have the same inductance, half of the dip appears on vssd as
seen from the board. The switch that is on has its gate at the driver's low level, vssd, so the
disturbance changes sign with the code (-0.15 LSB at code 255, +0.13 LSB at code 0, tt). A second,
smaller disturbance follows the rising clock edge by 0.06 to 0.2 ns, where all four rails ring
together against the board's ground by about 5 mV peak to peak. The decoupling sits between each
supply and its own ground, so it does not touch that common-mode ringing.

Two what-if runs at tt were made on copies of the leaf's schematic (`signoff sim
build/exp/CONFIG.toml step --corner tt --schematic`, copies not kept):

| leaf | direct | damped | feedthrough | vddd bounce | supply Q |
| --- | --- | --- | --- | --- | --- |
| as drawn (extracted) | 122 pF | 913 pF | 0.148 LSB | 5.5 mV | 0.50 to 0.68 |
| direct share doubled, same area | 244 pF | 791 pF | 0.112 LSB | 3.5 mV | up to 0.96 (ss_hot, board at 0 ohm) |
| direct share eight times | 976 pF | 913 pF | 0.100 LSB | 1.1 mV | not run |

Doubling the direct share within the same area brings the falling edge down, but with only 3.2 times
as much capacitance behind Rdamp the supply resonance is no longer damped (Q up to 0.96 at ss_hot
and 0.91 at ff_cold), so it fails its own rows. Eight times the direct share, which would almost
double the leaf, leaves 0.09 to 0.1 LSB at the rising edge from the common-mode ringing. The leaf is
therefore kept as drawn. The aim needs less charge at the falling edge in the drivers (their clkb
inverters and clocked slave devices) rather than more decoupling.