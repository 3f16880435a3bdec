Unit saturation at 77 pC, attempt 1: bypass of the clamp-line resistor
======================================================================

Failure
-------
During a 77 pC pulse the units of the overflowed ranges left saturation: the
smallest Vds above Vdsat of a range-0 unit was -132 mV at tt, with the range
nodes 0.09 to 0.12 V above ``in`` against a unit Vdsat of 0.22 V at 64 uA.

Cause
-----
The clamp gates hang on ``gc``, which is fed from ``gcs`` through the 2.5 kohm
of ``Rdel`` and carries about 2 pF of clamp gates, so it lagged the gate line
by about 6 ns. When the overflowed range nodes crashed at the pulse edge, the
clamp gates pulled ``gc`` down a further 0.1 V.

Fix tried
---------
A MIM of 4 pF, then 8 pF, across ``Rdel``. The margin improved only to -92 mV
and -91 mV at tt, because ``gcs`` itself rises no faster than its 250 uA
pull-up can charge the extra capacitance.
