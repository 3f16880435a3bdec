Input loop latched after the supply ramp
========================================

Failure
-------
Started from a supply ramp, the front end never regulated: ``in`` stayed at
0 V, the gate line at 0.32 V, and every held cap drifted above the reset
level. From a DC operating point the same circuit worked.

Cause
-----
The PMOS bias line fed 20 to 30 pF of long-channel current-source gates and
5 pF of decoupling to vdd from a 10 uA diode, so it took over a microsecond
to come down after the ramp. Until then the input followers, the cascode
bias and the loop reference were off, and the lvt pair sat with both inputs
low, which is a stable state of the loop.

Fix
---
The PMOS bias diode now runs 50 uA with 1 pF of decoupling, the fast
current sources (input followers, steering pull-ups, the pull-down tail)
moved to a separate short-channel line, and a native follower drives the
NMOS gate line. The loop regulates by about 140 ns after the ramp starts, at
typical.
