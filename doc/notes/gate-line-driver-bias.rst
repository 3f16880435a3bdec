Input loop lost regulation at ss_cold
=====================================

Failure
-------
At ss_cold ``in`` rested at 26 to 162 mV (0 to 70 C) against a ``vref`` near
0.25 V. The pull-down level shifter of the gate-line driver sat on its sink
(``gop`` at 23 mV) and the lvt pull-down follower was fully on against the
native pull-up.

Cause
-----
The level shifter (native diode, lvt PMOS diode, L = 2 sink) hung from the
gain-stage output ``go`` and drew 30 uA from it. The mirror load of the
gain stage cannot deliver a dc current without an input offset, so a fixed
55 uA bleeder on the other side of the mirror balanced it. The balance held
only at tt. At ss_cold the PMOS mirror also needed 1.15 V of its 1.62 V
supply, the cascode under it left saturation, and the loop settled in a
state where ``go`` could not rise.

A telescopic gain stage with a plain PMOS mirror, which we tried next, kept
an offset of 7 to 34 mV at ff_hot: the diode side of the mirror sits at one
Vsg below vdd while ``go`` sits near 0.5 V, and at 1.98 V the difference in
drain voltage is about 0.9 V.

Fix
---
``go`` now drives gates only. The pull-down gate is shifted from ``go`` by
a native follower that copies the pull-up at one twentieth of its width and
the same current density, and by an lvt PMOS diode of the same kind as the
pull-down. The two followers and the two chain devices form a translinear
loop of one native and one lvt PMOS each, so the rest current of the
driver, about 440 uA, tracks within 15% over process, supply and
temperature.

The gain stage is a folded cascode. The lvt pair feeds PMOS fold sources,
and a wide-swing NMOS cascode mirror, biased by a resistor in its diode
branch, gives both mirror devices the same drain voltage. The PMOS cascode
gate ``vcas`` is made in the bias block by a PMOS diode at the cascodes'
current density under a resistor from vdd, so the fold sources keep about
0.25 V at every corner. ``in`` now rests within 1 mV of ``vref`` at every
corner and temperature.
