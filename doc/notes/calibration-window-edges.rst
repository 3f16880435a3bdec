Calibration integrated four windows as one
==========================================

Failure
-------
The trim search integrated range 0 on bank A for 97.35 ns with a single
steering edge pair and one reset release, while a normal window integrates
between two steering edges and carries its own pair of kicks. Trimmed so
that four pedestals reached 600 mV, a window then read its share of every
per-window event once more, and the pedestal landed about 11 mV high.

Cause
-----
Every event that a window carries once (the steering kicks at both ends,
the reset release) entered the four-window calibration only once.

Fix
---
During a trial the controller raises ``toggle`` at the falling edge
before each of the three inner boundaries. The drivers turn that into a
0.45 ns flip of the bank line at the clock rise, so the steering moves to
bank B and back, make before break, and the calibrating cap sees the
falling and rising edges of four separate windows without a reset. The
charge that arrives while A is off, about 0.4 ns of pedestal current at
each inner boundary, goes to bank B; it makes the trimmed pedestal about
2 mV high by arithmetic (four windows less three 0.4 ns gaps against
four whole windows), which the pedestal row includes.
