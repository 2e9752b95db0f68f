# ts_unary_array layout

The unary array holds the seven 32-unit cells of ts_cell_unary in one block of 77.0 by 148.6 um
(11,444 um²). It is drawn by layout/ts_unary_array.tcl, which places the kit's Magic device
generators, wires them with painted metal and labels the ports. `make layout` writes
build/layout/ts_unary_array.gds and the LVS schematic, and `make layout-plot` writes the plot below.

![ts_unary_array](ts_unary_array.png)

## Floor plan

From the bottom edge up, the block contains:

- the switch row, with a group for each cell that holds the switch pair in its own n-well on nc,
  Mcon and Mcoff in an n-well on ncal, and Mdirp and Mdirn on the substrate;
- the outp and outn rails (metal 4, 1.5 um wide, 75.5 um long) between two vssa shields;
- a dummy row and four unit rows;
- the cascodes, seven rows of two 32 um fingers on each side of the middle;
- the calibration row, with seven copies of one calibration source for each cell (one for Mcal0,
  two for Mcal1, four for Mcal2, placed about the group's middle) over the selects Msel0 to Msel2;
- four unit rows and a dummy row.

Each unit row is one diffusion of 30 fingers of 8/2 um. The end fingers are dummies, and the 28 units
between them form 14 pairs that share a drain, so a shared source strip may lie between two cells but
a drain never does. The seven pair slots of the left half are mirrored into the right half, and the
four bottom rows are mirrored into the four top ones. The slot table in the script puts every cell
once into every half row, so each cell has four units in each row and the same centroid as the
others, and a gradient in either direction moves every cell's current alike. It also spreads each
cell over near and far slots. The mean square distance from the middle still differs by 27 % between
cells, which is the best that four rows of seven slots allow.

The dummy rows and the end fingers have their gate, source and drain on vdda. An n-tap runs between
every two rows and down both sides, and another above and below the cascodes, so that no p-diffusion
lies farther than 15 um from a tap.

## Wiring

A unit's drain goes to its cell's track (metal 2, seven tracks over each row), and a metal-3 line for
each cell collects the tracks of all eight rows and the cell's cascode strips. That line is the cell's
ns node. The cascode drains go down to the switch pair on a second metal-3 line for each cell, and ncal
goes down on a third.

The vbp gate contacts of each row join a metal-2 strap 1.4 um wide in every gap, fed from a metal-3
spine 2 um wide on the left. The vcp strap (metal 2) feeds three metal-1 lines through the cascode
gate contacts.

vdda reaches the sources through metal 5 (seven stripes 3 um wide and a bus at the top, where the
port is), a metal-4 stripe over each row, stacked vias and a metal-2 track in each row. Estimated
from the kit's sheet and via resistances, the drop from the bus to the farthest source is about
0.25 mV at 2 mA. Of this, 0.18 mV is along the metal-5
stripes from the top rows to the bottom ones, which every cell sees alike because it has the same
number of units in each row.

The rails run over the whole switch row, so every pair couples to them alike. The output strips of
the sign selects sit away from the next cell's switch, and the first cell gets copies of the strips
that a cell to its left would have. In the extracted netlist every cell's nc couples 2.53 fF to outp
and 2.64 fF to outn.

## Devices

| device | schematic | drawn | extracted |
| --- | --- | --- | --- |
| Msrc | 32 units of 8/2 um a cell | one finger a unit | 224 |
| dummy units | none | one finger each | 76 |
| Mcas | 4 of 32/0.5 um a cell | one finger a quarter, in two-finger devices | 28 |
| Mswp, Mswn | 2 fingers of 8/0.35 um each | one four-finger device a cell | 28 |
| Mcal0 to Mcal2 | 1, 2 and 4 copies of 0.42/8 um | one finger a copy | 49 |
| Msel0 to Msel2 | 0.42/0.15 um | one finger each | 21 |
| Mcon, Mcoff | 0.42/0.35 um | one two-finger device a cell | 14 |
| Mdirp, Mdirn | 0.42/0.15 um | one finger each | 14 |

The extracted netlist holds 454 devices. Each unit source is a device of its own with w = 8 and
l = 2 and no m, so that each draws its own mismatch. LVS drops the dummies, because all their
terminals are on vdda, but the simulated netlist keeps them.

## Ports

| port | layer | place |
| --- | --- | --- |
| vdda | metal 5 | bus along the top edge |
| vssa | metal 3 | spine on the right side |
| vbp | metal 3 | spine on the left side |
| vcp | metal 2 | right end of the cascode strap |
| swpN, swnN, calN, calbN | metal 2 | bottom edge, under cell N's group |
| step0, step1, step2 | metal 2 | left end of the calibration row |
| dirp, dirn | metal 3 | left end of the lines along the bottom edge |
| outp, outn | metal 4 | left end of the rails |

## Checks

The configuration signoff/ts_unary_array.toml runs DRC (the kit's KLayout deck and Magic's full
rules), LVS and extraction with capacitance only:

    make layout
    signoff run signoff/ts_unary_array.toml --only drc,lvs,pex,faults -j 2

| check | result |
| --- | --- |
| drc | no violation in either deck |
| lvs | 98 devices and 39 ports match |
| pex | 3433 fF of wiring capacitance |
| faults | unary_array_wrong_drain caught by LVS |

The planted fault (tests/faults/unary_array_wrong_drain.patch) is a slip in the slot table that
straps four pairs of cell 5 to cell 6. LVS reports cell 5's sources 192 um wide and cell 6's 320 um
wide instead of 256 um.
