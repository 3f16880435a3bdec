Input loop with a copy-fed load rang at every current
=====================================================

Failure
-------
A common-source lvt gain stage whose load took a copy of the dump current
showed loop-gain peaks of 14 to 27 dB near 100 MHz, and the loop oscillated
during and after large pulses.

Cause
-----
The copy fed back into the gain node formed a second, local loop through
the splitter and the dump mirror, and the class-AB chain gave the pull-down
follower a high-impedance gate that resonated with the gate-line load.

Fix
---
The gain stage became an lvt differential pair with PMOS source followers
at both inputs, so ``in`` can sit near 0.2 V, and the pull-down follower's
gate is tied to the gain node by 1 pF. With the standing current the
splitter's transconductance varies only about seven times over the signal
range, so a fixed loop with 1 pF of compensation keeps 58 to 71 degrees
from 12.8 uA to 2.05 mA without gain scheduling.
