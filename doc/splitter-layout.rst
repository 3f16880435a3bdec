Splitter layout
===============

The splitter is 128 identical common-gate units that share ``in``, ``gl``
and the substrate, with their drains grouped onto the four ranges and the
dump. Each unit is the kit's ``nfet_01v8`` from Magic's device generator,
two fingers of 12 um by 2 um, with the drain in the middle strip and a
source strip on each side. The script ``layout/splitter.tcl`` places the
units in a 16 x 8 array at a pitch of 5.6 um by 14.6 um, every one in the
same orientation, and surrounds them with a ring of 52 dummies and a
substrate tap ring. ``make layout`` runs it in ``build/layout`` and it
writes ``splitter.gds``.

.. image:: splitter_layout.png
   :width: 60%

The picture is made by ``scripts/layout_png.sh``.

Placement
---------

The map below is the one in the script, with the top row first. The digits
are the ranges and ``d`` is the dump.

::

    d d d d d d d d d d d d d d d d
    d d 0 0 0 0 0 0 0 0 0 0 0 0 d d
    0 0 0 0 0 0 1 1 1 1 0 0 0 0 0 0
    0 0 0 0 1 1 2 3 d 2 1 1 0 0 0 0
    0 0 0 0 1 1 2 d d 2 1 1 0 0 0 0
    0 0 0 0 0 0 1 1 1 1 0 0 0 0 0 0
    d d 0 0 0 0 0 0 0 0 0 0 0 0 d d
    d d d d d d d d d d d d d d d d

The ranges are nested around the centre, from range 3 outwards, and the
dump takes the corners. Ranges 0, 1 and 2 are each built from groups of
four units placed symmetrically about both centre lines, so their centroids
lie exactly on the array centre and a linear gradient in any direction
cancels within each range.

A single unit cannot sit on the centre of an even array. We put range 3 on
the unit just up and left of it (column 7, row 4 counted from the bottom
left), 2.8 um left of and 7.3 um above the centre. The unit mirrored through
the centre goes to the dump, and the rest of the dump is point-symmetric, so
the dump's centroid is off by 0.2 um. As an example, a threshold gradient of
1 mV per 100 um along that 7.8 um offset puts range 3 about 0.08 mV away
from the mean of range 0, roughly 0.1% of its current at the pulse top.
This is small next to the 0.66% mismatch sigma of a single unit.

Wiring
------

Every unit row has horizontal metal2 tracks over the units, at fixed
heights: ``in`` at +4.5 um from the row centre, then r0, r1, r2, r3 and the
dump from +2.7 um down to -4.5 um in steps of 1.8 um. Each unit reaches the
tracks through its own strips. Both source strips take a via to ``in``, and
the drain strip takes one via to its range's track, so every unit in every
range has the same drain wiring. A range's track is only drawn over rows
that hold its units, starting at its first unit, which keeps r2 and r3
short. The tracks end on metal3 buses to the right of the array, one per
net, which carry the port labels.

The gate contacts at both ends of each unit are joined by a metal1 bar. A
wide metal2 gate track between each pair of rows lands on the top bars of
one row and the bottom bars of the next, and the nine gate tracks end on the
``gl`` bus. Dummies have their bars drawn over the ends of their strips, so
gate, source and drain all go to the tap ring in metal1. LVS drops them as
shorted devices.

A tap strip runs under each gate track and joins the ring, because the
middle rows are more than 15 um from the ring (see the note "Splitter taps
too far from the middle rows").

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - in, gl, r0, r1, r2, r3, dump
     - metal3
     - top end of each bus, in this order from left to right
   * - vss
     - metal1
     - tap ring, bottom right corner

Area and checks
---------------

The cell is 122.3 um by 148.5 um, 18,159 um2, for 6,144 um2 of unit gate.
The kit's KLayout deck and Magic's full rules find no error, and the layout
matches ``xschem/splitter.sch`` in LVS. The schematic no longer carries the
estimated wire loads, because the extracted netlist replaces them.

Extracted capacitance
---------------------

The table gives the wiring capacitance of each port in the extracted
netlist, summed over all its coupling capacitors, with the estimate that the
schematic carried before. Junction capacitance stays on the device lines,
with the same diffusion areas as the schematic (6.96 um2 of source and
3.48 um2 of drain per unit), and gate capacitance is in the model.

.. list-table::
   :header-rows: 1

   * - Node
     - Extracted (fF)
     - Of which to vss (fF)
     - Former estimate (fF)
   * - in
     - 603
     - 97
     - 400
   * - gl
     - 929
     - 313
     - 300
   * - r0
     - 296
     - 13
     - 150
   * - r1
     - 111
     - 9
     - 60
   * - r2
     - 43
     - 4
     - 30
   * - r3
     - 18
     - 2
     - 20
   * - dump
     - 225
     - 28
     - 100

The largest part is the coupling of each gate finger to the source and
drain strips beside it, about 2.3 fF per unit between ``gl`` and ``in`` and
2.2 to 3 fF per unit between ``gl`` and the unit's drain. Most of the
capacitance from ``gl`` to vss is the tap strips under the gate tracks.

Division
--------

The ``division`` testbench holds the range nodes and the dump at 0.55 V
through 400 ohm per unit, standing in for the steering cascodes, so every
node moves alike with its share of the current. ``gl`` is driven through
100 ohm, at the level (trimmed in the deck) that puts ``in`` at 0.32 V with
the 512 uA standing current, 4 uA a unit. A current source with 10 pF on
``in`` then draws a 50 pC pulse, 10 ns long with 2 ns edges. The deck
integrates each drain current from the pulse start to 100 ns, subtracts
the rest current over the same time, and prints the error of range 3's
charge against 1/64 of range 0's. Before it prints the ratio it checks that
every unit stays saturated over the pulse top, using the vdsat of a replica
unit at the same terminal voltages.

Figures from the extracted layout, from ``signoff run
signoff/splitter.toml``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - gl at rest
     - Range 3 error
     - Saturation margin
   * - tt
     - 30 mismatch samples
     - 0.966 V
     - mean -0.001%, sigma 0.66%, mean -1.995% and +1.993% at three sigma
     - 170 mV or more
   * - tt
     - nominal
     - 0.966 V
     - +0.0002%
     - 171 mV
   * - ss_cold
     - nominal
     - 1.001 V
     - +0.0002%
     - 177 mV
   * - ff_hot
     - nominal
     - 0.921 V
     - +0.0002%
     - 163 mV

The specification's limit is 4% at three sigma, so mismatch of the single
range-3 unit is the whole error. With nominal devices the ranges divide
exactly, since their units sit at the same voltages.
