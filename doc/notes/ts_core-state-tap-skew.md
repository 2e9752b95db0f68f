# ts_core: the state tap for the logic skewed the unary drivers

With the static-output driver, the calibration logic first took the present thermometer state from the slave latch node yb (the same level as q). That node is small (about 10 fF), and the logic input on it slowed the unary slaves against the binary ones. In the reduced core deck at ss_cold the unary outputs crossed 44 ps after the LSB driver's, and the update of each major carry lost charge: DNL at code 32 read -0.23 LSB and at code 33 +0.29 LSB with the calibration off, against +0.05 and -0.05 once the tap was removed.

Fix: the state is taken from the driver's output q, which drives the 50 fF switch gate and hardly notices a small load. Every one of the twelve data drivers carries one hd inv_1 on q, and on the unary drivers that inverter sends the state to the logic (t_now_n). The logic's own inputs differ from bit to bit, and a load on q that differed between drivers would skew the carries again. The carry error of the reduced deck with the calibration off is then within 0.08 LSB at every locked corner in both ranges.

We also tried tying the binary cells' dummy switches to their common node instead of vdda, since a dummy at vdda loads its driver over more of the gate swing than a real switch. It made the binary drivers faster than the unary ones and the carry error larger (DNL -0.14 to -0.20 LSB at the carries, ss_cold), so the dummies stay at vdda.
