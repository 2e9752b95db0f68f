# Linearity bench: the cosimulated logic lost its vvp in a folder with capitals

The first CI run of the model's commit cloned the project into a folder whose name held a capital
letter. Every linearity run failed: ngspice lowers the case of the path in the d_cosim model's
sim_args, could not open the vvp, and ran the ramp with the logic's outputs unknown, so cal_done
never rose. The step and fullscale decks passed, because signoff copies their vvp into the run
folder under a name of its own.

Fix: the linearity bench copies the vvp into its run folder and includes a copy of the cosim
netlist that names it by the relative path ./ts_cal_logic_cosim.vvp. The same tt ramp in a tree
under a folder with capitals then read the same DNL as before (0.065 LSB at 2 mA) and a model
error of 0.022 LSB.
