# CI: about 130 speed-reference runs against 100

The clean-clone CI run at bf3daf3 took 212 CPU minutes, while ../shared/tools/speed-reference read
95 to 110 s in the same hour, so CI cost about 130 reference runs. The reference on an idle machine
reads 66.6 to 68.4 s, and a CPU total read on this machine moves by up to a factor of two with the
load on its other cores (doc/notes/ci-cpu-variance.md), so the experiments below are compared by
ngspice's own counts (accepted and rejected points, Newton iterations) as well as by CPU time.

## Where the time goes

One linearity run at tt in the 2 mA range (bf3daf3, ideal supplies, gear, `option acct` and
`rusage` in a copy of the deck) took 216.2 s user and 3.4 s system:

| figure | value |
| --- | --- |
| equations | 4687 |
| MOS devices | 833 (456 in the 19 latch drivers, 98 in the merged array, 48 in the decoder) |
| capacitors | 949, almost all of them the extracted array's wiring |
| accepted time points | 20691 |
| rejected time points | 3362 |
| Newton iterations | 108254, 5.2 for each accepted point |
| matrix load (device evaluation) | 154 s, 72 % |
| matrix factor | 27 s |
| matrix solve | 7 s |
| subcircuit and parameter expansion | 13.3 s |

The time step is set by the clock and data edges, which each need several short steps, and most
rejected points come from the local truncation error on small node charges right after an edge.
The device evaluation of the BSIM4 cards dominates, and it scales with the MOS count times the
iterations.

The whole CI at bf3daf3 was made up of about 28 linearity ramps (4 corners and both ranges,
the nominal runs with their block runs and the model, and the mismatch samples at tt) at 3.5 to
4 CPU minutes each, the function bench at four corners and its fault (about 7 CPU minutes each,
the logic on transistors), the slowramp bench at four corners (5 to 6 CPU minutes each), and the
short benches.

## Cuts tried and not kept

Each was run on the same linearity deck at tt, 2 mA, and judged by the rule that no figure may move
by more than 0.01 LSB.

| cut | CPU | counts | figures | kept |
| --- | --- | --- | --- | --- |
| trapezoidal integration | 173.7 s, -20 % | | DNL 0.1165 against 0.0654 LSB | no |
| `chgtol=1e-13` | 176.2 s, -19 % | 584 rejected, 75034 iterations | INL moved 0.014, settled DNL 0.013 LSB | no |
| `abstol=1e-10` | no change | 107656 iterations | | no |
| data edges on the falling clock edge (900 ns deck) | | iterations -2 % (48295 against 50047) | | no |
| a smooth B-source clock without breakpoints | | accepted points -38 %, iterations +7 % | | no |

The charge tolerance sets the rejections (the truncation error is judged against
reltol times the larger of the node charge and chgtol), so a larger chgtol removes most of them,
but the settled DNL moves with it.

## Cuts kept

- The slowramp bench stops 10 ns after cal_done rises, since the class is held from then on, and a
  run whose cal_done has not risen by 1 us after the release fails. At tt on the bf3daf3 harness
  the run took 181.6 s of CPU against 303.4 s for the deck that ran to 10.6 us, read on the same
  machine within the same half hour (-40 %).
- `make test` ends with the sign-off of every configuration instead of a separate run of the
  function bench at tt, which the sign-off runs again. That removes one function run (two ranges,
  about 400 s of CPU at tt).

## After the package and the decoupling

With the package in the harness and ts_decap in both domains, the same ramp at tt, 2 mA took
754 s user (`signoff sim signoff/tinfoil_steer.toml linearity --corner tt --at range_ma=2
--samples 0`, block runs and model included, machine loaded to about 6). The first 900 ns of the
same deck, run alone with `rusage all`, show where it comes from:

| harness | Newton iterations | time points | CPU |
| --- | --- | --- | --- |
| package and ts_decap | 112174 | 30737 | 291 s |
| the same with every package and board inductance at 1 fH | 50610 | 11142 | 141 s |
| the ideal supplies of bf3daf3 | 49942 | 11134 | 129 s |
| package and ts_decap, 10 ohm from vssa to vssd | 100992 | 27182 | 378 s |
| package and ts_decap, 100 ohm from vssa to vssd | 111621 | 30263 | 377 s |

The inductances alone set the extra cost: the time step follows the supply currents through the
pins after every edge, which the ideal supplies never had. The rails also carry a small ringing
near 14 GHz between the two domains (about 0.05 mV), but a tie between the grounds, which would
damp it, removes only a tenth of the iterations, so it is not the main cause. The other benches
grow in proportion: the function bench at tt (both ranges) from about 407 to 1249 s, and the
slowramp bench at tt from 182 to 426 s (548 s with the package and no decoupling).

## Status

Three attempts are recorded above (integration and tolerances, clock and data edges, the bench
cuts), and the limit of 100 reference runs is missed, so ci_cost stands in signoff/pending. The
next attempt goes at the time step through the pins: a package model whose inductance carries
its own loss at the frequencies that set the step, once it can be shown from a real package's data
that the figures of the rows do not move.
