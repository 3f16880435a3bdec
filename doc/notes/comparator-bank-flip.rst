Range comparators decided on the bank they had just left
========================================================

Failure
-------
A held node that ended its window a little past vthr kept its range. In
the ``comparator_flip`` bench (three comparators on the real drivers and
bias, the bank flipped 50 ps after the clock rise, the newly held node 15
or 70 mV past vthr or 15 mV short of it, the other bank at reset), the
comparators as first built made these wrong decisions out of 18, every
one a missed overflow:

=========  ====  =====  =====
Corner     0 C   27 C   70 C
=========  ====  =====  =====
tt         11    12     12
ss_cold    0     0      5
ff_hot     12    12     12
=========  ====  =====  =====

In the channel at tt a 1.3 pC window ended its range-0 node 45.9 mV past
vthr and still read on range 0 at 631.5 mV, beyond the top of the window.
The calibration met the same miss: its search climbed to code 63, and the
empty windows then read 162.2 and 162.7 mV.

Cause
-----
Each comparator had one preamplifier tail, steered by the bank signal from
one bank's input pair to the other's, and one pair of PMOS diode loads.
While a bank integrates, its held node sits at reset, 600 mV above vthr,
so before the flip its input device carried the whole tail and the
reference load only its 1 uA bleeder. The flip comes about 0.2 ns after
the clock rise and the strobe 0.7 to 1.6 ns after it, which is not long
enough for the diode loads to come back from a split of several hundred
millivolts of the wrong sign, so the latch resolved on the old side. The comparator bench
had never flipped the bank before a decision.

Fix
---
Each bank has its own preamplifier with its own tail and loads, and both
run all the time, so the held bank's outputs have followed its node through
the window. The latch has one input pair per bank, and the bank signal
selects the pair by switching the latch's clocked tail, long before the
strobe.

A first cut with only that change was right at tt and ss_cold but flagged
nodes 15 mV short of vthr at ff_hot, 70 C (4 of 18). The idle pair's common
source node floats near 1.5 V, and when the strobe pulls the latch nodes
down the idle pair dumps that charge mostly into the reference side, since
its gates sit about 0.4 V apart. The outputs of the idle preamplifier are
now shorted, so its pair's gates are nearly equal and the charge divides
evenly. A PMOS short gated by the bank alone passed the bench but left the
idle pair split by 304 mV at the strobe at ss_cold, 27 C: it closed only at the
flip, and at ss_cold the outputs sit near 0.6 to 0.9 V, where a PMOS with
its body at vdd hardly conducts. An NMOS short fails the same way at
ff_hot, where the outputs sit near 1.2 V (offset 4.4 mV in the
``comparator`` bench there). The short is therefore a transmission gate, W = 6
for each device, closed while the bank integrates and also while it is
reset, so it is complete long before the next strobe. The comparator takes
the two reset enables for this. At the strobe the idle pair is then split
by 22, 17 and 9 mV at tt, ss_cold and ff_hot (27 C), and the held bank's
short has opened at the flip, from a split that already has the right sign.

Result
------
``comparator_flip``: no wrong decision at any of the nine corner and
temperature cases, and none in a scratch copy with the steps cut to 3 mV,
also at all nine. The latest decision comes 1.05 ns before the mux latches
the select (ff_hot, 0 C).

The ``comparator`` bench at tt, before and after: 0.066 and 0.114 mW a
comparator, so 0.14 mW more for the three; offset 2.4 and 0.1 mV (0.1 mV
at ss_cold and ff_hot too); the held cap's step at the bank flip -1.2 to
-1.6 mV and under 0.07 mV; decision time 0.17 to 0.34 ns and 0.22 to
0.41 ns, the latch tail now passing through the pair select.

In the channel bench on the mended circuit the 1.3 pC window reads on
range 1 at tt (175 mV, its range-0 node 37.4 mV past vthr) and at ff_hot
(179 mV, 41.7 mV past). At ss_cold its node ends 28.7 mV short of vthr on
the 1.44 pF held node and it rightly stays on range 0. At tt the empty
windows before the 77 pC charge now read 153.0 and 153.6 mV at the held
node. The search ends at code 54 there: in a scratch copy of the channel
bench run through calibration, the trial at code 54 ends 3.4 mV past vthr
and reads short, the one at code 55 ends 6.8 mV past and reads past, so in
the channel the range-0 comparator trips between those levels on bank A,
an offset the trim takes in. At ss_cold and ff_hot the trials at code 63
reach 579 and 418 mV below reset, short of vthr, and the search rightly
ends at the top code. Power at tt is 6.50 mW against 6.36 mW.
