Standing sink and injections tracked at typical only
====================================================

Failure
-------
The standing sink on ``in`` carried 92.6 uA of its nominal 115.2 uA at tt and
followed ``in`` with 43 uS, while the injections did not. Fingers 13% narrower
than their diode made up for the difference at tt alone, and the range-0
pedestal moved by 0.37 mV per mV of ``in``.

Cause
-----
The sink sits at the 0.2 V of ``in``, near the knee of an L = 2 device (its
current changes by about 0.2/V there), while the reference that set the
injections sat at 0.7 V. The kit also shifts the threshold of a device at a
corner by an amount that depends on its total width, so a reference of four
fingers drew 0.2 to 0.5% less a finger than the 128-finger sink at ss_cold
and more at ff_hot, even at equal drain voltage. Since the sink carries forty
times the pedestal current, 0.25% between the two is 10% of the pedestal.

Fix
---
The sink is now 64 copies of one 8 uA pair (W = 16, L = 2, nf = 2), and the
two injection references are copies of the same pair, so the kit gives them
the same corner shift. Their drains (``xref``, ``xhold``) sit under splitter
units biased at 4 uA with their gates on ``gl``, which holds them at the level
of ``in`` (within 2 mV at tt and 4 mV at ff_hot). Every PMOS finger, sources
and diodes alike, is the finger of its own diode, and the range-side diode sits
at the drain voltage of its sources.

The gain bench prints the sink current less 128/85 of the range injections, in
percent of the 12.8 uA pedestal current, at rest:

========  =======  =======  =======
Corner    tt       ss_cold  ff_hot
========  =======  =======  =======
error     -3.8%    --       -6.8%
========  =======  =======  =======

At ss_cold the input loop leaves ``in`` at 26 mV, where the sink is in triode,
so the bench prints no figure there.

Random mismatch is a different matter. The references are 32 and 64 um2
against 2048 um2 of sink, and their offset scales with the standing current
just as the tracking error does. Over 30 mismatch samples at tt the same
figure has a sigma of 51% of the pedestal current (from -95% to +118%), twice
the DAC's reach, so many samples would calibrate to a wrong pedestal. The
gain ratios do not see it, since they are slopes.
