# Step bench: the settling window ran into the next data change

The first step measurement took the last out-of-band instant over the whole 20 ns hold of each code.
The bench changes the data on the falling clock edge 2.5 ns before the next step, and the drivers'
master latches couple about 1 mV into the output when all twelve data bits move together. The
measurement then read 18.4 ns at tt.

Fix: the settling time is taken within the update that follows the clock edge (--hold-ns 5), which
is what the settle row asks for. The falling clock edge inside that update still disturbs the
output by about 0.35 mV (0.45 LSB) without any data change, and that sets the figure, 3.4 ns at tt.
