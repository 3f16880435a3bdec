Gain ratios, attempt 1: equal held nodes and slopes per bank
============================================================

Failure
-------
With nominal devices the first build's ratio errors were +18.8, +26.3 and
+62.1% at tt, and over 30 mismatch samples gain_ratio_1 to 3 reached +31, +42
and +91% at three sigma.

Fix tried
---------
Equal held nodes of 1.228 pF (see the note on held-node capacitance), the
split and cascoded standing-current injection, clamps of two slices a unit
with none on range 3, and a gain bench that fits each range on each bank from
three charges inside its window and reports the worse bank.

================================  ============  ============  ============
tt                                gain_ratio_1  gain_ratio_2  gain_ratio_3
================================  ============  ============  ============
nominal devices                   +6.3%         +2.7%         +20.6%
30 samples, mean                  +6.4%         +2.7%         +20.5%
30 samples, sigma                 0.52%         0.89%         4.3%
30 samples, mean plus 3 sigma     +7.9%         +5.4%         +33.3%
================================  ============  ============  ============

Charge balance
--------------
For each range we integrated, over bank A's windows, the units' drain
current, the clamp, the range-side injection, the charge left on the range
node at the window end, the cascode's drain current and the held-side
injection, and took the step from the smallest to the largest charge as a
fraction of the range's nominal share of that charge step (tt, nominal
devices). The held drop over the net charge gives 1.228 pF on every range.

=========================  =======  =======  =======  =======
Share of the charge step   range 0  range 1  range 2  range 3
=========================  =======  =======  =======  =======
units, beyond the anode    -0.8%    +2.8%    +1.4%    +12.8%
clamp                      -1.8%    -2.2%    -4.6%    0
range-side injection       -1.0%    -0.4%    -0.1%    -0.2%
left on the range node     -1.6%    -0.1%    -0.1%    -1.9%
held-side injection        -0.7%    -0.1%    0        0
net onto the held cap      94.1%    100.1%   96.6%    110.7%
=========================  =======  =======  =======  =======

Range 3's unit figure is taken on a range-2 unit, which is clamped during
those windows, so it is approximate.

The largest terms come from the input stage. The units deliver more charge
than the anode gives because the overshoot pull-down on ``in`` sinks 4.8 pC
during a 69 pC window and 5.8 pC at 77 pC, and the calibration park path
another 0.3 pC; that charge also passes through the units and lands on the
held caps of every range in proportion to its share, so it raises the slope
of the ranges that are read at large charges. Range 0 also loses 1.6% to its
range node, which is still recovering at the window end because ``in`` and
``gl`` are 1 to 5 mV from rest 8 ns after the pulse.

Our own terms are the clamp leakage, which differs by range because range 2's
cascodes reach moderate inversion inside its window, and the injections.
These rise with the signal on range 0 by about 1.7% together, since the
injection references hold their drains at ``gl`` less a unit's gate voltage,
and ``gl`` rises with the signal.

The sigma of gain_ratio_3 is five times what range 3's single unit accounts
for. It does not follow the sample's pedestal or unit saturation margin
(correlations under 0.2). The likely source is the pull-down on ``in``, whose
onset is set by a 15 mV offset between two input-stage devices.
