# Detector: the resistor corner does not cancel in the sensed ratio

The sensor's drive is set by the reference through res_high_po, the resistor that also sets the
reference's current. That cancels most of the temperature drift in the sensed ratio, but not the
resistor corner. The locked corners and the crossings do not show it: the crossings pair ss with low
resistors and ff with high resistors, which move the ratio away from the trips, and tt runs only
with typical resistors.

Run AG is the detector bench at typical transistors with the kit's crossed resistor and capacitor
corners, on the schematic of ts_pnp_ref, ts_pmos_sensor and both ts_rgc_comparator instances:
`signoff sim` of `benches/detector.sp` with a configuration that includes signoff/tinfoil_steer.toml
and adds tt_lowrc_nom (1.8 V, 27 C), tt_lowrc_cold (1.7 V, -40 C) and tt_highrc_hot (1.9 V, 85 C),
each with res and cap at the corner named and process_class 0, and the typical-range sweep of
-40 and 85 C at 1.7 and 1.9 V.

| resistors | supply, temperature | ratio against the slow trip (rising) | against the fast trip (falling) | class |
| --- | --- | --- | --- | --- |
| low | 1.8 V, 27 C | +0.86 % | 22.4 % below | typical |
| low | 1.7 V, -40 C | -0.23 % | 23.3 % below | typical (c0 came up high) |
| low | 1.9 V, -40 C | +2.55 % | 21.2 % below | typical |
| low | 1.7 V, 85 C | +2.31 % | 21.2 % below | typical |
| high | 1.9 V, 85 C | 27.6 % above | 1.83 % | typical |
| high | 1.7 V, 85 C | 24.8 % above | 3.88 % | typical |

With typical resistors the same bench at tt (run AG, `signoff sim signoff/tinfoil_steer.toml
detector --corner tt`) reads 12.7 % from the slow trip at 1.8 V and 27 C, 10.5 % at 1.7 V and -40 C,
and 10.2 % from the fast trip at 1.9 V and 85 C. At the same supply and temperature the low corner
lowers the sensed ratio by 9.7 to 10.5 %, and the high corner raises it by 9.3 % at 1.9 V and 85 C,
so the resistor corner does not cancel. At 1.7 V and -40 C with low resistors the ratio sits between
the slow comparator's falling trip (0.996) and its rising trip (1.014), inside its hysteresis: the
bench's c0 came up high and the class read right, and a die whose c0 comes up low reads slow. Which
part of the two currents does not follow the resistor is not traced.

Fix: none in the circuit. No row of the specification binds a crossed resistor corner, and a class
one off changes the one-update step by at most two step units. README and the datasheet say that
the resistor corner does not cancel and give run AG's figures.
