Pedestal, attempt 1: longer steering cascodes
=============================================

Failure
-------
The calibration trims the pedestal on four windows that read only about
three pedestals at tt, and one part of the deficit is the held node's
discharge slowing as it falls (the note on the calibration landing high).

Cause
-----
The range-0 cascode at L = 0.15 lets the range node fall 21.6 mV while the
held node falls 0.41 V, and the range-0 units and the clamp take the
difference from the cascode's current.

Fix tried
---------
Every steering slice (Mca0 to Mca3, Mcb0 to Mcb3), the dummy slices
(Mxa1 to Mxb3) and the dump slices (Mcd) at L = 0.3 and twice the width,
so that W/L and the slices' current density stay as they were, with the
kick compensation caps (Cka0 to Ckb1) at twice their area for the doubled
drain overlap.

Result
------
Scratch copy of the gain bench at tt (code 40, bank A integrating four
windows without reset, then the reconnect and a use window), run on the
modified netlist:

=============================================  ========  =========
Figure                                         before    attempt 1
=============================================  ========  =========
range node fall over the trial                 21.6 mV   5.2 mV
use window, gate open                          124.7 mV  102.4 mV
four trial windows                             453.4 mV  423.5 mV
four windows against four use windows          0.91      1.03
=============================================  ========  =========

The slope is gone, but the bank lines now carry twice the gate area and
turn on late. At every window start the held-side injection comes on about
a nanosecond before the cascode and lifts the held node to 1.40 V, and the
range node sits 11 mV lower, so the clamp takes 1.2 uA instead of 0.8 uA.
The empty window loses 22 mV and the trial still reaches only about
500 mV at the top code, so the search would again end at code 63. From
the baseline's offset between this copy and the channel bench (17 to
24 mV at code 63 with the half step) we predict 145 to 152 mV at tt, set by
the top code rather than by the trim.
ss_cold and ff_hot were not run, and neither was the channel bench. The
change was reverted.

View
----
The scratch copy has the input stage and the splitter extracted and every
other block from its schematic.
