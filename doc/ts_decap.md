# ts_decap: supply decoupling

ts_decap is the decoupling that tinfoil_steer carries inside the IP. It is one leaf with two ports,
vdd and vss, and it is placed once between vddd and vssd (Xdecapd) and once between vdda and vssa
(Xdecapa) in spice/tinfoil_steer.spice. It has one ground only, because two grounds that both tap
the substrate are joined by Magic's extraction and LVS could not tell vssa from vssd.

The leaf holds 1035 pF of thin-oxide nfet_01v8 in two parts:

| device | size | capacitance at tt | job |
| --- | --- | --- | --- |
| Mdirect | 192 fingers of 20/4 um, gate on vdd | 122 pF | delivers the charge of each clock edge |
| Mdamped | 1440 fingers of 20/4 um, gate on damp | 913 pF | holds the supply between edges, and damps the pins |
| Rdamp | 4 x res_generic_po 96/20.3 um in parallel | 2.55 ohm | from vdd to damp |

Source, drain and body of every finger are on vss, and the gates sit in inversion at the supply, so
each finger gives 0.634 pF (the kit's model at tt and 1.8 V).

## Sizing

The circuit draws its current in short pulses at the clock edges, and that charge must come from
inside the IP, because 2 nH of pins (1 nH in the supply and 1 nH in the ground) cannot deliver it in
a fraction of a nanosecond. benches/charge.sp runs the step bench's full-scale steps and integrates
the current in each supply pin from 0.2 ns before every clock edge to 2.3 ns after it, adding what
the decoupling gives up in that time. With both leaves and the array extracted
(`signoff sim signoff/ts_decap.toml charge --corner tt,ff_cold -j 2`), vddd supplies:

| clock edge | tt | ff_cold |
| --- | --- | --- |
| rising, code 0 to 255 | 1.16 pC | 1.22 pC |
| rising, code 255 to 0 | 1.15 pC | 1.20 pC |
| rising, code held | 0.23 pC | 0.25 pC |
| falling, data 0 to 255 | 0.47 pC | 0.49 pC |
| falling, data 255 to 0 | 0.53 pC | 0.54 pC |
| falling, code held | 0.27 pC | 0.28 pC |

vdda carries a steady 3.1 mA (3.15 mA at ff_cold) and less than 0.002 pC more at any edge, because
the cells steer their current between the outputs without changing it.

The direct part is what the edge sees first, so the fast droop is at most the charge over 122 pF,
about 10 mV for a full-scale change. The damped part is 7.5 times larger and refills the direct part
through Rdamp within a few hundred picoseconds (2.55 ohm with 122 pF is 0.31 ns), and it already
takes part in the edge itself, so vddd moves about half of that (see below). The analog domain draws
almost nothing per edge, but it gets the same leaf, since one leaf is the smallest unit and a
smaller second leaf would need its own damping.

## Damping

The decoupling and the pins form a resonant tank. With 1 nF across 2 nH and only the pins' 0.2 ohm,
it would ring near 110 MHz with a Q of about 7, and every clock edge would excite it. Rdamp in series
with the large part sets the damping. Its value is a compromise between two pole pairs: a lower
resistance leaves the whole 1 nF ringing with the pins near 125 MHz, and a higher one leaves the
direct 122 pF ringing near 300 MHz. In the tank alone (2 nH, 0.2 ohm, 122 pF and 913 pF, board
source at 0 ohm, the impedance fitted as ts_measure resonance fits the bench's sweep) Q stays at
0.7 or less for Rdamp from 2.1 to 3.15 ohm, and 2.55 ohm sits in the middle of that window.
res_generic_po moves by +11 % and -9 % over its corners and by 0.09 %/K, so the value spans about
2.2 to 3.0 ohm over the locked corners.

The resistors are long (20.3 um) and wide (96 um) so that the contacts at their ends add little.
The kit's res_generic_po carries no contact resistance, and with about 145 ohm a contact and
one contact row at each end, the contacts add roughly 0.25 ohm (10 %) to the 2.55 ohm that is
simulated. That is still inside the window.

The MOS cards of the kit set rgatemod, trnqsmod, igcmod and igbmod to 0, so a MOS capacitor
simulates with no gate resistance, no charging delay and no gate current. All the damping
therefore comes from Rdamp, and the fingers are kept short (L = 4 um) so that the channel's own
distributed resistance, which the model leaves out, stays small. The leakage of the 0.131 mm2 of
thin gate oxide in each leaf is not modelled by the kit and is not given here as a figure.

## Supply impedance

benches/supply.sp sweeps the impedance of each supply at the die through the package (the harness's
ts_package: board decoupling of 200 pF with 0.5 nH and 0.1 ohm, 1 nH and 0.1 ohm in each pin) with
both leaves in place. ts_measure resonance fits the sweep with a rational function and reports the
complex pole pair that raises the impedance peak, or Q = 0.5 when no pair does. The die's own
capacitance between the rails is not in this bench, so it gives the decoupling alone. Both domains
carry the same leaf and the same package, so their figures are equal.

The sweep with both leaves extracted, at the four locked corners and with the board source at 0 and
0.5 ohm (`signoff sim signoff/ts_decap.toml supply --corner tt,ss_cold,ss_hot,ff_cold --at
rboard=0,0.5 -j 2`), reads:

| corner | board source | resonance | Q | impedance peak |
| --- | --- | --- | --- | --- |
| tt | 0 ohm | 160.7 MHz | 0.502 | 2.59 ohm at 258 MHz |
| tt | 0.5 ohm | 314.3 MHz | 0.564 | 2.36 ohm at 310 MHz |
| ss_cold | 0 ohm | 264.1 MHz | 0.588 | 2.78 ohm at 273 MHz |
| ss_cold | 0.5 ohm | 320.6 MHz | 0.615 | 2.54 ohm at 317 MHz |
| ss_hot | 0 ohm | 284.2 MHz | 0.680 | 3.07 ohm at 286 MHz |
| ss_hot | 0.5 ohm | 327.8 MHz | 0.684 | 2.79 ohm at 329 MHz |
| ff_cold | 0 ohm | 126.3 MHz | 0.677 | 2.24 ohm at 210 MHz |
| ff_cold | 0.5 ohm | 132.0 MHz | 0.508 | 2.01 ohm at 280 MHz |

The rows supply_q_vddd and supply_q_vdda hold Q to 0.7 at both board resistances. The two ends of
the window show up as expected: at ss_hot, where Rdamp is highest, the direct part rings near
300 MHz, and at ff_cold, where it is lowest, the whole 1 nF rings near 130 MHz. Both are within
0.02 of the limit, so Rdamp has no room to move either way.

## Supply bounce and the output

benches/step.sp runs the whole tinfoil_steer behind the harness's package, with both leaves and the
unary array extracted. It steps the code from 0 to 255 and back in the 2 mA range, and ts_measure
step reads the settling of each step, the feedthrough in the updates that follow with no data
change, and the peak-to-peak bounce of each supply against its own ground over the whole window.
With the harness's board source of 0.5 ohm (`signoff sim signoff/ts_decap.toml step --corner
tt,ss_hot -j 2`, then `--corner ss_cold,ff_cold`) and once on a stiff board (`--corner tt --at
rboard=0`), it reads:

| corner | board source | settle | feedthrough | vddd - vssd | vdda - vssa |
| --- | --- | --- | --- | --- | --- |
| tt | 0.5 ohm | 1.68 ns | 0.148 LSB | 5.5 mV | 0.97 mV |
| ss_cold | 0.5 ohm | 1.95 ns | 0.135 LSB | 4.5 mV | 0.95 mV |
| ss_hot | 0.5 ohm | 1.96 ns | 0.127 LSB | 5.3 mV | 0.94 mV |
| ff_cold | 0.5 ohm | 1.51 ns | 0.173 LSB | 5.6 mV | 0.99 mV |
| tt | 0 ohm | 1.68 ns | 0.149 LSB | 5.8 mV | 0.97 mV |

Without the leaves, the same package let vddd bounce 71 mV and the feedthrough reach 3.6 to 8.2 LSB
(design review, case T1). Settling meets its aim of 2.5 ns at every corner, and the stiff board
changes nothing that matters, so the damping does not rest on the board source.

The feedthrough meets its row of 0.25 LSB but not the aim of 0.1 LSB. The largest disturbance
follows the falling clock edge of a quiet update by about 0.5 ns, when the latch drivers draw their
0.27 pC and vddd - vssd dips about 1.3 mV. The supply and ground pins have equal inductance, so half
of that dip shows on vssd against the board, and the switch that is on has its gate at vssd. A
smaller part follows the rising edge, where all four rails ring together against the board's ground
by about 5 mV, which decoupling between a supply and its own ground cannot reach. More direct
capacitance in the same area loses the damping, and eight times as much still leaves about 0.1 LSB
(doc/notes/ts_decap-feedthrough-aim.md). The aim needs less charge at the drivers' falling edge.

## Layout

layout/ts_decap.tcl draws the leaf with the kit's Magic generators (`make layout`). It places
seventeen rows of one 96-finger nfet_01v8 each, the two direct rows at the bottom and the fifteen
damped rows above them, with a substrate tap strip under every row and over the last one. A
metal-2 column over every source and drain strip carries vss down through all the rows and the taps.
Each gate contact pad goes up through via 1 and via 2 to a metal-3 strap along each edge of its row,
because first metal along 412 um would put close to 100 ohm in series with a row's 61 pF. The
straps of the direct rows meet the vdd rail on the left and those of the damped rows the damp rail
on the right. The four resistors sit side by side above the top tap, with their lower ends on damp
and their upper ends on vdd.

![ts_decap](ts_decap.png)

| port | layer | place |
| --- | --- | --- |
| vdd | metal 3 | rail on the left side |
| vss | metal 2 | leftmost column |

The drawn leaf measures 419.8 by 396.9 um, or 166,649 um2 (0.167 mm2), from the bounding box of
build/layout/ts_decap.gds. The gate area alone is 0.131 mm2, since 1 nF of thin oxide at about 8
fF/um2 takes that much, and the taps, the gate contacts and the resistors add the rest. The two
leaves take 333,298 um2 (0.333 mm2), about 29 times the unary array (11,444 um2), so the decoupling
sets the size of the IP. A MIM capacitor over the MOS rows would add about 2 fF/um2 in the same
area, which is the first thing to try if the area must come down.

## Checks

signoff/ts_decap.toml runs DRC (the kit's KLayout deck and Magic's full rules), LVS and the
capacitance-only extraction, and the supply and step benches with the extracted leaf at every
locked corner. Beside the locked settle row (4 ns) it holds the project's own rows, settle at most
3.0 ns and feedthrough at most 0.25 LSB, because the locked row alone passes with no decoupling at
all (3.41 to 3.86 ns, design review, case V1). The layout checks run with

    make layout
    signoff run signoff/ts_decap.toml --only drc,lvs,pex -v

and the rows with the simulations above. The whole configuration, `signoff run
signoff/ts_decap.toml -j 2` at commit 8e0c1a8, gives SIGNOFF PASS with the same figures, and the
table below comes from it.

| check | result |
| --- | --- |
| drc | no violation in either deck |
| lvs | 3 devices and 2 ports match |
| pex | 13,199 fF of wiring capacitance |
| supply_q_vddd, supply_q_vdda | met, at most 0.684 (ss_hot, board source 0.5 ohm) |
| settle (4 ns), settle_decoupled (3.0 ns) | met, at most 1.96 ns (ss_hot) |
| feedthrough_decoupled (0.25 LSB) | met, at most 0.173 LSB (ff_cold) |

Magic extracts each finger as its own transistor (1636 devices with the resistors), and
python/merge_parallel.py merges them into three instances (Mdirect, Mdamped and Rdamp with m equal
to their count) and keeps the three wiring capacitors, so each leaf adds a handful of elements to
every run.
