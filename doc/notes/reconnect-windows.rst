First windows after calibration read from the reconnect
========================================================

Failure
-------
The channel bench read its first window at 1400 ns, four periods after
``cal_done`` rose. Read from the first clock fall with ``cal_done`` high,
the first windows, all empty, gave these held-node pedestals (mV below
reset, ``signoff sim signoff/homrex.toml channel`` at each corner, on
7e1c4f0, with the input stage and splitter extracted and every other block
from its schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - reconnect window
     - next
     - next
     - next
   * - tt
     - -191.9
     - 53.4
     - 141.0
     - 150.8
   * - ss_cold
     - -49.0
     - 110.3
     - 134.4
     - 137.7
   * - ff_hot
     - -376.2
     - -58.8
     - 89.2
     - 112.0

``cal_done`` rose at the clock rise that held the reconnect window, so that
window was handed out as data, and the two after it still carried the
reconnect.

Cause
-----
A scratch copy of the channel bench ran one trial at code 53 at tt, with
the input stage from its schematic and the currents of the devices on
``anode`` and ``in`` saved. In the reconnect window the gate switch carried
1.63 pC from the anode into ``in``:

- The park's drain ``pkd`` was held at vdd through a 200 um PMOS switch
  while gated off. When that switch opened, ``pkd`` fell from 1.79 V to
  the anode's level through the park device: in that window the park gave
  1.58 pC and its rest sink took 0.82 pC.
- The park held the anode 48 mV above ``in``, about 0.46 pC on the 10 pF.
  The park's L = 0.15 device needs less Vgs than the units' L = 2 at the
  same current density, and its rest current was too small to make up for
  it.
- The rest, about 0.4 pC, was not separated; the gate switch's own charge
  and the park gate's coupling are in it.

The units starved of current, so the injections lifted the held node above
reset, and the next windows read low while the channel settled. The park's
gate ``gp``, pulled down 54 mV through the park's gate capacitance, crept
back to ``gl`` over more than 100 ns. At ff_hot the floating ``pkd`` also
passed the supply switch's leakage into the anode after calibration, which
held every empty window there about 28 mV low (the same scratch bench at
ff_hot, code 63, with and without the park switched off: 121 against
149 mV at the mantissa).

Fix
---
The park device's drain sits on vdd. Its gate ``gk`` takes ``gp`` through
a pass gate while gated off and is pulled to vss while gated on, so the
park is off and gives up no charge when the anode reconnects. The rest
sink is stronger, so the park's Vgs matches the units' at tt: the anode
rests 0.9 mV from ``in`` at tt, 23.6 mV below it at ss_cold and 21.8 mV
above at ff_hot (``input_recovery``, ``park_offset_mv``). With the pass
gate's nfet alone the 77 pC calibration pulse took the anode 207 mV below
``in`` at ss_cold, so the pass has a pfet as well (196 mV; 145 mV before
this change, from a rest 20.4 mV above ``in``). The first layout of the
stronger sink, Rps at W = 4 and L = 0.5, failed Magic's P+ poly.1a rule
(resistor width under 0.35 um); Rps is W = 5, L = 1.

In the scratch bench, with a rest sink of nearly the final size (Rps W = 4,
L = 0.5) and the nfet pass alone, the first window after the reconnect
read, at the mantissa, 10 mV above the later ones at tt, 14 mV at ss_cold
and 5 mV at ff_hot, and the second within 1.6 mV. The controller therefore
leaves ``cal_done`` low for the reconnect window and two windows after it.
With one (and the nfet pass alone), the channel bench's first marked window
read 155.9 mV at tt, past the pedestal's 155 mV, against 154.1 to 154.5 mV
after it.
Calibration takes 37 periods.

On be25f21 (the same bench, extracted input stage and splitter) the first
four windows read with ``cal_done`` high give 154.4, 154.3, 154.3 and
154.4 mV at tt, 139.5 to 139.9 mV at ss_cold and 143.7 to
144.1 mV at ff_hot, the same as the windows after them. At ss_cold and
ff_hot the search still ends at the top code, so the pedestal row stays
open there (the note on the calibration landing high).
