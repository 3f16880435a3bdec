Pedestal, attempt 3: a longer calibration flip
==============================================

Failure
-------
At each inner boundary of a calibration trial the held node reads about
17 mV short of what the end of one window and the start of the next take
in normal operation, 51 mV over a trial at tt (the note on the calibration
landing high).

Cause
-----
During the flip bank A's line is off for only about 0.25 ns. We expected
that the line never fell below the boost's threshold, so that the cascode
came back late against the held-side injection.

Fix tried
---------
The flip resistor of the drivers (Rflip) at L = 3.6 um instead of 1.2 um,
which makes the flip about 1.35 ns long, so that bank A's line falls to
ground and restarts on its boost as at a window start.

Result
------
Scratch copy of the channel bench at tt, with the controller replaced by
fixed waveforms (one trial at code 32, the reconnect period, then ten
windows), through the real drivers:

=============================================  ========  =========
Figure                                         before    attempt 3
=============================================  ========  =========
four trial windows at the strobe               409.0 mV  405.2 mV
empty window at the sample, settled            137.0 mV  137.0 mV
=============================================  ========  =========

The line now falls to 10 mV and comes back on its boost, but the held-side
injection line only rises to 1.43 V in the flip, against vdd in a held
period, so it still comes back ahead of the cascode. The lost charge grows
with the flip, and the trial reads 4 mV less. The flip is only active in
calibration, so no other bench sees it. ss_cold, ff_hot and the channel
bench were not run. The change was reverted.

View
----
The scratch copy of the channel has the input stage and the splitter
extracted and every other block from its schematic.
