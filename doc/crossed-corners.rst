Crossed corners
===============

``make crossed`` runs each block's shortest bench once, outside CI, with
nominal devices, at five crossings that the specification's ranges allow
and that the locked corners do not cover. The crossings are in
``signoff/crossed/crossed.toml``; each run's log is
``build/crossed/CROSSING.BENCH.log``. The figures below are from one
``make -j6 crossed`` on the circuits of the commit that holds this file,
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
     - 65.1
     - 59.8
     - 58.5
     - 53.1 *
     - 69.0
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
     - 138, 145, 158, 161
     - 94 (missed), 108, 145, 118
     - 207, 216, 242, 214
     - 269, 273, 258, 293
     - 103, 113, 166, 183
   * - hold_cap_spread, %, at most 1 (``gain``)
     - 0.49
     - 6.84 *
     - 0.26
     - 0.23
     - 0.16
   * - injection_margin, mV, at least 50 (``gain``)
     - 119.0
     - 121.8
     - 260.1
     - 152.9
     - 235.6
   * - cancel_error, %, within 10 (``gain``)
     - -1.0
     - -3.8
     - -6.6
     - -3.7
     - -3.9
   * - unit_saturation_margin, mV, at least 0 (``gain``)
     - -35.5 *
     - -94.0 *
     - +57.2
     - +110.5
     - -60.3 *
   * - boundary_charge, %, within 1 (``boundary``)
     - -11.8 *
     - +12.1 * (and -12.1)
     - -10.0 *
     - -14.1 *
     - -7.6 *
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
     - 0.1
     - 0.4
     - 0.1
     - 0.1
     - 0.1
   * - flip_decision, decisions, 0 (``comparator_flip``, 0 to 70 C)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - drivers: calibration cycles, steering overlap in ns (``drivers``, no row)
     - 37, 0.28
     - 37, 0.19
     - 37, 0.13
     - 37, 0.22
     - 37, 0.16

The comparator bench counts no wrong decision at any crossing, down to
its 1 mV overdrive case.

What failed
-----------
- The input loop's phase margin falls to 53.1 degrees at ss with low
  passives: lower MIM capacitance moves the loop's compensation. The locked
  corners do not reach it (ss_cold has high passives).
- At ff_hot_low (1.62 V, 70 C) the held-side injection's cascodes pass
  their current in triode, because vdd leaves only 0.27 V above the reset
  level for the sources and the cascodes. Range 0's held nodes then read
  1.07 to 1.08 pF from the charge balance against 1.12 to 1.15 pF for the
  others (hold_cap_spread 6.8%), and range 0's headroom at 77 pC is 94 mV.
- The units leave saturation at 77 pC at both low-supply crossings and at
  ff with high passives, as at ff_hot.
- One buffer device leaves saturation at ff_hot_low, 70 C.
- boundary_charge misses everywhere, as at the locked corners.

Since the first run of these crossings, the held-side injection sources
moved to W/L 8 with stronger bank lines, which brought injection_margin and
cancel_error within their rows at every crossing, and the range clamps
moved to an n+ diffusion offset, which brought range 0's headroom at ff with
high passives back above 100 mV. The steering slices then went to
L = 0.25 (the second function attempt); the held-node spread at ff_hot_low
went from 5.7 to 7.0% with it, and the boundary case there from +17.8 to
-12.7%. Narrow shared-drain held-side cascodes (the first function attempt,
reverted) had made that spread 19.0% and put ss_hot_low at 5.5%. With the
input stage's park switched off at its gate, the present run gives 6.8% and
+12.1%. None of
the misses above is mended. Each stands in ``signoff/pending`` under a key
that starts ``crossed_``.
