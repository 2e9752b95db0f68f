# Detector reference: resistor-only operating point

## Cause
The first ts_pnp_ref core was a Banba-style loop, where both emitters carried an R1 shunt and an NMOS pair forced them equal. At -40 C the loop settled with both pnp devices off and the current set by R1 alone (emitters at 0.57 V instead of 0.82 V). Because both branches then look like the same resistor, the pair is satisfied at any current. The start-up detector was satisfied too, since it watches only the total current.

## Fix
The R1 shunt was removed from the Q1 branch, so Q1 carries the whole branch current and branch two is R1 in parallel with R2 plus Q2. The branches no longer look alike when the pnp devices are off, so the only states left are zero current (which the start-up removes) and the intended one.
