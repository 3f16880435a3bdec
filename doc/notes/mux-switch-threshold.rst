Mux switches nearly off at ss_cold
==================================

Failure
-------
With standard-threshold transmission gates the mantissa settled 28 mV short
at ss_cold, 0 C, for held voltages near 1 V.

Cause
-----
Near mid-supply neither device of a standard-threshold gate has much
overdrive at 1.62 V and 0 C.

Fix
---
The mux switches use lvt devices (the lvt PMOS at its 0.35 um minimum
length). The settling bench then holds 0.11 mV or better at every corner and
temperature.
