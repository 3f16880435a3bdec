Comparator preamplifier too weak to drive the latch
===================================================

Failure
-------
With standard-threshold PMOS diode loads the preamplifier outputs sat at
0.54 V and the latch never decided; with short lvt loads it decided, but the
offset spread over mismatch samples was 24 mV; with 1 um by 2 um loads a
decision took 4.9 ns.

Cause
-----
The load devices set both the preamplifier's common mode and its gain, and
each choice traded one against the other.

Fix
---
lvt loads 3 um by 1 um and lvt latch inputs: the worst decision at ss_cold
is 0.8 ns, and the spread over eight samples is about 7 mV sigma.
