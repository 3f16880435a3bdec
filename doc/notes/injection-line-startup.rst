Injection gate lines slow after the supply ramp
===============================================

Failure
-------
In the channel bench every window read far below its level after
calibration, even with no charge: range 0 fell about 50 mV a nanosecond, and
the calibration's trials all read an overflow, so the search ended at code 0
with the half step. The gain bench, which starts from a DC operating point,
showed none of it.

Cause
-----
The channel starts from a supply ramp. The two PMOS gate lines of the
standing-share injection follow vdd up through their gate capacitance and
then have to come down on their reference current alone. The held-side line
``pinj_hold`` carried 255 sources at W/L 2/4 (about 14 pF) from a 7.3 uA
reference; in a copy of the channel run it was still 100 mV above its level
at 1050 ns, so the held-side injection delivered 20 of its 88 uA. The
range-side line ``pinj`` (640 sources at W/L 2/1, about 8 pF from 15 uA)
settled by about 500 ns, and the cascode line ``pcas`` (2 uA into about
2.4 pF) took longer still.

Fix
---
The sources keep their W/L and their count, so every current and ratio is
as before, but their gates are four times smaller: L=2 W=1 on the held side
and L=0.5 W=1 on the range side. The held-side reference runs 16 uA from
four replica units, the diode has 32 fingers, and the ``pcas`` diode runs
10 uA. In a scratch copy of the gain bench started from the channel's
supply ramp, at tt, both injection currents are within 1.3% of their final
values by 400 ns and within 0.05% by 500 ns. The rest of the front end
(``vref``, the bias lines, the input loop) settles in the same time, so the
channel bench now holds reset until 456 ns, about 350 ns past the end of the
ramp. The README states that reset must be held that long after the
supply is up.

Cost, not yet isolated
----------------------
The smaller sources have a quarter of the gate area, so their flicker
noise should about double. The ``noise`` bench's estimate for range 0 now
reads 5.0 mV at tt (stretch row, limit 1 mV); the last figure on record,
1.98 mV, was taken on an earlier state of the front end, and how much of
the rise comes from these sources was not measured.

View
----
The channel figures are from the transistors with the input stage schematic and the splitter extracted (before the input stage was drawn); the settling figures come from the scratch copy of the gain bench with the same views.
