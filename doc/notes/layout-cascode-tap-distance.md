# ts_unary_array: the cascodes lay too far from a well tap

## Cause
The first full Magic check of the array reported LU.3 (p-diffusion farther than 15 um from an n-tap)
on the cascodes. They are 32 um fingers in a stack of seven rows, 15.7 um tall. The nearest taps were
the side taps and the one under the last unit row of the bottom half, because the gap between that row
and the stack had been left without a tap to make room for the vcp strap. The middle of a finger lay
more than 15 um from all of them.

## Fix
An n-tap now runs under the stack (in the gap above the last bottom row) and another over it. The vcp
strap moved above the lower tap, the stack moved up 0.2 um to keep its spacing, and the calibration
row and the top half moved up 0.4 um to fit the upper tap and the spacing of the p-tap to the well.
Both decks are clean, and the block grew by 0.6 um in height.
