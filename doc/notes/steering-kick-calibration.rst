Calibration trimmed a different pedestal from the one the windows read
======================================================================

Failure
-------
An empty window read about 86 mV more than a quarter of what the
calibration's four-window integration read, so the trim settled the
pedestal near 210 mV instead of 150 mV.

Cause
-----
When a bank's cascode gates fall at the end of its window, their drain
overlap capacitance (about 80 fF on range 0) takes charge off the held cap,
roughly 1.2 V times 80 fF. The rising edge at the start of the window is
absorbed by the reset switch, which is still closed, so every window carries
one falling kick. Calibration integrates four windows on bank A without
steering between them and sees that kick only once.

Fix
---
Each held cap carries a dummy transistor of half the cascode width, source
and drain on the cap, gated by the other bank's line. That line rises as
this bank's line falls, so the two charges cancel, and the kick no longer
depends on how many windows sit between two steering edges.
