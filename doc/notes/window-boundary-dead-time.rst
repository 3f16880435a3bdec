Charge lost at every window boundary
====================================

Failure
-------
From the steering edge to the reset release of the bank about to
integrate, 2.65 ns of every window went into a cap still held at vreset.
A 0.96 pC pulse that started at the clock rise lost about 0.25 pC, and no
bench saw it because every standard pulse starts 5 ns into a window.

Cause
-----
The reset was released about 3 ns after the steering edge on purpose: a
range node left low by an overflow in the previous window was restored
from vreset through the fresh bank's cascode, not from its cap. The
restore and the dead time were the same interval.

Fix
---
The reset phase now ends at the clock rise (the reset-phase NOR in the
drivers takes the clock itself), so the fresh bank is released about
0.2 ns before its steering edge and the two banks overlap make before
break. The restore moved to the end of the overflowing window: every held
node has a detector that latches a flag when the node falls below 0.9 of
vthr, and in the second half of its bank's window a flagged cap is tied
back to vreset through a lift switch. Its cascode then saturates again
and brings the range node to the level the next bank will hold it at,
with the next bank's drain at the same vreset. The flag is cleared by the
bank's own reset and is ORed into the held bank's comparator decision, so
a lifted cap still reads as overflowed. The ``boundary`` bench holds the
pulses that cross a boundary or start at the clock rise to 1%.
