Range-0 linearity at ff_hot, attempt 2: wider clamps on a diffusion offset
==========================================================================

Failure
-------
The range-0 deviation from the best-fit line was 2.57 mV at ff_hot against a
limit of 1.8 mV (0.74 mV at tt, 0.59 mV at ss_cold). The deviation is a bow
that is the same on both banks: each 0.08 pC step drops the held node by
30.0 mV at the bottom of the window and by 27.3 mV at the top.

Cause
-----
We made a charge balance on range 0's held node in a scratch copy of the
linearity bench at ff_hot, with the drain currents of the steering cascode,
the held-side injection, the range-0 clamp and the range-node injection
integrated over every window. The cascode's charge and the clamp's charge
bow in opposite directions by the same amount, and their sum is straight
within 0.3 mV (0.6 mV at the empty window). The held-side injection adds a
smaller bow of about 0.5 to 1.1 mV. With the clamp's gate tied to vss in the
same copy, the deviation fell to 0.31 mV and range 0's slope rose from 360
to 420 mV/pC.

The clamp is 0.24 V short of its gate line at ff_hot, against 0.27 V at tt,
because ``Rdel`` is a high-po resistor and comes out 12% low there. It leaks
4.2 uA at rest (0.8 uA at tt), and because it is in weak inversion its
current grows by e for about every 30 mV that ``r0`` falls. ``r0`` falls by 17 mV
during the largest pulse, as the cascodes need more Vgs, and stays 13 mV low
after it, since the cascode's threshold rises as its drain (the held node)
falls. The clamp then takes 11% of the first step and 21% of the last. The
same mechanism takes about 2 of the 4.9 uA by which the held node's discharge
slows between 1.3 and 0.97 V at ff_hot.

A narrower clamp or a larger offset alone cuts the leak but lowers the
overflowed range nodes at 77 pC by the same amount or more, and the
overflowed units already sit near the edge of saturation (the first attempt
and the third note on unit saturation).

Fix tried
---------
At 3.85 mA a clamp of twice the width needs 43 mV less Vgs (DC sweep of the
clamp device at ff_hot and tt), while in weak inversion twice the width
leaks twice as much, which 24 mV of extra offset makes up. So the clamps were
made four slices a unit (``Mk0`` to ``Mk2`` at W = 1280, 320 and 80 um), and
``Rdel`` became an n+ diffusion resistor of W = 1 um, L = 24.6 um. Its
temperature coefficient (+1400 ppm/K) makes up for its low corner, so at
100 uA it drops 0.290, 0.290 and 0.294 V at tt, ff_hot and ss_cold, where the
high-po resistor dropped 0.255, 0.224 and 0.285 V. ``Cgl`` was doubled to
8 pF with the clamp gates, so ``gc`` keeps its share of the gate line's step.

======================================  =======  =======  =======
Figure                                  tt       ss_cold  ff_hot
======================================  =======  =======  =======
range0_deviation_mv, before             0.74     0.59     2.57
range0_deviation_mv, attempt 2          0.49     0.65     1.23
======================================  =======  =======  =======

The gain bench with nominal devices, before and with the change:

======================================  ==================  ==================
Figure                                  tt                  ff_hot
======================================  ==================  ==================
unit_saturation_margin_mv               +6.9 / +13.0        -72.0 / -92.6
r0_headroom_mv                          172.1 / 171.6       123.4 / 100.4
r1_headroom_mv                          179.2 / 179.1       136.4 / 113.5
r2_headroom_mv                          205.9 / 211.4       170.5 / 158.6
r3_headroom_mv                          240.9 / 241.2       137.6 / 138.4
injection_margin_mv                     74.0 / 74.8         126.4 / 128.0
cancel_error_pct                        +0.90 / +0.90       -7.78 / -7.81
ratio1_error_pct                        +2.86 / +3.08       +2.87 / +2.23
ratio2_error_pct                        +7.38 / +8.17       +6.18 / +13.66
ratio3_error_pct                        +25.60 / +24.13     +37.02 / +29.11
======================================  ==================  ==================

The row is met at every corner, but the offset at ff_hot rose by 67 mV
against the 43 mV that the wider clamps save, so the overflowed range nodes
at 77 pC sit 23 mV lower there. Range 0's headroom fell to 100.4 mV, the
overflowed units went a further 21 mV into triode, and range 2, which takes
the current they lose, read 13.7% high instead of 6.2%. At tt the offset
rose by about 37 mV, and the units gained 6 mV of margin. The change was not
kept.

View
----
Linearity bench, ``signoff sim signoff/homrex.toml linearity --corner CORNER
--samples 0``, and gain bench with nominal devices, ``signoff sim
signoff/homrex.toml gain --corner CORNER --samples 0``. The input stage and
the splitter come from their extracted layouts (capacitance only), every
other block from its schematic. The charge balance and the clamp-off run are
scratch copies of the linearity bench at ff_hot with current probes on the
range-0 devices.
