# ts_cell_unary: calibration devices of different widths did not scale

The first selectable step used three calibration sources of W 0.42, 0.84 and 1.68 um at L 8 um, meant as weights 1, 2 and 4. A DC run of ts_bias with those devices at the four locked corners gave 0.029, 0.042 and 0.065 of a unit's current at tt in the 2 mA range, a ratio of 1 to 1.4 to 2.2, because the narrowest device carries much more current per width than the model's wide bins. The smallest one also moved from 0.023 to 0.035 of a unit over the corners while the others moved less.

Fix: every branch is built from copies of one device (W 0.42 um, L 8 um), one, two and four of them, so the weights hold by construction. One copy carries 0.023 to 0.035 of a unit's current in the 2 mA range and 0.029 to 0.047 in the 1 mA range (0.029 and 0.038 at tt). The step goes into one output only, while an LSB moves a unit from one output to the other, so a step unit is half of that in LSB: 0.012 to 0.018 LSB at 2 mA. The spread over the corners is what the class and range table absorbs.
