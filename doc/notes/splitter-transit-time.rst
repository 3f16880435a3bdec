Splitter too slow at the pedestal current
=========================================

Failure
-------
With only the 12.8 uA pedestal current the 128 units run at 0.1 uA each. A
0.5 pC charge then reached the held caps only one third inside its window,
and the rest arrived over the next two windows. A faster or stronger input
loop did not help.

Cause
-----
Once the loop holds ``in`` still, the drain current of a unit follows the
anode current with the time constant Cgs/gm of the unit itself. For a
25 um2 unit this is about 20 ns at 0.1 uA and 2 ns at 1 uA (operating-point
values at tt: 47 fF and 2.4 uS, 78 fF and 40 uS). The charge that charges
the units' gate-source capacitance comes from the gate-line driver, not
from the ranges, and is only paid back at that rate.

Fix
---
A standing current of 115.2 uA is sunk from ``in``, so every unit runs at
1 uA at rest. The standing share of each range is cancelled at the held
cap of the integrating bank by a matched injection of 0.9 uA per unit,
steered away while the bank is held. The dump takes its share through its
cascodes to vdd. The injection and the standing sink are mirrored from the
same reference, because a 1% ratio error moves the range-0 pedestal by
about 14 mV before calibration.
