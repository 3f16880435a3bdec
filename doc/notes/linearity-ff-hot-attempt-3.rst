Range-0 linearity at ff_hot, attempt 3: clamps of three times the width
======================================================================

Failure
-------
As in attempt 2, range 0 bowed by 2.57 mV at ff_hot, against a limit of
1.8 mV, because its overflow clamp leaks in weak inversion and takes a
growing share of the signal as ``r0`` falls. The second attempt cut the bow
to 1.23 mV but lowered the overflowed range nodes at 77 pC by 23 mV at
ff_hot.

Cause
-----
The wider clamp has to buy back, in overflow Vgs, what the offset costs.
With four slices a unit the clamp saves 43 mV at 3.85 mA, while the
diffusion offset is 67 mV larger than the old one at ff_hot.

Fix tried
---------
The same diffusion ``Rdel`` (W = 1 um, L = 24.6 um), with clamps of six
slices a unit (``Mk0`` to ``Mk2`` at W = 1920, 480 and 120 um), which need
66 mV less Vgs at 3.85 mA at ff_hot and 64 mV less at tt (DC sweep of the
clamp device). ``Cgl`` went to 12 pF with the clamp gates. In the circuit
``gc`` sits 0.310 V below ``gcs`` at tt and 0.308 V at ff_hot, and range 0's
clamp leaks 1.85 uA at rest at ff_hot (4.2 uA before) and 0.5 uA at tt (0.7
to 0.9 uA before). A charge balance at ff_hot as in attempt 2 shows the
clamp's share of the bow cut to about two thirds of what it was. The
held-side injection's share, about 1 mV at the empty window and 0.5 mV at
the top of the window, is unchanged.

With the supply ramped over 100 ns (scratch copy of the linearity bench at
tt), ``gc`` is within 0.15 mV of its final level at 456 ns, where the
channel bench releases reset, against 0.4 mV before.

======================================  =======  =======  =======
Figure                                  tt       ss_cold  ff_hot
======================================  =======  =======  =======
range0_deviation_mv, before             0.74     0.59     2.57
range0_deviation_mv, attempt 3          0.69     0.68     1.61
======================================  =======  =======  =======

The gain bench with nominal devices, before and with the change:

======================================  ==================  ==================
Figure                                  tt                  ff_hot
======================================  ==================  ==================
unit_saturation_margin_mv               +6.9 / +32.7        -72.0 / -72.8
r0_headroom_mv                          172.1 / 188.6       123.4 / 115.2
r1_headroom_mv                          179.2 / 195.8       136.4 / 128.2
r2_headroom_mv                          205.9 / 223.6       170.5 / 164.2
r3_headroom_mv                          240.9 / 241.7       137.6 / 139.0
injection_margin_mv                     74.0 / 74.7         126.4 / 127.9
cancel_error_pct                        +0.90 / +0.91       -7.78 / -7.80
ratio1_error_pct                        +2.86 / +3.30       +2.87 / +2.82
ratio2_error_pct                        +7.38 / +7.37       +6.18 / +9.25
ratio3_error_pct                        +25.60 / +24.47     +37.02 / +27.36
======================================  ==================  ==================

The row is met at every corner. At tt the overflowed range nodes (ranges 0
to 2) sit 16 to 18 mV higher and the units gain 26 mV of margin, since the
offset there grew by less than the wider clamps save. At ff_hot the
overflowed nodes sit 6 to 8 mV lower and the units' margin moves by less
than 1 mV. Every clamped range reads higher at ff_hot (range 0 by 7.7%,
range 2 by 11%), since each clamp leaks less, so ratio3 falls by 9.7 points
and ratio2 rises by 3.1. Ratio1 stays within 4%. Ratio2, ratio3 and the
ff_hot unit margin missed before and still miss. No gain row that was met is
missed, so the change is kept.

At ss_cold (``signoff sim signoff/homrex.toml gain --corner ss_cold
--samples 0``, against a scratch copy of the same deck with the old clamps)
the overflowed nodes sit 43 to 48 mV higher and the unit margin rose from
+19.1 to +68.4 mV. Ratio1 moved from +5.43 to +5.82% and ratio2 from +3.77
to +2.49%. The injection margin (12.4 and 12.0 mV) and the cancel error
(+15.9 and +16.0%) miss there with and without the change.

The empty window at ff_hot now drops 90 mV below the reset level at code 32,
against 42 mV before (132 mV at tt), because the clamp's leak at rest was
part of the held node's discharge. The channel was not run with this change,
so its pedestal and calibration figures are still to be measured.

View
----
Linearity bench, ``signoff sim signoff/homrex.toml linearity --corner CORNER
--samples 0``, and gain bench with nominal devices, ``signoff sim
signoff/homrex.toml gain --corner CORNER --samples 0``. The input stage and
the splitter come from their extracted layouts (capacitance only), every
other block from its schematic. The charge balance, the leak figures and the
supply ramp come from scratch copies of the linearity bench with current
probes on the range-0 devices.
