Loop margin reported for a loop that did not regulate
=====================================================

Failure
-------
The ``input_loop`` bench printed 113 to 134 degrees of phase margin at
ss_cold while ``in`` sat 100 to 230 mV below ``vref``, so the margin row
passed on a loop that did not work.

Cause
-----
The bench went straight to the ac analysis. A loop whose driver has
collapsed still has a small-signal gain, and its margin says nothing about
the circuit.

Fix
---
The bench now solves the operating point first, at rest, at every anode
current it measures and in calibration. It prints ``in_rest_error_mv``
(``in`` at rest minus ``vref``) and ``loop_devices_unsaturated``, the number
of cases in which a device of the loop (followers and their sources, pair
and tails, fold sources, cascodes, mirror, both driver followers and the
bias chain of the pull-down) has less than 20 mV of drain voltage beyond its
vdsat. If ``in`` is more than 5 mV from ``vref`` or any device is out of
saturation, the bench prints no margin and no recovery figure, so the rows
fail as not measured.
