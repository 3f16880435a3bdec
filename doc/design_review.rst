Design review
=============

The channel plan was read against the specification before any circuit was
drawn, looking for cases that break it at the worst corner with real loads.
Each serious finding below changed the plan and has a bench or run that shows
the fix working. The minor ones are recorded with the reason for the choice
made. A second reading of the plan later added cases R17 to R22, and a
review of the channel as first built, with simulation, added R23 to R33,
and later runs R34 to R36. R36 is not mended.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 26

   * - ID
     - Severity
     - Failing case
     - Fix or reason
     - Covered by
   * - R1
     - serious
     - With plain NMOS steering switches the range node follows its cap for
       part of the window. Range 0's 64 drains then add to the 1 pF, so an
       empty window after a range-1 charge reads far above 150 mV and the
       range-0 slope kinks.
     - Range nodes held at one level by saturated steering cascodes whose
       size follows the range's unit count, the dump on the same slice.
     - ``channel`` (pedestal of every empty window, one after 77 pC on each
       bank), ``linearity`` (real steering edges on both banks)
   * - R2
     - serious
     - At 12.8 uA the splitter alone gives ``in`` a 25 ns time constant, and
       a fixed loop gain fast enough there has no phase margin at 2 mA. With
       the anode switched away in calibration only about 1.5 pF stays on
       ``in``.
     - Gain-stage load fed from a copy of the dump current, so loop gain
       falls as current rises. A 10 pF MIM stands in for the anode during
       calibration.
     - ``input_loop`` (phase margin at 12.8 uA, 32 uA, 128 uA, 512 uA,
       2.05 mA and in calibration, ``in`` at window end after 0.96 pC and
       77 pC)
   * - R3
     - serious
     - A class-A follower pulls the gate line down at only 0.5 mA after a
       77 pC pulse, so ``in`` rises and several empty windows read near 0.
     - Push-pull gate-line driver with about 1.5 mA of transient pull-down.
     - ``channel`` (empty windows after 77 pC on both banks),
       ``input_loop`` (``in`` after 77 pC)
   * - R4
     - serious
     - A clamp on the range node cannot go from nanoamperes to milliamperes
       fast enough, so range 0's units drop out on a large pulse and range 3
       integrates too much (gain ratio 3 near +5%).
     - Always-on overflow branch on every range (1/16 of its current), reset
       raised to 1.35 V with the threshold at 0.75 V.
     - ``gain`` (77 pC pulse, smallest range-node headroom over ``in``)
   * - R5
     - serious
     - A 16 um2 unit has 1.04% sigma on range 3, so most mismatch seeds miss
       the 4% ratio limit.
     - Units of at least 25 um2 near 11/V, each its own instance.
     - ``gain`` (ratio errors over 30 mismatch samples)
   * - R6
     - serious
     - The search reads range 0 at 600 mV, so its bow and the low MIM corner
       enter the pedestal, up to 6.6 mV at ff_hot.
     - Half-step branch, switching events under 2 fC, bow budgeted.
     - ``channel`` (pedestal at every corner), ``linearity``
   * - R7
     - serious
     - A single-pole buffer at 60 degrees needs 12 to 13.6 ns to settle to
       0.3% at ss_cold, against 9 ns available.
     - Mid-window precharge keeps steps under 240 mV, second pole at three
       times the unity-gain frequency or more, 1/wu at most 2 ns into 1.15 pF.
     - ``settling`` (at 0, 27 and 70 C at each corner), ``buffer_loop``
   * - R8
     - serious
     - Seams move with the MIM corners, so a charge placed 15% inside a seam
       reads the wrong range at ff_hot.
     - Bench charges at least 20% of a range inside every seam.
     - ``channel`` (function rows at every corner)
   * - R9
     - minor
     - The held cap shares charge with the precharged mux bus, about 2 mV per
       10 fF.
     - Pedestal read at the held node, the model carries the sharing.
     - ``channel`` (pedestal at the held node)
   * - R10
     - minor
     - Calibration trims only bank A of the range-0 comparator, so bank B
       and comparators 1 and 2 keep their offsets at the seams.
     - Left untrimmed. The comparator note on preamplifier gain gives an
       offset spread of about 7 mV sigma over eight mismatch samples,
       about four mantissa codes of 1.76 mV. That spread was measured on
       an earlier comparator with the same lvt loads and latch inputs.
       The present comparator, with a preamplifier per bank, has not
       been run over mismatch.
     - not run yet (the channel model's seam gap)
   * - R11
     - minor
     - The input gate switch injects about 10 fC in the window in which it
       closes.
     - The reconnect window and the two windows after it are never marked:
       ``cal_done`` rises at the clock rise that holds the third window
       after the reconnect.
     - ``channel`` (pedestal and function rows of every window read with
       ``cal_done`` high)
   * - R12
     - minor
     - A late comparator at a seam could move the mux select after the
       buffer has started to settle.
     - Select latch closing at 2.8 ns, range code registered from it.
     - ``channel`` (function rows)
   * - R13
     - minor
     - Releasing the reset late in the period needs a long delay with a
       wide corner spread.
     - Reset released at the rising edge, steering one make-before-break
       delay later, strobe timed from the steering edge.
     - ``channel`` (function rows at every corner)
   * - R14
     - minor
     - The MIM corners move full scale from 72 to 92 pC.
     - Stated in the signal plan, full scale per corner in the datasheet.
     - not built yet (datasheet)
   * - R15
     - minor
     - The native follower has headroom only at L = 0.5 to 0.6 um.
     - Length fixed in the input stage.
     - ``input_loop`` at ss_cold
   * - R16
     - minor
     - The first CPU estimate left out three temperatures and the drawn
       core's checks.
     - Budget recounted (about 130 CPU-minutes).
     - CI time of each landing
   * - R17
     - serious
     - A fixed steering gate level cannot keep the range node high enough
       for the units at 60 uA a unit and low enough for the cascode at
       0.1 uA a unit, at ss_cold. The overflow branch, sharing that gate,
       drops the node by far more than its weak-inversion 0.1 V.
     - Gate lines that follow the gate line itself through PMOS followers,
       so every range node sits a fixed step above ``in`` at any current,
       and a clamp four slices wide on a line 0.25 V lower in place of the
       1/16 branch.
     - ``gain`` (smallest range-node headroom over ``in`` during 77 pC, as
       project rows)
   * - R18
     - serious
     - After an overflow the range node ends the window low, and the fresh
       cap of the next window pays for lifting it, so an empty window after
       a large charge reads tens of millivolts high.
     - The integrating bank's reset is released about 3 ns after its
       steering turns on, so the range node is restored from vreset while
       the fresh cap is still held.
     - ``channel`` (pedestal of the empty windows after 77 pC on both banks,
       held to the pedestal row)
   * - R19
     - serious
     - After the fast fall of a 77 pC pulse the gate line lags, ``in`` rises,
       and the loop then undershoots, so the next window integrates too
       little.
     - A pull-down on ``in`` that acts when ``in`` rises a few millivolts
       above its level, with ``in`` at window end given its own row.
     - ``input_loop`` (``in`` at window end after 77 pC, a project row),
       ``channel`` (empty windows after 77 pC)
   * - R20
     - serious
     - In calibration the anode floats, so a photomultiplier pulse then
       drags it negative and pulls charge from ``in`` through the gate
       switch, clearing a trial bit wrongly.
     - While gated off, a park device from vdd, its gate following the gate
       line, holds the anode near the level of ``in``; a rest sink sets its
       current so that its Vgs matches the units' at tt.
     - ``input_recovery`` (``park_offset_mv``), ``channel`` (a 77 pC pulse
       during calibration, then every window read with ``cal_done``
       high)
   * - R21
     - serious
     - With the half step on during the search and off afterwards, the trim
       ends 50 to 150 nA low instead of centred.
     - The half step is off during the search and on for good afterwards.
     - ``channel`` (pedestal), the controller's own bench (not built yet)
   * - R22
     - serious
     - The mantissa was valid for only 0.2 ns before the clock fall, where
       the mux opened and the held bank was reset.
     - Mux off, precharge and held-bank reset move to about 2 to 3 ns after
       the clock fall, and the clock fall is the ADC's sampling edge.
     - ``channel`` (every window's mantissa is read at the clock fall)
   * - R23
     - serious
     - At ss_cold the input loop did not regulate at any temperature: the
       pull-down level shifter of the gate-line driver sat on its sink, and
       the ``input_loop`` bench still printed 113 degrees on that broken
       operating point.
     - A folded-cascode lvt gain stage whose output drives gates only, and a
       push-pull driver whose pull-down gate is shifted by a native copy of
       the pull-up and an lvt PMOS diode, so the rest current tracks over
       process and temperature. The bench solves each operating point first
       and prints no margin unless ``in`` rests within 5 mV of vref and every
       loop device is saturated by 20 mV. The buffer bench does the same.
     - ``input_loop`` at every corner and temperature (rows
       input_loop_rest and input_loop_saturation before the margin),
       ``buffer_loop`` (rows buffer_follow and buffer_saturation),
       ``channel`` at ss_cold
   * - R24
     - serious
     - The held nodes differed by range (1.30 pF on range 0, 1.17 pF on
       range 1) because the kick dummies were not padded and their channel
       charge followed the held voltage.
     - Every held cap is a 1 pF cap_mim_m3_1 and every held node carries the
       same cascode slices, injection fingers, reset switch, overflow
       detector and lift switch. The kick dummies are gone, because the
       rising steering kick now lands on the released cap.
     - ``gain`` (eight held-node capacitances from a charge balance, row
       hold_cap_spread, at every corner)
   * - R25
     - serious
     - The range-0 injection switch dropped its source out of saturation as
       the held cap fell, taking about 5% off range 0's slope, and at
       ss_cold the source started in triode.
     - Most of the standing current is injected into the range nodes, whose
       voltage hardly moves; the held-side share flows through L = 4 sources
       whose lvt cascodes are the bank switches.
     - ``gain`` (row injection_margin at every corner)
   * - R26
     - serious
     - 2.65 ns of every window integrated nowhere, between the steering edge
       and the delayed reset release.
     - The reset phase ends at the clock rise, before the steering edge. An
       overflowed cap is flagged by a detector and lifted back to vreset in
       the second half of its window, so its range node is restored before
       the other bank takes over; the flag counts as an overflow in the range
       decision.
     - ``boundary`` (row boundary_charge: pulses across a boundary and from
       the clock rise, on each bank), ``channel`` (empty window after 77 pC)
   * - R27
     - serious
     - Calibration integrated four windows as one, with one pair of steering
       edges and one reset release, so the trim could not land on 150 mV.
     - The drivers flip the steering to bank B for about 0.4 ns at each inner
       boundary of a trial, so the calibrating cap sees the edges of four
       windows, without a reset.
     - ``channel`` (pedestal of every empty window at every corner)
   * - R28
     - serious
     - The standing sink followed ``in`` and the injections did not; a 13%
       finger offset stood in for the difference at tt only.
     - The sink and the injection references are copies of one cascoded
       pair, the references' drains are held at the level of ``in``, and
       every finger equals its diode.
     - ``gain`` (row cancel_error at every corner)
   * - R29
     - serious
     - During calibration a 77 pC pulse dragged the parked anode to -0.76 V,
       the off gate switch conducted and the trial was corrupted.
     - An 800 um park device with its drain on vdd and its gate following
       the gate line while gated off (pulled to vss while gated on) carries
       the full 7.7 mA with the anode 85 to 196 mV below ``in``.
     - ``input_loop`` (calibration transient with 77 pC), ``channel``
       (77 pC during calibration at every corner)
   * - R30
     - serious
     - At the 77 pC peak the overflowed ranges' nodes came within 23 to
       66 mV of ``in``, so their units left saturation and range 3 read 24%
       high.
     - Clamp line coupled to the gate line, narrower clamps, no clamp on
       range 3, and the range-node levels redone with the larger units.
     - ``gain`` (range0..3_headroom and unit_saturation_margin at every
       corner)
   * - R31
     - serious
     - The gain bench fitted each slope through two charges on different
       banks, so bank offsets entered the slopes.
     - Three charges inside each range's window on each bank, slopes and
       ratios per bank, the worse bank printed.
     - ``gain`` with 30 samples (gain_ratio_1..3)
   * - R32
     - minor
     - The pending list quoted the mean minus three sigma as ratio 1's mean,
       and the README gave 1.07 pF for every held node.
     - Reasons and README rewritten from the last run.
     - the pending list and README, read at each landing
   * - R33
     - serious
     - One 25 um2 unit spread 1.2 to 1.6% over range 3's currents in the
       kit's mismatch, which varies voff as well as vth0, so range 3 alone
       reached 3.6 to 4.8% at three sigma.
     - Units of 48 um2 at W/L 12 (about 0.8% over range 3's currents), with a
       standing current of 4 uA a unit so that a unit's own charge still
       settles within the window after 77 pC.
     - ``gain`` with 30 samples, ``division`` of the drawn splitter
   * - R34
     - serious
     - One preamplifier tail, steered between banks, had not recovered
       from the bank flip by the strobe: nodes 70 mV past vthr kept their
       range.
     - A preamplifier and latch pair per bank, idle outputs shorted.
     - ``comparator_flip``, ``channel`` (1.3 pC)
   * - R35
     - serious
     - ``cal_done`` marked the reconnect window, into which the parked anode
       and park drain put 1.6 pC; the first windows read -192 to 141 mV at tt.
     - Park off at its gate while gated on, rest sink matched, two settle
       windows.
     - ``channel``
   * - R36
     - serious
     - A 77 pC pulse that ends earlier in its window than the channel
       bench's leaves the next empty window reading low; it fails at tt and
       ff_hot.
     - Not mended; the function rows stay pending.
     - ``channel`` (one pulse timing)


Where a covering run still misses
---------------------------------

The runs named above were made with ``signoff sim`` on the circuits of the
commit that holds this table; the figures are in the README and the pending
list. These covering rows still miss:

- R11, R20, R35: the first four windows read with ``cal_done`` high give
  154.3 to 154.4 mV at tt, within the pedestal's limits; at ss_cold (139.5
  to 139.9 mV) and ff_hot (143.7 to 144.1 mV) they equal the later windows,
  which miss because the search ends at the top code there. The parked
  anode rests 0.9 mV from ``in`` at tt, 23.6 mV below it at ss_cold and
  21.8 mV above at ff_hot (``input_recovery``).
- R23: the input loop regulates and keeps its margin at every locked corner
  (58.5 degrees worst, ff_hot), but at the crossed corner ss with low
  passives the margin is 53.1 degrees (``doc/crossed-corners.rst``).
- R24: met (hold_cap_spread 0.09 to 0.20% at the three corners; every held
  node 1.295 to 1.298 pF at tt). At the crossed corner ff_hot_low range 0's
  held nodes read 6.8% below the others. At ss_cold every node is
  1.44 pF, so the channel's charged windows read about 22% low there (the
  three notes on the function row).
- R25: injection_margin (57.0 mV worst, ss_cold) and cancel_error (-9.3%
  worst, ff_hot) are met at the three corners since the held-side sources
  went to W/L 8 with stronger bank lines (three notes on the injection
  margin).
- R26: boundary_charge misses at every corner (-10.4% at tt, -16.0% at
  ss_cold); see the three notes on the boundary charge.
- R27: the calibration's four windows see every window's edges. At tt the
  trim lands the empty windows before 77 pC at 154.3 to 154.4 mV, within
  the pedestal's limits; at ss_cold and ff_hot four trial windows at the
  top code stay short of vthr, so the trim lands low there, at 139.5 to
  139.9 mV and 143.7 to 144.1 mV (the note on the calibration landing high
  and three notes on the pedestal).
- R28: cancel_error is met at the three corners.
- R29: the calibration transient with 77 pC takes the anode 112 mV below
  ``in`` at tt, 196 mV at ss_cold and 85 mV at ff_hot, and moves ``in`` by
  at most 0.27 mV (``input_recovery``).
- R30: the headroom rows are met at the three corners; the units' saturation
  margin misses at ff_hot (-72.3 mV).
- R31, R33: gain_ratio_1 to 3 miss (+12.9, +26.5 and +28.4% at three sigma at tt); range 3
  reads high at large charges (three notes on the gain ratios). Much of the
  nominal error was charge that a range node keeps as it follows its held
  cap through the slice, largest on range 0 (the note on range-node
  charge); slices at L = 0.25 took the nominal errors at tt from +3.8,
  +7.6 and +24.7% to +0.9, +4.6 and +18.9% (+1.0, +4.6 and +18.8% in the
  run that made the README's table).
