Standing-current injection too soft for 4 uA a unit
===================================================

Failure
-------
With the standing current raised to 4 uA a unit and the injection sources
scaled by 4.44, every held cap ran down to about 0.45 V in each window. Sized
right, the same scheme would still have failed: a PMOS source at L = 1 that
carries range 0's 256 uA changes by 10 to 18 uS as the held cap falls, which
alone takes 10 to 15% off range 0's slope, and its switch left it with less
than its saturation voltage at the window start at ss_cold, where only 0.27 V
lies between vdd and vreset.

Cause
-----
All of the standing current went through the held caps, so the injection
into each cap had to match it to 0.25% while its drain swung over the whole
window and sat within 0.27 V of vdd. The scaled fingers were also 5.2 um wide
against 1.3 um in their diode.

Fix
---
The injection is split. 3.5 uA a unit goes into the range nodes and the dump,
whose voltage hardly moves, from sources at L = 1 with lvt cascodes on a fixed
line (``pcas``). Their diode sits inside its own cascode loop, so it sees the
same drain voltage as the sources (about 0.36 V at tt), and every finger is
the 0.5 uA finger of the diode. Only 0.5 uA a unit, plus the pedestal share,
still flows through the steering cascodes and is returned to the integrating
cap. Those held-side sources are at L = 4 and feed lvt cascodes that are also
the bank switches: their gate lines (``pqa``, ``pqb``) are pulled to vdd while
a bank is held and driven by lvt followers of one reference (``pfr``) while it
integrates. An always-on follower of the same kind (``pqon``) biases the
cascode in the held-side diode loop. The lvt diode ``Mhl`` at twice the
cascode density puts the held-side sources about 0.25 V below vdd.

We kept 0.5 uA a unit in the steering cascodes so that range 3's node still
settles within a few ns after a pulse. The split holds only while no unit
drops below 3.5 uA after a pulse, otherwise the range node floats as
described in the note on range-node float; with the present input loop the
units never fall below their rest current after a pulse.

The reference ``pfr`` carries 1 pF to vdd: without it, each line that turned
on pulled ``pfr`` down by 0.3 V and the held-side injection drifted by 1%
over the following window.

===============================================  ======  =======  ======
Held-side sources, smallest Vds above Vdsat      tt      ss_cold  ff_hot
===============================================  ======  =======  ======
over the gain bench from window 4                58 mV   51 mV    106 mV
===============================================  ======  =======  ======

The ss_cold figure is read from the waveforms only; the gain bench prints no
margin there because the input loop does not regulate at ss_cold. Over a
window the held-side injection into range 0 still rises by about 0.35% as the
cap falls (the cascode's drain-induced barrier lowering), which costs range 0
about 0.5% of its slope.
