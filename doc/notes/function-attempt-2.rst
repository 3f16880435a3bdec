Function at ss_cold, attempt 2: longer steering slices
======================================================

Failure
-------
After the first attempt, window 2 of the channel bench at ss_cold (0.5 pC
on range 0) read 293.9 mV against 384.4 mV, 23.5% low; part of the loss was
charge left on the range node as it followed the held cap (the note on
range-node charge).

Fix tried
---------
Every steering slice, pad slice and dump slice at L = 0.25 instead of 0.15
(W unchanged, so the held node keeps its drains): at fixed current the
source moves 3.6 mV for a 300 mV fall of the drain at ss_cold, against
15 mV. The longer slices need 41 to 80 mV more gate-source voltage, so the
bank-line and dump-line followers Mfga, Mfgb and Mfgon are W = 27 instead of
50, which lifts the lines 65 to 81 mV (DC sweep of one follower at 150 uA)
and keeps the range nodes where they were: r0 at 0.681 V against 0.688 V at
ss_cold. The clamp line's follower and the clamps stay as they were. A first
run at L = 0.2 with followers of W = 33 went half the way.

Result
------
``signoff sim signoff/homrex.toml gain --corner CORNER --samples 0``,
``linearity --corner ff_hot`` and ``channel --corner ss_cold``:

=======  ==========================  ==============  =====  ==============
Corner   Figure                      attempt 1       L=0.2  L=0.25
=======  ==========================  ==============  =====  ==============
ss_cold  nominal ratio errors, %     6.1/3.0/14.2    4.0/   3.5/-1.7/11.8
                                                     -0.9/
                                                     12.8
ss_cold  injection margin, mV        75.1            63.9   58.3
ss_cold  window 2 (0.5 pC), mV       293.9           294.3  299.5
ss_cold  empty window after          140.2           133.5  134.6
         calibration, mV
ss_cold  channel bad windows         2               2      2
ff_hot   nominal ratio errors, %     3.3/10.6/29.1   1.3/   -1.8/4.4/16.3
                                                     7.8/
                                                     22.1
ff_hot   range-0 linearity, mV       1.53 (a)        0.80   0.48
ff_hot   range-0 headroom, mV        115.3           115.3  115.3
=======  ==========================  ==============  =====  ==============

(a) Measured before the first attempt; the linearity bench at ff_hot was not
run on it.

Window 2 now takes 165 mV of signal against 151 mV, but the trim lands the
pedestal 6 mV lower after calibration, so the window gains only 5.6 mV and
still reads 22% low. The first empty window after 77 pC still reads about
315 mV. The nominal ratio errors and the range-0 linearity improve at both
corners, which the note on range-node charge predicts.

These runs were made with the first attempt's held-side cascodes. When that
attempt was reverted (its note), the slices were kept on the W=1 L=0.5
cascodes, and the same benches gave:

=======  ==========================  ================  ================
Corner   Figure                      before attempts   slices kept
=======  ==========================  ================  ================
tt       nominal ratio errors        3.8/7.6/24.7%     0.9/4.6/18.9%
ss_cold  nominal ratio errors        5.7/2.3/13.2%     3.6/-1.6/11.1%
ff_hot   nominal ratio errors        3.0/9.5/27.7%     -2.5/3.7/15.7%
tt       range-0 linearity           0.61 mV           0.23 mV
ss_cold  range-0 linearity           1.02 mV           0.40 mV
ff_hot   range-0 linearity           1.53 mV           0.90 mV
ss_cold  injection margin            65.1 mV           51.7 mV
ff_hot   cancel error                -9.0%             -9.2%
=======  ==========================  ================  ================

The channel bench on this circuit counts one bad window at tt (the first
empty window after 77 pC, 313.5 mV; the one after it now reads 172 mV and
passes), six at ss_cold (every charged window 21 to 23% low on the 1.44 pF
node, window 2 at 304.9 mV against 307.5 mV needed, and the window after
77 pC) and one at ff_hot, where the trim lands the empty windows at 103 to
119 mV and one reads 108.6 mV; the window after 77 pC reads 115.5 mV there.

The change is kept.

View
----
The input stage and the splitter come from their extracted layouts
(capacitance only), every other block from its schematic.
