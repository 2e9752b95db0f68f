# ts_latch_driver: the clock reached the switch gates

The first driver ended in a clocked set-reset latch whose pull-down stacks and precharge devices were gated by clk and sat directly on the switch gates q and qb. Every clock edge, with or without a data change, coupled through those devices onto the 19 gate lines and from there through the switches' gate-drain capacitance onto outp and outn. The step bench at tt showed about 0.5 mV (0.65 LSB) after each falling clock edge and 0.4 mV after each rising one, and the settle figure (3.40 ns at tt, 3.65 ns at ss_hot) was set by the falling-edge glitch, not by the step.

Fix: the slave latch now drives the switches through a static inverter pair, so no clocked device sits on a switch gate. The slave's set path is a pair of series pull-ups and its reset follows the other side, so its nodes y and yb cross high, and the inverters (strong nfet, 1.5 um against a 2 um pfet) turn that into outputs that cross low. The driver has 24 MOS, the budget. In a reduced deck of the core (bias, clock buffers, decoder, drivers and cells, no logic or detector; not kept) the largest disturbance in a hold without data change fell from 0.26 to 0.31 LSB to 0.02 to 0.03 LSB at the four locked corners. The whole-circuit step bench at tt then read settle 1.57 ns and feedthrough 0.056 LSB (2 mA, schematic).

The extra inverters cost CPU time: the reduced deck took 25 % longer to simulate.
