Crossed corners
===============

``make crossed`` runs each block's shortest bench once, outside CI, with
nominal devices, at five crossings that the specification's ranges allow
and that the locked corners do not cover. The crossings are in
``signoff/crossed/crossed.toml``; each run's log is
``build/crossed/CROSSING.BENCH.log``. The figures below are from one
``make -j2 crossed`` on the circuits of the commit that holds this file,
all from the schematic with the drawn input stage and splitter extracted.
Where a row names temperatures (0, 27 and 70 C), the bench ran at each and
the worst is given.

.. list-table:: Crossings
   :header-rows: 1

   * - Name
     - Process
     - vdd
     - Temperature
     - Resistors and MIM
   * - ss_hot_low
     - ss
     - 1.62 V
     - 70 C
     - high
   * - ff_hot_low
     - ff
     - 1.62 V
     - 70 C
     - low
   * - ff_cold_high
     - ff
     - 1.98 V
     - 0 C
     - low
   * - ss_passives_low
     - ss
     - 1.8 V
     - 27 C
     - low
   * - ff_passives_high
     - ff
     - 1.8 V
     - 27 C
     - high

.. list-table:: Figures (a star marks a missed row)
   :header-rows: 1

   * - Row (bench)
     - ss_hot_low
     - ff_hot_low
     - ff_cold_high
     - ss_passives_low
     - ff_passives_high
   * - input_loop_phase_margin, deg, at least 55 (``input_loop``)
     - 65.3
     - 60.1
     - 58.8
     - 53.4 *
     - 69.4
   * - input_loop_rest, mV, within 5 (``input_loop``)
     - 0.35
     - 0.67
     - 0.59
     - 0.37
     - 0.50
   * - input_loop_saturation, devices, 0 (``input_loop``)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - range0..3_headroom, mV, at least 100 (``gain``)
     - 115, 122, 142, 166
     - 101, 116, 153, 124
     - 204, 213, 234, 230
     - 253, 257, 250, 284
     - 94 *, 105, 157, 189
   * - hold_cap_spread, %, at most 1 (``gain``)
     - 0.19
     - 0.20
     - 0.14
     - 0.18
     - 0.16
   * - injection_margin, mV, at least 50 (``gain``)
     - -29.1 *
     - -3.1 *
     - 47.2 *
     - -11.6 *
     - 33.6 *
   * - cancel_error, %, within 10 (``gain``)
     - +32.4 *
     - +19.0 *
     - -3.9
     - +5.3
     - +0.4
   * - unit_saturation_margin, mV, at least 0 (``gain``)
     - -65.2 *
     - -95.4 *
     - +44.7
     - +84.3
     - -76.9 *
   * - boundary_charge, %, within 1 (``boundary``)
     - -11.5 *
     - -13.3 *
     - -9.9 *
     - -12.9 *
     - -7.1 *
   * - buffer_settling, mV, at most 0.9 (``settling``)
     - 0.094
     - 0.152
     - 0.160
     - 0.207
     - 0.138
   * - buffer_phase_margin, deg, at least 60 (``buffer_loop``)
     - 74.1
     - 72.3
     - 73.0
     - 71.1
     - 75.7
   * - buffer_follow, mV, within 10 (``buffer_loop``)
     - -3.1
     - -6.2
     - -5.0
     - -2.6
     - -5.2
   * - buffer_saturation, devices, 0 (``buffer_loop``)
     - 0
     - 1 * (70 C)
     - 0
     - 0
     - 0
   * - comparator offset, mV (``comparator``, no row)
     - 4.4
     - 3.6
     - 0.6
     - 2.4
     - 2.1
   * - drivers: calibration cycles, steering overlap in ns (``drivers``, no row)
     - 34, 0.28
     - 34, 0.19
     - 34, 0.13
     - 34, 0.22
     - 34, 0.16

The comparator bench counts one wrong decision at four of the crossings;
it is the 1 mV overdrive case, inside the comparator's own offset, which
the calibration cancels for range 0.

What failed
-----------
- The input loop's phase margin falls to 53.4 degrees at ss with low
  passives: lower MIM capacitance moves the loop's compensation. The locked
  corners do not reach it (ss_cold has high passives).
- At 1.62 V (ss_hot_low, ff_hot_low) the held-side injection runs out of
  headroom between vdd and the 1.35 V reset level: its sources leave
  saturation (injection_margin negative), the standing share is no longer
  cancelled (cancel_error +19 to +32%), and the units leave saturation at
  77 pC.
- Range 0's headroom at 77 pC drops to 94 mV and the units leave saturation
  at ff with high passives.
- One buffer device leaves saturation at ff_hot_low, 70 C.
- boundary_charge and injection_margin miss everywhere, as at the locked
  corners.

None of these is mended yet. Each stands in ``signoff/pending`` under a
key that starts ``crossed_``.
