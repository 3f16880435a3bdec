Boundary charge, attempt 2: longer steering cascodes
====================================================

Idea
----
The range node under a steering cascode moves with the held voltage, by
the held drop over the cascode's intrinsic gain. At 0.15 um that gain is
low, so a range node that fell with its held cap in one window is pulled
back up by the next bank's cascode, and that charge lands in the wrong
window.

Fix tried
---------
Every steering cascode at L = 0.3 um and twice the width (range 0 at
320 um), which keeps its Vgs and doubles its output resistance.

Result
------
``signoff sim signoff/homrex.toml boundary --corner tt`` in a scratch
copy: straddles -10.5% (A to B) and -9.6% (B to A), early pulses -2.9% and
-4.9%, range 1 -17.2%. Every case got worse, because the doubled gate and
junction capacitance of the cascodes slows the hand-over of the range
node. The change was not kept.

View
----
The figures are from the transistors: the splitter from its extracted layout, the input stage and every other block from their schematics (the input stage was drawn later).
