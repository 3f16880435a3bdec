Driver timing edges late or uneven
==================================

Failure
-------
In the first driver cut the strobe came about 0.6 ns late, the steering
overlap was 0.6 ns, the reset release took six stages (0.34 ns), and the
sample phase stuck high.

Cause
-----
A minimum inverter on a slow RC node drove a fanout of eleven; the
break-delay inverters were long and weak; and a NAND's internal node shared
its name with the delayed phase signal, which shorted them.

Fix
---
A gain stage after each RC node, shorter break-delay inverters sized for
equal overlaps on both banks (0.19 and 0.18 ns), a two-stage reset path, and
a renamed internal node.
