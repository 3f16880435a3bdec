Range nodes floated after a large pulse
=======================================

Failure
-------
In the first version of the standing current, the standing share was
injected straight into each range node. After a 77 pC pulse the gate line
undershot for a few nanoseconds, the units drew less than the injection,
and the range nodes rose by up to 0.3 V with their cascodes off. The two
empty windows after the pulse then read 55 mV instead of 200 mV.

Cause
-----
A current source into the range node can only be balanced by the
pedestal share of the unit current, 0.1 uA a unit. Any dip of the unit
current below the injection is stored on the range node and drained back
at that small rate, over tens of nanoseconds.

Fix
---
The injection moved to the held cap. The cascodes now carry the standing
current too, and any short imbalance is simply integrated on the cap and
returned within the same window. The range nodes no longer float.
