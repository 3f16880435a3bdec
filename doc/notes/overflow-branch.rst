Overflow branch collapsed at the 77 pC peak
===========================================

Failure
-------
An always-on overflow branch of 1/16 of each range's cascode width, on the
same gate, let the range-0 node fall to within 0.05 V of ``in`` during a
77 pC pulse. Range 0's units went into triode, their current moved to the
other units, and range 3 read 54% high.

Cause
-----
At 60 uA a unit the branch must carry sixteen times its own share, and in
strong inversion that costs four times its overdrive, about 0.5 V, not the
0.1 V that weak inversion would give.

Fix
---
Each range has a clamp four slices wide from vdd on its own line, 0.25 V
below the cascode line. In normal operation it carries well under 1% of
the range current, because it is 0.25 V short of conduction at every
current. When a cap overflows, the clamp takes the whole range current and
the node drops by only 0.13 to 0.2 V, so the units stay saturated.
