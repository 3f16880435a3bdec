Bank line rose too slowly for the delayed reset release
=======================================================

Failure
-------
The empty window after a 77 pC pulse read 50 to 75 mV low, and every window
began with its held cap pushed above the reset level.

Cause
-----
A bank line carries about 2 pF of cascode and dummy gates and was lifted
only by its follower's 150 uA pull-up, so it took 8 to 17 ns to reach its
level. The standing-share injection, switched by the fast logic edge,
charged the fresh cap for several nanoseconds before the cascodes took the
units' current, and the range node was restored from the cap after the
reset had been released.

Fix
---
A boost transistor pulls a turning-on line towards 0.9 V within about
2 ns, while a skewed inverter on the line ends the boost well before the
follower's level. The reset switch also became three times wider, so it
holds the cap at vreset while the range node is restored. The window after
77 pC now reads within 26 mV of the other empty windows at typical.
