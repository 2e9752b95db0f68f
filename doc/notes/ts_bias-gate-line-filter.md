# ts_bias: series resistor on the gate line

A res_high_po of 2 kohm was first placed between the reference diode and the gate line, as a filter against the bench's noise. It needed the iref pin and the gate line vbp to be two nets, and in the first DC run they differed by 2 mV at tt. That run also had a bench fault (two switch gates left on a floating node), and a later run of the resistor alone showed no leakage, so the drop was not traced further.

Fix: the resistor was removed, and the iref pin is the gate line itself. The 35 pF of source gates on that line already filter the bench's noise, and the cells and the reference halves now see the same gate voltage by construction.
