# Model agreement: the transistor ramp carries the package and the block runs do not

With the package in the harness (1 nH and 0.1 ohm in every supply and ground pin, no decoupling
inside the IP yet), the nominal linearity run at tt misses the model agreement row:

| range | DNL | settled DNL | model DNL | model error | worst code |
| --- | --- | --- | --- | --- | --- |
| 1 mA | 0.238 LSB | 0.059 LSB | 0.066 LSB | 0.271 LSB | 32 |
| 2 mA | 0.147 LSB | 0.047 LSB | 0.076 LSB | 0.174 LSB | 32 |

At ss_cold in the 1 mA range (run T, `--corner ss_cold --at range_ma=1` at commit 3eb4b86) the DNL
reads 0.270 LSB at code 32, the settled DNL 0.032 LSB and the model error 0.284 LSB at code 32.

Run P is `signoff sim signoff/tinfoil_steer.toml linearity --corner tt --samples 0 -j 1` on the
tree of commit e1d79f6 (schematic with the extracted array, package without decoupling). Run M,
on the ideal supplies, read DNL 0.059 and 0.065 LSB and a model error of 0.027 and 0.022 LSB.

The transistor ramp now shows a pattern the model lacks. Codes in which many binary cells move
(4, 8, 16, 24, 32, 40, 48) read low and the code before them high, by up to 0.24 LSB at code 16
in the 1 mA range, and the sign turns over near mid-scale (code 240 reads +0.20 LSB). The settled
DNL stays at 0.06 LSB, so the error is charge delivered during the transitions, not a static
level. The block runs feed ts_core through 0.5 ohm into 200 pF with no pin inductance, so they
see no bounce and the model cannot follow it.

That the bounce makes the pattern is likely, given the supply spikes of the step bench with the
package, but no run here has shown it. The on-chip decoupling is the fix, and the model
agreement row is to be read again once it is in the harness.

## With the decoupling

With ts_decap in both domains the row is met again. At commit b198af6
(`signoff sim signoff/tinfoil_steer.toml linearity --corner tt,ss_cold --at range_ma=1 --samples 0
-j 2`) the model error reads 0.108 LSB at tt and 0.089 LSB at ss_cold in the 1 mA range, and the
DNL 0.085 and 0.091 LSB. In the 2 mA range at tt (the same circuit merged for a trial) the DNL reads
0.057 LSB, the settled DNL 0.043 LSB and the model error 0.064 LSB. The decoupling brought the row back, which points at the supply bounce through the pins, and the
row came off signoff/pending.
