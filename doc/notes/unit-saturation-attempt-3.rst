Unit saturation at 77 pC, attempt 3: clamp line driven from the gate line
=========================================================================

Failure
-------
As in attempts 1 and 2, the overflowed units left saturation at the 77 pC
peak, and the range-3 clamp took 22% of range 3's own charge between 33 and
69 pC.

Fix tried
---------
A 4 pF MIM from ``gl`` to ``gc``, so the clamp gates follow the fast rise of
the gate line directly; clamps of two slices a unit instead of four, which
halves both their leakage and the load on ``gc``; no clamp on range 3, which
never overflows inside full scale at tt and ss_cold. The 4 pF loads ``gl``
through about 1 pF of clamp gates in series.

========================================  ======  =======  ======
Smallest unit Vds above Vdsat at 77 pC    tt      ss_cold  ff_hot
========================================  ======  =======  ======
range-0 unit                              -1 mV   +66 mV   -83 mV
range-2 unit                              +4 mV   +80 mV   -70 mV
========================================  ======  =======  ======

The ss_cold figures come with ``in`` at 26 mV, because the input loop does not
regulate there, and say little. This is the design as it stands.

The rest of the gap is the spread of the tracking followers. They are lvt
PMOS devices and sit 0.44 V above ``gl`` at tt, 0.29 V at ff_hot and 0.60 V
at ss_cold, so every range node moves by that much against ``in``. At ff_hot
the overflowed nodes end up too low for the units, and at ss_cold, once the
input loop regulates, the range nodes at rest will sit near 0.9 V, above the
0.75 V bottom of the window. The next step is a tracking level set by NMOS
devices matched to the cascode slices instead of the lvt PMOS followers.
