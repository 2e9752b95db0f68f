# Detector reference: slow start-up on the fast ramp

## Cause
On the 10 ns ramp the reference needed 207 to 333 ns to reach 90 % and up to 547 ns to come within 1 %. Three delays added up at ss_hot:

| Stage | Delay | Why |
|-------|-------|-----|
| Core start | about 90 ns | MST (W=0.42, L=4) pulled about 3 pF on pgate (MP1, MP2, MPK and the W=96 tail) |
| Amplifier slew | about 60 ns | ngate rose on the tail current into CN |
| vref node | tau near 96 ns | RX (about 75 kohm) against the gates of the W=24/L=8 sensors (about 1.3 pF) |

The vref node dominated, because MNV is a current sink, so vref relaxes with RX times its own capacitance whatever the amplifier does.

## Fix
MST became W=1, L=1, which starts the core in about 30 ns. The vref branch now runs three times the current: RX and RY went to W=2.85 (RX L=224.4, RY L=95.3, so the area and the matching stay as before) and MNV to 30 units, which keeps its current density equal to MNA and MNB. The vref time constant is now about 32 ns. The amplifier pair, the core mirror and MPT/MPK changed as well for headroom (see detector-amplifier-tail-triode.md and detector-core-low-supply.md).

The detector draws 0.123 mW at tt instead of 0.079 mW. A fourfold current gave 0.138 mW for about 15 % faster settling and was not kept.
