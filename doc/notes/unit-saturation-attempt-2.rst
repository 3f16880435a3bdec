Unit saturation at 77 pC, attempt 2: a stiffer clamp line
=========================================================

Failure
-------
As in attempt 1, the range-0 units fell 91 mV or more out of saturation at
the 77 pC peak at tt.

Fix tried
---------
``Rdel`` halved to 1.25 kohm at 200 uA, which keeps the 0.25 V offset and
halves the time constant of ``gc``, with no bypass capacitor (100 uA more from
vdd). The margin came out at -116 mV at tt: ``gcs`` still fell 0.15 V behind
``gl`` at the pulse edge, and the bank line lagged by 0.2 V as well, so the
limit is the slew of every tracking follower on its 150 to 350 uA pull-up,
not the resistor.
