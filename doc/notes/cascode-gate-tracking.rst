Fixed cascode gate level lost the units' headroom
=================================================

Failure
-------
With the steering cascodes on a fixed gate level, the range nodes fell by
0.3 V between rest and the 60 uA a unit of a 77 pC pulse, and the units of
every range came out of saturation at the peak.

Cause
-----
The cascode Vgs rises with current over almost three decades. A gate level
that leaves the cascode saturated at the window bottom at rest cannot also
leave room under the node at the peak.

Fix
---
The bank lines and the always-on line are PMOS source followers of the
gate line itself, about 0.45 V above it. The cascode Vgs rises with current
as the units' Vgs does, so each range node stays near ``in`` plus 0.33 V at
any current.
