Boundary charge, attempt 1: make before break with a lift of overflowed caps
============================================================================

Failure
-------
The first build lost the 2.65 ns between the steering edge and the reset
release at every boundary (see the note on dead time at window
boundaries). A pulse centred on a boundary lost about a quarter of the
charge that fell into the gap.

Fix tried
---------
The fresh bank's reset is released at the clock rise, about 0.3 ns before
its steering edge, and an overflowed cap is lifted back to vreset in the
second half of its own window, so that no range node has to be restored
through the next bank.

Result
------
``signoff sim signoff/homrex.toml boundary --corner tt``: the pulses that
start at the clock rise are held within +0.9 to +1.3%, but a 0.8 pC pulse
centred on a boundary is held 7.3 to 7.9% low on range 0, in both
directions (A to B and B to A), and a 7 pC pulse 15% low on range 1. The
row asks for 1%.

View
----
The figures are from the transistors: the splitter from its extracted layout, the input stage and every other block from their schematics (the input stage was drawn later).
