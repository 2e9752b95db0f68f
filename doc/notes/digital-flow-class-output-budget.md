# Class outputs failed setup in the first flow run

## Cause

In the first run of the ORFS flow, the class outputs (class_code, cal_done, class_flag, slow, fast) had an output delay of half a period. At the ss_n40C_1v60 corner the path from the counter flops through the done decode and the output buffer takes about 2.7 ns after the clock reaches the flops, so setup failed by 0.37 ns (0.23 ns at ss_100C_1v60). The flow's repair only sized cells and could not close it.

## Fix

These outputs are static levels for the analog cells and no register outside samples them, so half a period was an arbitrary budget. They now have an output delay of 1.0 ns (synth/flow/constraint.sdc). The worst setup slack is then 0.05 ns at ss_n40C_1v60, on t_next to pulse_next, and hold slack is 0.14 ns at ff_n40C_1v95.
