Calibration lands high: the held node's discharge slows as it falls
===================================================================

Failure
-------
In the channel bench at tt every trial of the calibration read short of
the comparator's threshold, so the search climbed to code 63 with the half
step (32, 48, 56, 60, 62, 63, then the half step) and an empty window then
read 170 to 177 mV against 150. At code 63 with the half step the four
calibration windows took range 0 down by 518 mV, not the 600 mV that four
pedestals of 150 mV make, while one window at the same code drops 173 mV.
(Scratch copy of the channel bench at tt, 0.2 ns steps, run to 1500 ns.)

Cause
-----
The empty-window drop is the small difference of two large currents on the
held node: about 96 uA that the steering cascode takes out for the range
node and about 90 uA that the held-side injection puts back. In a scratch
copy of the gain bench at tt with the pedestal DAC at code 40, bank A was
left integrating with no reset: the held-side injection stayed at 89.6 uA,
but the cascode's current fell from 97.9 to 94.8 uA as the held node went
from 1.31 to 0.89 V, so the net discharge fell from 7.1 to 5.3 uA and the
slope from 5.1 to 4.0 mV a nanosecond. A window spans only the first
150 mV of that fall, the calibration all 600 mV, so four windows of
calibration read about a tenth less than four windows of use.

Status
------
Not fixed. The cascode's current would have to follow the held node to
better than 0.5% over 0.6 V, or the held-side share of the standing current
would have to be much smaller than the range-side share without slowing the
hand-over between banks. The pedestal row stays in the pending list with
this figure.

View
----
The channel figures are from the transistors with the input stage and the splitter extracted; the gain-bench figures with the splitter extracted and the input stage from its schematic. Every other block is schematic.
