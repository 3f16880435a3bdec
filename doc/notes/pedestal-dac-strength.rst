Pedestal below the DAC's reach with the 1 pF cap
================================================

Failure
-------
After the held caps became the 1 pF MIM of the specification, an empty window
read 115 mV on range 0 at mid code at tt. Calibration needs 150 mV, 31% more,
and the DAC reaches 25% either way.

Cause
-----
The held node is 1.228 pF rather than the 1.07 pF that the 12.8 uA pedestal
current was chosen for. At rest the clamps also take about 4% of range 0's
pedestal current and the standing-current cancellation about 4%.

Fix
---
The DAC's reference diode ``Mref`` is 77 um wide instead of 100 um, so every
branch runs 1.3 times its former current: 16.6 uA at mid code, 130 nA a code
step and a 65 nA half step. An empty window now reads 152 mV at tt and
140 mV at ff_hot at mid code.
