# Model: a major carry is not the sum of its cells

The first model took every cell's switching charge from a block run in which that cell moved alone,
and added the charges of all cells that move at an edge. At tt in the 2 mA range its DNL read
+0.11 LSB at code 32 and up to +0.12 at the other major carries, against +0.065 LSB on the
transistor ramp of the same linearity run. The model error was 0.099 LSB at worst, at code 161,
and grew along the ramp.

The charges are taken against windows that start where the LSB driver's outputs cross, and a unary
cell's switch pair moves about 50 ps before that crossing. Alone, that head start puts 0.33 LSB of the
unary cell's turn-on into its first window, and the binary cells' turn-off takes 0.22 LSB out of
it. In a carry the two groups switch at the same edge, and the unary cell's head start over the
binary cells is about 8 ps shorter than in the runs where each moves alone. On 32 units that is
0.05 LSB.

Fix: the transient block run moves every unary cell on in the carry from code 32k + 31, as the
ramp does, and the unary cell's turn-on charge is what the carry adds to the binary cells' own
turn-off. The binary cells and the unary turn-offs are still measured alone. The same tt run then
reads a model DNL of 0.061 LSB against 0.065 LSB on the transistors, and a largest difference of
0.022 LSB (at code 16, a minor carry). The block runs got faster, because the run ends at
code 224 instead of going through 255.
