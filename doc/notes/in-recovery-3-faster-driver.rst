In recovery, attempt 3: stronger gate-line driver and smaller Cgo
=================================================================

Tried
-----
The gate-line pole limited the crossover of attempt 1, and the ``go``
capacitance limited how fast ``gl`` came back after 77 pC. We doubled the
current of the pull-down bias chain, from 20 to 40 uA, so both followers
rest at about 440 uA instead of 240 uA, which moves the gate-line pole from
about 130 to about 250 MHz. That let us cut Cgo from 2 to 1.6 pF: the
crossover rose from 30 to 34 MHz at tt and the margin still rose, from 65 to
69 degrees. The loop now draws 0.88 mA at tt (1.6 mW) instead of 0.66 mA.

Result
------
``input_loop`` gave, after 0.96 pC and after 77 pC:

============  ===========  ===========  ===========
Corner        0 C          27 C         70 C
============  ===========  ===========  ===========
tt            0.23, 19.5   0.49, 17.7   1.20, 5.9
ss_cold       0.87, 2.9    1.20, 4.6    1.98, 30.3
ff_hot        0.24, 31.7   0.05, 32.1   0.54, 25.3
============  ===========  ===========  ===========

All figures are in mV. The worst case fell from 79 to 32 mV and the
0.96 pC case from 4.1 to 2.0 mV, but the row is still out of reach. At
ff_hot the faster loop now drives ``in`` about 30 mV below rest before it
returns, so the sign of the 77 pC error depends on the corner. We keep this
design. The best figures are 2.0 mV after 0.96 pC and 32 mV after 77 pC.
Reaching 50 uV would take a crossover near 100 MHz for the small pulse and,
for the large one, a way to remove the 2 pC left on ``in`` faster than the
0.52 mA of standing current and pedestal can.
