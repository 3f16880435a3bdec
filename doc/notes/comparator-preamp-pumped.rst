Range comparator never flagged an overflow in the channel
=========================================================

Failure
-------
In the first channel run every window came out with range code 0, and the
calibration search kept every trial bit, although the held caps were well
below the threshold. The comparator on its own bench decided correctly.

Cause
-----
While a bank integrates, its held cap sits far above vthr, so the input
device of that side carries the whole tail and the reference side carries
none. When the strobe falls, the latch reset lifts the latch inputs to vdd
and couples that edge into the starved preamplifier load node, which then
has no current to come back down and sits near 2.25 V. At the next strobe
the latch resolved from that state instead of from the inputs.

Fix
---
A 1 uA bleeder from each preamplifier load node to ground, mirrored from the
comparator's own bias. The node now returns within a few nanoseconds, and
the offset is unchanged because both sides carry the same bleeder.
