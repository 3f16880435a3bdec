Function, attempt 3: a higher clamp gate
========================================

Failure
-------
After the second attempt the function row still counts two windows at
ss_cold and two at tt. At both corners one of them is the first empty window
after 77 pC, which reads 317 mV at ss_cold and 330 mV at tt against 150 mV.
By the note on range-node charge, most of that is the range nodes climbing
back from their clamps, about 0.1 V below their level after an overflow,
with charge from the cap that starts the next window.

Fix tried
---------
The clamp offset resistor Rdel at L = 19.8 um instead of 24.6 um, so the
clamp gate sits about 60 mV higher and an overflowed range node falls that
much less.

Result
------
On the circuit of the second attempt, with the first attempt's held-side
cascodes still in, ``signoff sim signoff/homrex.toml
CHANNEL-OR-BENCH --corner CORNER`` (gain with ``--samples 0``):

=======  ==========================  ==============  ==============
Corner   Figure                      attempt 2       attempt 3
=======  ==========================  ==============  ==============
ss_cold  first empty window after    317.5 mV        244.0 mV
         77 pC
ss_cold  empty window after          134.6 mV        81.1 mV
         calibration
ss_cold  channel bad windows         2               8
ss_cold  nominal ratio errors        3.5/-1.7/11.8%  1.3/-13.3/17.0%
ss_cold  unit saturation margin      69.2 mV         123.6 mV
ff_hot   range-0 linearity           0.48 mV         2.00 mV
=======  ==========================  ==============  ==============

The window after 77 pC falls by 73 mV, as the charge balance predicts, but
the clamps now take part of every range's current at rest: the pedestal
after calibration falls to 81 mV at ss_cold, range 2 reads 13% low where its
node drops under its larger slice current, and the range-0 linearity at
ff_hot misses its 1.8 mV limit. The change was reverted.

View
----
The input stage and the splitter come from their extracted layouts
(capacitance only), every other block from its schematic.
