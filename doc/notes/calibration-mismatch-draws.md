# Mismatch table: the held-off copy was not the same die

`make calibration-effect PART=mismatch` runs the ten mismatch samples of the dnl_mismatch row with
the calibration on and held off, and puts each sample's worst DNL raw against calibrated.

## Failure

Run Y is that target with `--options ""` (the rows' own default tolerance) on the tree of
afd5d8b. Its held-off copy then came from a patch of rtl/ts_cal_logic.sv that set the step table
to zero. In the 1 mA range the table read a mean worst DNL of 0.194 LSB held off against 0.236 LSB
calibrated, and sample 4 read 0.132 against 0.298 LSB (code 128). A step of one unit, about 0.03
of a unit source's current, cannot move a carry by 0.17 LSB. The two ramps of sample 4 also
differed away from every carry: code 126 sat 0.43 LSB apart.

## Cause

ngspice draws a sample's mismatch for each device in the order in which it expands the instances.
The patched RTL synthesises to other logic, and synth/logic_cosim.py sizes the hd inverters at the
cosimulated logic's boundary from it: 90 MOS in the product, 72 MOS in that copy. Xlogic comes
before Xcore in spice/tinfoil_steer.spice, so every device of the converter core received other
draws, and sample k held off was another die than sample k calibrated.

Run AA shows it. It loads sample 4's deck (tt, 1 mA, seed 4) of each copy in ngspice 45 and
prints the delvto of single devices with `show ... : delvto`, with no analysis:

| device | calibrated | held off, RTL patch | held off, connection patch |
| --- | --- | --- | --- |
| xbias.xmgn1 (before Xlogic) | -6.228e-05 V | -6.228e-05 V | -6.228e-05 V |
| xcore.xbin0 source | 3.012e-03 V | 4.869e-04 V | 3.012e-03 V |
| xcore.xbin2 source | -6.162e-05 V | 1.164e-03 V | -6.162e-05 V |
| xcore.xbin4 source | -1.165e-05 V | 1.183e-04 V | -1.165e-05 V |
| xcore.xarray, device X2 | 6.005e-06 V | -4.773e-04 V | 6.005e-06 V |

## Fix

tests/calibration/held_off.patch now changes only connections. The core's pulse, step and
direction inputs are tied to vssd in spice/tinfoil_steer.spice, and the logic drives open nets.
The RTL, the synthesis and every instance stay as in the product, so each device gets the same
draw. tests/test_calibration_effect.py applies the patch to a copy and checks that every netlist
keeps its instances in the same order and that the RTL is untouched. The core then sees what the
RTL patch gave it: step, direction and pulse at zero.

Run AB is `python3 python/calibration_effect.py --part mismatch --variant held_off --options ""
--jobs 7` on the code of commit 8dbb886. The calibrated ramps of run Y stand, since the product's
netlists have not changed since afd5d8b. Away from the carries, the held-off and the calibrated
DNL of each sample now agree to within 0.016 LSB in all 20 ramps, and 19 of the 20 samples have
their worst code in the same place in both copies. In the odd one (2 mA, sample 3) the worst code is 128 when the step is
held off and 240 when it is on.

## What the table shows

| range | mean worst DNL, held off | mean worst DNL, calibrated | step's shift at codes 32k / 32k + 1 | raw DNL at the carries |
| --- | --- | --- | --- | --- |
| 1 mA | 0.246 LSB | 0.236 LSB | +0.016 / -0.014 LSB (sd 0.010) | mean -0.041, sd 0.116 LSB |
| 2 mA | 0.164 LSB | 0.169 LSB | -0.040 / +0.039 LSB (sd 0.011) | mean +0.044, sd 0.086 LSB |

The step moves every carry of every sample by about the same amount as on nominal devices (-0.032 to
-0.044 LSB at code 32k between the nominal tt ramps of run AB and run U, 2 mA), and against the sign
of the carries' mean raw error. So it takes out the error that all dies share. On one die, the
cells' current mismatch (sd 0.09 to 0.12 LSB at the carries) is two to seven times the step, so the
worst DNL of a sample moves by up to 0.06 LSB either way, and the mean worst DNL hardly moves. The
process class cannot see a die's mismatch, and this calibration is not meant to correct it.
