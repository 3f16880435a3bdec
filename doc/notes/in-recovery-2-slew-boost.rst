In recovery, attempt 2: slew boost on the gain-stage output
===========================================================

Tried
-----
Since the 77 pC case is limited by how fast ``go`` comes down, we added a
second small lvt pair on the follower outputs, 40 uA, whose two halves
each compare against a fixed 28 uA from the PMOS bias line. Beyond about
30 mV of error the excess current was mirrored ten to twenty times into
``go``, sinking when ``in`` was high and sourcing when it was low. Inside
that dead zone the boost does nothing, so the loop margin is unchanged.

Result
------
At tt, in a scratch copy of the ``input_loop`` transient with ``in`` taken
against the end of an earlier window, the 0.96 pC figure stayed at 1.8 mV,
as expected. The 77 pC figure went from +9.7 mV to -9 mV with the weakest
boost and to -98 mV with the strongest. ``go`` now came down in 2 ns, but
``in`` can only fall at the rate of the standing sink, so the loop still
saw a large error after ``gl`` had reached its level and drove it past
it. We removed the boost.
