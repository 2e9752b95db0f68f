# ABC fails when no buffer cell is left

## Cause

The first Yosys script of ts_cal_logic excluded every cell above drive strength 1 and also `buf_1`, to keep ABC on small gates. ABC then stopped with `ABC failed with status B` before mapping anything, because its library must contain a buffer.

## Fix

`buf_1` stays available to ABC (synth/ts_cal_logic.ys). The filter only excludes drive strengths other than 1 and the large or special cells, so ABC still picks small gates and no buffer appears in the mapped netlist.
