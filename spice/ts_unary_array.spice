* ts_unary_array: seven 32-unit cells with estimated wire loads

.subckt ts_unary_array vdda vssa vbp vcp
+ swp0 swn0 swp1 swn1 swp2 swn2 swp3 swn3 swp4 swn4 swp5 swn5 swp6 swn6
+ cal0 calb0 cal1 calb1 cal2 calb2 cal3 calb3 cal4 calb4 cal5 calb5 cal6 calb6
+ step0 step1 step2 dirp dirn outp outn

* cells
Xcell0 vdda vssa vbp vcp swp0 swn0 cal0 calb0 step0 step1 step2 dirp dirn outp outn ts_cell_unary
Xcell1 vdda vssa vbp vcp swp1 swn1 cal1 calb1 step0 step1 step2 dirp dirn outp outn ts_cell_unary
Xcell2 vdda vssa vbp vcp swp2 swn2 cal2 calb2 step0 step1 step2 dirp dirn outp outn ts_cell_unary
Xcell3 vdda vssa vbp vcp swp3 swn3 cal3 calb3 step0 step1 step2 dirp dirn outp outn ts_cell_unary
Xcell4 vdda vssa vbp vcp swp4 swn4 cal4 calb4 step0 step1 step2 dirp dirn outp outn ts_cell_unary
Xcell5 vdda vssa vbp vcp swp5 swn5 cal5 calb5 step0 step1 step2 dirp dirn outp outn ts_cell_unary
Xcell6 vdda vssa vbp vcp swp6 swn6 cal6 calb6 step0 step1 step2 dirp dirn outp outn ts_cell_unary

* estimated wire loads
* The array is about 120 um by 90 um: each output rail runs the full width in metal 3
* (about 0.04 fF/um with fringe), each switch gate line about 40 um from its driver,
* and the bias rails cross every cell.
Cwp outp vssa 12f
Cwn outn vssa 12f
Cwbp vbp vdda 20f
Cwcp vcp vssa 20f
Cgp0 swp0 vssa 3f
Cgn0 swn0 vssa 3f
Cgp1 swp1 vssa 3f
Cgn1 swn1 vssa 3f
Cgp2 swp2 vssa 3f
Cgn2 swn2 vssa 3f
Cgp3 swp3 vssa 3f
Cgn3 swn3 vssa 3f
Cgp4 swp4 vssa 3f
Cgn4 swn4 vssa 3f
Cgp5 swp5 vssa 3f
Cgn5 swn5 vssa 3f
Cgp6 swp6 vssa 3f
Cgn6 swn6 vssa 3f
.ends ts_unary_array
