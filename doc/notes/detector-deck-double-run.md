# Detector bench: measures reported as failed

## Cause
benches/detector.sp had a .tran line and also a `run` in its .control block. In batch mode ngspice ran the analysis twice. On the second pass the parameter measures were printed as "failed", and signoff treats a failed measure as a voided run.

## Fix
The deck now lets batch mode run the .tran once. Measures are .meas lines in the netlist, and the .control block only sets num_threads.
