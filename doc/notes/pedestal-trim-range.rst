Pedestal outside the DAC's reach
================================

Failure
-------
With the kick compensation in place, an empty window at mid code read about
70 mV, and the calibration ran every trial bit up to the top code and still
ended near 120 mV.

Cause
-----
The standing sink on ``in`` sits at only 0.17 to 0.23 V of drain voltage and
delivers about 0.72 uA a unit instead of 0.9, while the injections, whose
drains sit on the held caps, deliver their full share. On top of that the
overflow clamps leak about 3.6 uA into the range-0 node at rest.

Fix
---
The injection fingers are 13% narrower than the diode that sets them, which
brings the mid-code pedestal near 150 mV at typical. The trim tracks neither
the sink's drain voltage nor the clamp leakage over corners; that is left to
the corner work.
