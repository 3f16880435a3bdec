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

The same change in the scratch copy of the channel bench at tt (controller
replaced by fixed waveforms, one trial at code 32, then ten windows through
the real drivers):

=============================================  ========  =========
Figure                                         before    attempt 1
=============================================  ========  =========
four trial windows at the strobe               409.0 mV  387.6 mV
empty window at the sample, settled            137.0 mV  110.2 mV
four windows against four use windows          0.75      0.88
=============================================  ========  =========

The slope is gone, but the bank lines now carry twice the gate area and
turn on late. At every window start the held-side injection comes on about
a nanosecond before the cascode and lifts the held node to 1.40 V, and the
range node sits 11 mV lower, so the clamp takes 1.2 uA instead of 0.8 uA.
The empty window loses 22 to 27 mV and the trial still reaches only
about 520 mV at the top code, so the search would again end at code 63.
From the channel copy we predict about 148 mV at tt, set by the top code
rather than by the trim.

Side rows with nominal devices at tt (``signoff sim signoff/homrex.toml
gain --corner tt --samples 0`` and ``linearity --corner tt``) on the
changed schematic:

==========================  ==================  ==================
Row                         before              attempt 1
==========================  ==================  ==================
hold_cap_spread             0.11%               2.85%
r0 to r3 headroom           172, 179, 206,      171, 176, 194,
                            241 mV              227 mV
unit_saturation_margin      6.9 mV              7.9 mV
injection_margin            74.0 mV             74.2 mV
cancel_error                +0.90%              +0.76%
ratio 1 to 3 error          +2.86, +7.38,       +3.05, +3.83,
                            +25.60%             +21.93%
linearity                   0.74 mV             0.68 mV
==========================  ==================  ==================

The larger kick compensation caps and slice drains add 120 fF to the range-0
held nodes and about 90 fF to the others, so the held-node spread misses its
1% limit. The pads of ranges 1 to 3 would have to grow with them.

The channel bench at tt on the changed schematic (``signoff sim
signoff/homrex.toml channel --corner tt``) reads the empty windows at
138.6, 138.9, 145.3, 139.1 and 143.9 mV (the third is the window after
77 pC) with 34 calibration cycles, 6.21 mW and no bad window, against
167.6 to 253.6 mV and one bad window before. The figures lie where the
channel copy put the top code, so the trim most likely still ended there. The channel copy predicts the
other corners from a trial and a settled empty window at code 32:

==========  ==================  ===============  ===================
Corner      four trial windows  empty window     predicted pedestal
==========  ==================  ===============  ===================
ss_cold     469 mV (503)        124 mV (141)     155 to 160 mV (170)
ff_hot      -202 mV (10)        -60 mV (46)      below zero (85)
==========  ==================  ===============  ===================

(Figures before the change in brackets.) At ff_hot the slower bank line
lets the held-side injection run ahead at every window start, and the held
node ends each empty window above the reset level. ss_cold and ff_hot were
not run in the channel bench with this change.

The change was reverted.

View
----
The scratch copies, the gain and linearity benches and the channel bench
have the input stage and the splitter extracted and every other block from
its schematic.
