Gain ratios, attempt 2: standing sink and injection references cascoded alike
============================================================================

Idea
----
The charge balance of attempt 1 named the injections as one of the design's
own terms: they rose with the signal on range 0 by about 1.7%, because the
injection references held their drains at ``gl`` less a unit's gate voltage
while the standing sink sat on ``in``. Here the standing sink is cascoded on
its own gate line, and the injection references are copies of the sink's
cascoded pair whose drains sit at the sink's own drain voltage; the
injection is split 2.5 uA a unit on the range side and 1.5 uA a unit on the
held side.

Result
------
``signoff sim signoff/homrex.toml gain --corner tt`` with nominal devices:
ratio errors +4.04, +5.76 and +24.38%. The cancel error fell to +3.6%
(row met), and the held nodes matched within 0.14%, but range 3 still
reads about a quarter high, which this change did not touch: the largest
term of attempt 1's balance, the charge that the pull-down on ``in`` sinks
during a large pulse and that passes through the units, stays.

The rows gain_ratio_1 to 3 stay in the pending list.

View
----
The figures are from the transistors: the splitter from its extracted layout, the input stage and every other block from their schematics (the input stage was drawn later).
