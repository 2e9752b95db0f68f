* ts_unary_array: seven 32-unit cells, drawn in layout/ts_unary_array.tcl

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

.ends ts_unary_array
