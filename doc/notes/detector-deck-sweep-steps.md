# Detector bench: the slow sweep voided every run

## Cause
The hysteresis section of benches/detector.sp sweeps the sensed current slowly, which takes about a millisecond of simulated time against the 3 us that the bench ran before. The first version limited the step to a 2000th of the sweep (0.5 us). ngspice then stepped across the 2.8 to 3 us windows of the ratio averages, those measures found no points, and every run was voided. The trips were first read with `find v(sweep) at=rise_a_time`, which ngspice refused, because numparam takes the name of another measure in `at=` for an undefined parameter.

## Fix
The step limit is 100 ns, which leaves a few points in each averaging window. To keep the run short, the sweep runs from 0.97 to 1.05 of the trip current in 0.5 ms each way, and the trips are read with `find v(sweep) when v(hc0)='vdd/2'`. A run now takes about 6.4 CPU seconds against 1.6 before, and a call of the bench with its eight runs about 51 seconds.

The sweep is slow enough. In a scratch copy with a wider sweep (0.94 to 1.10 of the trip current, not kept), comparator A at tt read 1.90 %, 1.87 %, 1.79 % and 1.77 % of hysteresis with sweeps of 0.1, 0.2, 0.5 and 8 ms each way, and the bench itself reads 1.82 %. The comparator without the tap reads 0.009 % to 0.016 % at the four corners, which is the bench's own error. Its trips, and the falling trip of the comparator with the tap, sit about 0.4 % below the replica's trip current at every corner. That is the comparator's own offset, and the margins are taken against the measured trips.
