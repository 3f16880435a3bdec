Splitter taps too far from the middle rows
==========================================

Failure
-------
The first drawing of the splitter array had only the substrate tap ring.
Magic's full rules reported 320 errors of latch-up rule LU.2 (n-diffusion
within 15 um of a p-tap) on the units of the inner rows.

Cause
-----
At a row pitch of 14.6 um the two middle rows lie about 50 um inside the
ring, and only the outer rows are within reach of it.

Fix
---
A tap strip, 0.5 um of p+ diffusion with contacts and li, runs between
every pair of rows under the gate tracks and joins the ring at both ends.
Every unit's diffusion is now within about 7 um of a tap. The pitch, the
area and the wiring did not change.
