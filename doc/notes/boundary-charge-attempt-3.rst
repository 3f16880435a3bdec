Boundary charge, attempt 3: sinks and references cascoded alike
==============================================================

Idea
----
The standing-share sinks on the held nodes and the reference replicas
that set their current were cascoded alike (the steering change that
cascodes the reference replicas like the held nodes' sinks), so the share
that each held node loses no longer depends on how far its voltage has
fallen. A pulse split over two windows should then lose nothing at the
seam.

Result
------
``signoff sim signoff/homrex.toml boundary --corner tt``: the worst case
stays at -7.9% (a straddle of range 0), with the early pulses at about
+1%. The row is not met.

Charge accounting
-----------------
A scratch copy of the bench saved the current of every splitter path. In a
0.8 pC straddle all paths together carry 771 fC by the end of the second
window, against 800 fC put in; about 30 fC arrives after the next
boundary, in a window that does not count it. After the pulse the anode
swings about +5 mV (some 50 fC on its 10 pF) and relaxes over about 20 ns:
the same tail of the input loop that sets ``in_recovery``. The keeper on
the dump path carries only about 4 fC. A second share comes from the
straddle pulse itself, twice the charge at twice the current of the
references it is compared with, so the splitter's amplitude nonlinearity
shows as a loss too.

What is left
------------
The loss is the input loop's recovery tail. It closes only with the loop
that closes ``in_recovery``, which three recorded attempts have not
reached; the row stays in the pending list with its best figure.

View
----
The figures are from the transistors: the splitter from its extracted layout, the input stage and every other block from their schematics (the input stage was drawn later).
