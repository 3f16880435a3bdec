Input stage layout
==================

The input stage holds the regulated loop that keeps ``in`` at ``vref``, the
gate-line driver, the gate and calibration switches and the anode park. The
script ``layout/input_stage.tcl`` draws every transistor, resistor and MIM
capacitor with Magic's sky130 generators and wires them in straight metal.
``make layout`` runs it in ``build/layout`` and it writes
``input_stage.gds``.

.. image:: input_stage_layout.png
   :width: 50%

The picture is made by ``scripts/layout_png.sh``. It shows diffusion, poly,
metal1 to metal3 and the MIM outlines.

Arrangement
-----------

The devices sit in horizontal bands, one above the other. A band holds one
or more rows, and every row is closed by its own 1 um tap ring: p+ in the
substrate for nfets, n+ in an n-well of the row's body net for pfets, and
thick-oxide p+ around the two native devices. Each transistor unit is the
generator's device with its strips in metal1. We add a metal1 bar over the
gate contacts at each end and a vertical strap on the unit's left that joins
the two bars, so the gate can be reached anywhere along the unit's height.
This matters for the 0.15 um devices, whose generator puts the gate contact
of every other finger at the opposite end.

Horizontal metal2 tracks run over each band, one for every net that the
band needs, and take a via wherever they cross a strip, strap, resistor leg
or ring side of their own net. Every track runs right to its net's metal3
bus. The buses stand side by side to the right of the rows, and each port
is labelled at the top of its bus. The nets ``n1`` and ``n2`` stay
inside one band and have no bus. The script stops with an error if a track
lands on nothing, if two tracks of a band are too close, or if any strip,
strap, leg or ring side is left without a track.

The bands, from the bottom:

.. list-table::
   :header-rows: 1

   * - Band
     - Rows and their order
     - Ring
   * - small
     - Mpss, Mgi_n
     - p+ (vss)
   * - release
     - Mpg, Mgd | Mpgp
     - p+ (vss) | n-well (vdd)
   * - park
     - Mpark | Mgi_p
     - p+ (vss) | n-well (vdd)
   * - switches
     - Mgate, Mcal
     - p+ (vss)
   * - resistors
     - Rd, Rn, Rpk, Rps
     - p+ (vss)
   * - tails
     - D, Mt1, Mt2, D
     - p+ (vss)
   * - pair
     - D, Mp1, Mp2, Mp2, Mp1, D
     - p+ (vss)
   * - followers
     - D, Mfs, D | D, Mfr, D
     - n-well (ins) | n-well (refs)
   * - sources
     - D, Mfsi, Mfri, D
     - n-well (vdd)
   * - fold
     - D, Ms1, Ms2, Ms2, Ms1, D
     - n-well (vdd)
   * - cascode
     - D, Mk1, Mk2, Mk2, Mk1, D
     - n-well (vdd)
   * - mirror
     - D, Mn1, Mn2, Mn2, Mn1, Mnc1, Mnc2, Mnc2, Mnc1, D
     - p+ (vss)
   * - driver
     - Mup, Mls
     - thick-oxide p+ (vss)
   * - pulldown
     - Mdown | Mdp | Mch
     - n-well (gl) | n-well (s1) | p+ (vss)

Matching
--------

The input pair and its loads are common-centroid. Mp1 and Mp2 are each
split into two halves of two fingers, placed ABBA, so both devices have
their centroid at the middle of the row and a linear gradient along the row
cancels. The fold sources (Ms1, Ms2, halves of six fingers), the cascodes
(Mk1, Mk2, halves of four fingers) and the mirror (Mn1, Mn2 and Mnc1, Mnc2,
halves of two fingers each) are split and placed the same way. Every one of
these rows ends in a dummy of the same finger at each side, so each active
half sees the same neighbours. The followers Mfs and Mfr, their current
sources Mfsi and Mfri, and the tails Mt1 and Mt2 are matched pairs placed
side by side with a dummy at each end. The followers sit in two rings
because each has its body on its own source.

A dummy has its gate and strips shorted by metal1 bars at both ends, and an
end dummy's bars run on to the ring, so every terminal is on the ring's net.
LVS drops the dummies as shorted devices.

Capacitors and resistors
------------------------

The MIM capacitors use metal3 and metal4 only, so Ccal, Cpk and Cgo are
placed over the transistor rows, whose wiring stays in metal1 and metal2.
Ccal's ten units form two facing columns of five. Their top plates are
bridged in metal4 and their bottom plates share the metal3 between the
columns. Cac stands to the right of the buses. Each capacitor reaches its
buses with metal4 straps: the bottom plate from the generator's contact
strip, the top plate over the end of that strip. Because the bottom plates
of Ccal, Cpk and Cgo are vss, they screen the rows from the straps above.

The four res_high_po resistors stand upright in one ring, with metal1 legs
from their end contacts to the tracks above and below.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - anode, in, sense, gl, gate_on, vref, vcas, pbs, nb, vdd, vss
     - metal3
     - top end of each bus, in this order from the left

Area and checks
---------------

The cell is 130.3 um by 261.7 um, 34,098 um2. The kit's KLayout deck and
Magic's full rules find no error, and the layout matches
``xschem/input_stage.sch`` in LVS. The schematic no longer carries the
estimated wire loads on ``go`` and ``anode``.

Extracted capacitance
---------------------

The table gives the wiring capacitance of four nodes in the extracted
netlist that ``signoff run signoff/input_stage.toml`` writes
(``build/signoff/input_stage/netlists/input_stage.spice``, capacitance
only), summed over all their coupling capacitors. Gate and junction
capacitance stay with the devices.

.. list-table::
   :header-rows: 1

   * - Node
     - Extracted (fF)
     - Of which to vss (fF)
     - Former estimate (fF)
   * - in
     - 35
     - 14
     - none
   * - gl
     - 266
     - 137
     - none
   * - go
     - 348
     - 123
     - 20
   * - anode
     - 220
     - 40
     - 50

``go`` is well above its estimate. About 136 fF of it couples to ``gop``,
in parallel with Cac's 3 pF, and most of the rest is the fringe of Cgo's
and Cac's plates and the ``go`` bus. It adds to Cgo's 1.6 pF and lowers the
loop's crossover; on the extracted stage the ``input_loop`` bench gives 28.6
to 30.4 MHz at tt and 27 C over its loop cases. Most of the ``anode``
capacitance, 133 fF, is to ``vdd`` between Mpark's interleaved strips, whose
drains are on ``vdd``.

Phase margin
------------

``signoff sim signoff/input_stage.toml input_loop --corner CORNER``
simulates the ``input_loop`` bench on the extracted stage (capacitance
only), with the rest of the front end from its schematics. The table gives
the worst phase margin of the bench's seven loop cases at each temperature
and the worst offset of ``in`` from ``vref`` at rest.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0 C
     - 27 C
     - 70 C
     - Rest error, worst (mV)
   * - tt
     - 62.7 deg
     - 62.3 deg
     - 62.1 deg
     - 0.41
   * - ss_cold
     - 66.0 deg
     - 65.7 deg
     - 65.6 deg
     - 0.35
   * - ff_hot
     - 59.6 deg
     - 59.2 deg
     - 59.4 deg
     - 0.59

The figures in this table and in the capacitance table above are from
``signoff run signoff/input_stage.toml`` on the layout of the commit that
holds this page. The row asks for at least 55 degrees. ``signoff run
signoff/input_stage.toml`` adds the checks of the drawn block (DRC, LVS,
extraction) and the planted pair-swap fault, which the bench catches.
