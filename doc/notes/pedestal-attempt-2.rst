Pedestal, attempt 2: longer steering cascodes with a stronger line boost
========================================================================

Failure
-------
Attempt 1 removed the slope but slowed the bank lines, so the window
starts changed and the empty window lost 22 mV.

Cause
-----
A bank line with twice the gate area of the first attempt's slices comes
up on the 1 mA boost in about twice the time, while the held-side
injection line is as fast as before.

Fix tried
---------
The slices at L = 0.3 and 2.6 times their width (W/L 1.3 times the
original, which brings the range node back to its level at rest), the
kick compensation caps at 2.6 times their area, the line boosts (Mbsta,
Mbstb) and the line pull-downs (Mpda, Mpdb) four times as wide, and the
boost NAND gates twice as wide.

Result
------
Same scratch copy of the gain bench at tt, code 40:

=============================================  ========  =========
Figure                                         before    attempt 2
=============================================  ========  =========
range node fall over the trial                 21.6 mV   3.5 mV
range node at rest                             606 mV    605 mV
use window, gate open                          124.7 mV  115.6 mV
four trial windows                             453.4 mV  356.1 mV
four windows against four use windows          0.91      0.77
=============================================  ========  =========

The faster line now overshoots. At every window start the held node first
jumps 58 mV upward, and at each inner flip of the trial the node is lifted
instead of taking the start's extra charge, so the trial reads much less
than before. The search would end at the top code with 160 to 165 mV
predicted at tt in the same way as for attempt 1, again set by the top
code. ss_cold, ff_hot and the
channel bench were not run. The change was reverted.

View
----
The scratch copy has the input stage and the splitter extracted and every
other block from its schematic.
