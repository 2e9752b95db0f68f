# Linearity bench: a full-scale step closed the last window

The first ramp ended with code 0 after code 255, so that the LSB driver had a crossing to close the
window of code 255. The full-scale fall starts about 0.2 ns before that crossing (the falling
driver outputs move first), and its start fell inside the window of code 255. The run at tt read a
DNL of -1.8 LSB at code 255 and bent every INL through the end-point line.

Fix: code 254 follows code 255, so the last window closes on a one-LSB step like every other. The
rerun at tt read a worst DNL of 0.23 LSB at code 33.
