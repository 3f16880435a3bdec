Injection margin, attempt 2: faster bank lines, diode-loop drain at vreset
==========================================================================

Failure
-------
After the first attempt (held-side sources at W/L 2/1) the gain bench at
ss_cold still read injection_margin 12.4 mV and cancel_error +15.9%. The
margin fell at each hand-over between banks, and at rest the sources sat
41 mV below the diode's drain voltage, as described in the note on the
first attempt.

Cause
-----
The bank line that turns on at a hand-over took about 3 ns to settle on its
30 uA pull-up, and meanwhile the held-side sources left saturation at
1.62 V. At rest the diode's cascode had its drain on ``pinj_hold``, not at
the reset level where the held caps start, so the diode set the sources'
current at the wrong drain voltage and the held-side injection came out
about 1% low.

Fix tried
---------
Two changes in the held-side injection.

The bank lines ``pqa`` and ``pqb`` are driven harder. Each pull-up
(``Mpqa``, ``Mpqb``) carries 120 uA instead of 30 uA, each follower
(``Mfa``, ``Mfb``) is four times wider, so it stays at the density of
``Mfc`` and ``Mhf`` and the line levels do not move, and each enable switch
is W=8. In a scratch copy of the bench at ss_cold, the line that turns on
is within 80 mV of its level 0.5 ns after the steering edge and within
3 mV after 1 ns, against 370 mV and 150 mV before. Only one of the two
lines conducts at a time, so the supply current should rise by 90 uA
(0.16 mW at tt); the supply current was not measured. The wider followers pull ``pfr`` down by about 40 mV at each
hand-over against 9 mV before. The 1 pF on ``pfr`` was kept, because a
larger cap to vdd would slow ``pfr`` after the supply ramp, and in the
scratch copy the kick moved the held-side charge of a window by less
than 0.2%.

The cascode in the diode loop (``Mjch``) had its drain on ``pinj_hold``,
about 0.9 V below its source. Its drain now sits at ``reset_level``, which
the lvt device ``Mjlh`` (16 uA) holds at vreset. ``Mjlh`` takes its gate
from ``Mlr``, a diode-connected copy at the same density that runs 5 uA
out of vreset. So the diode loop sees the same cascode, gate, current and
drain voltage as a source feeding a held cap at its reset level, and the
diode's drain voltage equals the sources' at rest whether or not their
cascode is saturated. The steering cell gains the port vreset. In the
scratch copy at ss_cold the diode sat at 0.154 V against 0.158 V for the
sources (0.199 V against 0.158 V before).

Start-up
--------
In a scratch copy of the gain bench at tt started from the channel's
supply ramp (vdd, vreset and vthr ramped over 100 ns, no anode charge), the
range-0 held-side source averaged over two windows was 0.22% above its
final value at 400 ns and 0.044% at 500 ns, against 0.18% and 0.041% on
the first attempt's circuit, so the lines settle as the note on the
injection gate lines after the supply ramp describes.

Result
------
Gain bench, ``signoff sim signoff/homrex.toml gain --corner CORNER
--samples 0``, nominal devices:

=================================  ========  ========  ========
Figure                             tt        ss_cold   ff_hot
=================================  ========  ========  ========
injection_margin                   129.9 mV  23.6 mV   202.2 mV
cancel_error                       -3.47%    -0.92%    -9.61%
hold_cap_spread                    0.179%    0.145%    0.154%
r0 to r3 headroom (mV)             172, 179, 170, 173,  123, 136,
                                   206, 241  136, 230  170, 137
unit_saturation_margin             +6.9 mV   +19.1 mV  -72.0 mV
ratio1, 2, 3 error                 +2.91,    +5.32,    +2.61,
                                   +7.30,    +3.64,    +5.93,
                                   +25.5%    +13.6%    +36.9%
=================================  ========  ========  ========

The bench's operating-point check passed at every corner (``pqb`` within
2 mV of ``pqon``). The held-side injection is now within 0.04%, 0.14% and
0.06% of its share of the sink at tt, ss_cold and ff_hot. What remains of
cancel_error is the range-side injection, 0.12% high at tt and 0.36% high
at ff_hot. At tt and ff_hot the row therefore reads further from zero
than before, where a held side 0.27% and 0.06% low had offset part of
the range side's error.

The hand-over dip is gone (about 59 mV at ss_cold in windows 4 to 16),
but ss_cold still misses. The smallest margin now comes in windows 17 to
24, the 8 to 51 pC charges, before the pulse: range 0's node stands 0.45 V
above ``in`` after the previous window's overflow, its steering cascode
takes less than the standing share, and the held-side injection lifts the
held cap to 1.45 V, 100 mV above the reset level. The source then has
0.114 V across it against a Vdsat of 0.090 V. That rise comes from the
range node, not from the injection, but the sources must have room for it.

At the crossed corner ff_hot_low a scratch copy of the gain bench with
this circuit (the crossed run's deck, steering netlist swapped) read
hold_cap_spread 1.65% against 0.195% with the first attempt's circuit:
range 0's held nodes read 1.150 and 1.147 pF against 1.163 to 1.166 pF
for the others. The cause was not found. The change is part of the
circuit because the third attempt, which is kept, builds on it.

View
----
The input stage and the splitter come from their extracted layouts
(capacitance only), every other block from its schematic.
