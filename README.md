# Homrex

Homrex is a self-calibrating multiranging gated integrator for one
photomultiplier anode, in SKY130. Every 25 ns window of a 40 MHz clock
integrates the anode charge on four binary-weighted ranges at once, picks the
finest range that did not overflow, and holds that range's voltage as the
mantissa for a downstream 8-bit flash ADC, with a 2-bit range code. The four
ranges take 1/2, 1/8, 1/32 and 1/128 of the anode-plus-bias current, so the
channel covers about 14 bits, from a few femtocoulombs to about 77 pC. At
start-up a SystemVerilog controller trims the pedestal DAC so that an empty
window reads 150 mV on range 0.

```
 anode ─[gate: anode or 10 pF cal MIM]─ in ─┬─ 128 common-gate units, gate gl ─┬─ r0 (64) ─┐
                                            │                                  ├─ r1 (16) ─┤ steering cascodes A/B
  in, vref ─ PMOS followers ─ lvt pair ─────┤ push-pull ─ gl                   ├─ r2 (4)  ─┤ on lines that track gl,
             (cascoded, 1.2 pF at go)       │                                  ├─ r3 (1)  ─┤ clamps, 2 × 1 pF caps,
                                            ├─ pedestal DAC (6 bit + half step)└─ dump (43)┘ standing-share injection
                                            └─ standing sink 512 uA (4 uA a unit)
   held caps A0..A3, B0..B3 ─┬─ comparators ×3 (vs vthr) ─ decode, select latch ─┐
                             └──────────────────── mux 8:1 ───────────────────────┴─ buffer ─ mant (1 pF)
   clk, rst_n ─ controller (SystemVerilog, in ngspice through d_cosim) ─ drivers ─ switches
```

## Results

Every figure below is from the transistors: the input stage and the
128-unit splitter from their extracted layouts (capacitance only), every
other block from its schematic with junction areas and estimated wire
loads. Each was printed by `signoff run signoff/homrex.toml` (the benches
`signoff sim signoff/homrex.toml BENCH --corner CORNER` run, the gain ratios
with the row's 30 mismatch samples) on the circuits of the commit that holds
this file; the bench is named in each row. Rows not met stand in
`signoff/pending` with their reasons and best figures. The channel
calibrates within 37 periods at every corner: the search takes 34, and
`cal_done` then stays low for the window in which the anode is reconnected
and the two windows after it, so that no window read with `cal_done` high
carries the reconnect (the design note "First windows after calibration
read from the reconnect"). The channel bench reads every window from the
first clock fall with `cal_done` high. At tt the four empty windows before
the first charge read 154.3 to 154.4 mV at the held node, within the
pedestal's limits; at ss_cold they read 139.5 to 139.9 mV and at ff_hot
143.7 to 144.1 mV, where the search ends at its top code. With the channel
bench's pulses, 5.5 to 17.5 ns into their windows, the first empty window
after 77 pC reads high at tt and ss_cold, and at ff_hot every window is
within the function rows. A 77 pC pulse that ends earlier in its window
leaves the next empty window reading low instead, and that window fails at
ff_hot and tt; no bench here runs that timing. At ss_cold every charged window reads about 22% low on its
1.44 pF held node, so the function rows are not met there.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| function_typical, function (bad windows) | 0 | 1 | 7 | 0 | `channel` |
| calibration_cycles | at most 40 | 37 | 37 | 37 | `channel` |
| power | at most 7 mW at tt | 6.50 mW | 5.36 mW | 7.81 mW | `channel` |
| pedestal (every empty window) | 145 to 155 mV | 154.3 to 306.4 mV | 139.5 to 317.4 mV | 125.9 to 144.1 mV | `channel` |
| gain_ratio_1, 2, 3 (three sigma of 30 samples, tt) | within 4% | +12.9, +26.5, +28.4% | | | `gain` |
| gain ratios, nominal devices | | +1.01, +4.60, +18.81% | +3.57, -1.44, +10.92% | -2.23, +3.70, +15.83% | `gain` |
| linearity (0 to 0.88 pC at code 32, lower part of the window) | at most 1.8 mV | 0.13 mV | 0.51 mV | 0.87 mV | `linearity` |
| buffer_settling (worst of 0, 27, 70 C) | at most 0.9 mV | 0.17 mV | 0.094 mV | 0.16 mV | `settling` |
| input_loop_phase_margin (worst of seven cases, 0 to 70 C) | at least 55 deg | 61.6 deg | 65.1 deg | 58.5 deg | `input_loop` |
| buffer_phase_margin | at least 60 deg | 73.3 deg | 74.1 deg | 73.0 deg | `buffer_loop` |
| noise (stretch, estimate from .noise) | at most 1 mV | 5.1 mV | 4.6 mV | 5.4 mV | `noise` |
| in_recovery (project row) | at most 50 uV | 14.3 mV | 24.7 mV | 16.9 mV | `input_recovery` |
| boundary_charge (project row) | within 1% | -10.4% | -16.0% | -11.3% | `boundary` |
| range 0 to 3 headroom at 77 pC (project rows) | at least 100 mV | 188, 195, 221, 244 mV | 212, 216, 184, 223 mV | 115, 128, 169, 141 mV | `gain` |
| hold_cap_spread (project row) | at most 1% | 0.20% | 0.13% | 0.09% | `gain` |
| injection_margin (project row) | at least 50 mV | 195.4 mV | 57.0 mV | 284.1 mV | `gain` |
| cancel_error (project row) | within 10% | -3.4% | +0.3% | -9.3% | `gain` |
| unit_saturation_margin (project row) | at least 0 mV | +32.9 mV | +69.2 mV | -72.3 mV | `gain` |
| input_loop_rest, saturation (project rows) | within 5 mV, 0 devices | 0.41 mV, 0 | 0.35 mV, 0 | 0.59 mV, 0 | `input_loop` |
| buffer_follow, saturation (project rows) | within 10 mV, 0 devices | -3.5 mV, 0 | -3.1 mV, 0 | -5.0 mV, 0 | `buffer_loop` |
| flip_decision (project row, 0, 27 and 70 C) | 0 wrong decisions | 0 | 0 | 0 | `comparator_flip` |

The `linearity` bench fits a line to twelve windows of 0 to 0.88 pC at
pedestal code 32. In the run that made the table their drops below reset
ran from 127 to 458 mV at tt, 107 to 404 mV at ss_cold and 105 to 462 mV at
ff_hot. The fit therefore takes in some points below the 150 mV foot of the
range-0 window and none above 462 mV, so the upper part of the window up to
600 mV is not swept and the figures hold only for the part that is. That
upper part stands in `signoff/pending`.

The drawn blocks have their own configurations: `signoff/input_stage.toml`
(phase margin of the extracted input stage: 62.1, 65.6 and 59.2 degrees
worst at tt, ss_cold and ff_hot) and `signoff/splitter.toml` (charge to
range 3 against range 0 from the extracted array, within -2.0 and +2.0% at
three sigma of 30 samples at tt). The layouts are described in
`doc/input-stage-layout.rst` and `doc/splitter-layout.rst`.

The channel bench at tt reads, window by window (mantissa drop below reset,
nominal in brackets): empty 158, 157, 157 and 158 mV (150), 0.5 pC 340 mV
(384), 1.3 pC on range 1 175 mV (190), 2.5 pC on range 1 289 mV (330),
12 pC on range 2 309 mV (361), 45 pC on range 3 302 mV (332), 77 pC on
range 3 516 mV (566), then empty 308, 164 and 159 mV (150). The 1.3 pC
window takes range 0's held node 36 mV past vthr, short of the overflow detector's trip
at 75 mV, so the comparator alone moves it to range 1. The nominal values
take a 1 pF held node, so a charged window reads about 8 to 14% low at tt
and 21 to 23% low at ss_cold, where the 1.3 pC window stays on range 0,
30 mV short of vthr. The
model, the controller's own bench and its flow are not built yet, so their
rows are not measured.

Each held node measures 1.295 to 1.298 pF at tt, 1.441 to 1.443 pF at
ss_cold and 1.156 to 1.157 pF at ff_hot in the gain bench, from a charge
balance (known charge in, held drop out): the 1 pF cap_mim_m3_1 at its
corner plus the drains of its cascode slices, injection cascodes, reset
switch, overflow detector and lift switch, equal on every range and bank.

The front end reaches its operating point about 400 ns after the supply
ramp starts (bias lines, `vref`, the injection gate lines), so `rst_n` must
stay low at least 350 ns after the supply is up; the channel bench releases
it at 456 ns.

## How it works

The anode pulls charge out of the input node `in`, which the input loop
holds at `vref`, about 0.24 V at tt. The 128 identical common-gate units
(W/L 24/2) share the current that replaces it, so each range node receives
a fixed fraction of it. Every unit also carries a standing current of 4 uA,
sunk from `in` by a cascoded sink, so that a unit's own gate charge settles
within the window even after 77 pC. The standing share of each range is
cancelled by matched injections, 2.5 uA a unit into the range nodes and
1.5 uA a unit into the held cap of the integrating bank, so the caps see
only the anode charge and the pedestal that the DAC sets.

The steering cascodes sit on gate lines that are PMOS source followers of
the units' gate line, so every range node stays a fixed step above `in` at
any current. The slices are L = 0.25 devices, so a range node moves only
a few millivolts as the held cap falls and keeps little of the window's
charge (the design note "Range-node charge follows the held cap"). A cap
that overflows is flagged by a detector and lifted back to the reset level
in the second half of its window, so its range node is restored before the
other bank takes over; the flag counts as an overflow in the range
decision.

Each range comparator has a preamplifier for each bank, and both run all
the time, so the held bank's preamplifier has followed its node through the
window and is ready when the strobe comes, under a nanosecond after the
bank flips. The bank selects which of two latch input pairs the strobed
tail feeds. A transmission gate shorts the outputs of a bank's
preamplifier while that bank is reset or integrates, so the idle latch
pair takes equal charge from both latch sides when the latch fires.

| Time after the clock rise | Event |
|---|---|
| 0.2 ns | the bank about to integrate leaves reset |
| 0.37 ns | steering moves to that bank (make before break, 0.18 ns overlap), window charge starts |
| 1.1 ns | comparator strobe on the held bank |
| 2.8 ns | select latched, mux on, precharge off |
| 12.5 ns (clock fall) | ADC samples `mant`, range code registered |
| 14.5 ns | mux off, precharge on |
| 14.7 ns | held bank reset |

The times are from the `drivers` bench at tt, on the schematic (`signoff sim
signoff/crossed/crossed.toml drivers --corner tt --samples 0`).

## Ports

| Port | Direction | Bench source or load |
|---|---|---|
| anode | in | current source with 10 pF to ground |
| clk, rst_n | in | 0 to vdd, 0.5 ns edges, 50 ohm |
| iref | in | 10 uA into the pin, 10 Mohm in parallel |
| vreset, vthr | in | 1.35 V and 0.75 V through 10 ohm, MIM decoupled on chip |
| vdd, vss | supply | vdd through 0.5 ohm, ramped over 100 ns |
| mant | out | 1 pF cap_mim_m3_1 |
| range[1:0], bank, cal_done | out | an inverter each |

## Tools

The project needs `signoff`, the sign-off tool installed on this kind of
machine. It runs the benches at the locked corners, checks the drawn blocks
(DRC, LVS, extraction) and holds every figure to its row. Only a run whose
last line is `SIGNOFF PASS` is signed off; the channel's configuration ends
`SIGNOFF OPEN` while rows stand in `signoff/pending`. Besides it: ngspice
(with its Icarus d_cosim link), xschem, Magic, Icarus Verilog, tclsh and
make, and the SKY130 kit under `$PDK_ROOT`.

## Commands

Two commands do everything on a fresh machine:

    make channel    # netlists the leaves, builds the controller, runs the channel at typical,
                    # prints its figures and which rows it missed; fails only if the simulation fails
    make test       # the tcltest suite, then signoff run on every configuration in signoff/
                    # (homrex, input_stage, splitter, side by side), then signoff/pending

One more runs outside CI: `make -j2 crossed` runs each block's shortest bench
at the crossed corners of `signoff/crossed/crossed.toml`; its figures are in
`doc/crossed-corners.rst`. `make layout` draws the input stage and the
splitter in Magic (`layout/*.tcl`) into `build/layout/`.

`.ci/run` installs what it needs and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics, one block a file |
| `spice/` | hand-written levels: the front end and the channel top, the controller's d_cosim wrapper |
| `benches/` | ngspice decks, one per bench, and the shared sources of the front-end benches |
| `layout/` | Magic Tcl scripts that draw the input stage and the splitter |
| `rtl/` | the controller |
| `scripts/` | Tcl measurement scripts; `tests/` holds their tcltest files |
| `signoff/` | the three configurations, the locked limits copies, the pending list and the crossed corners |
| `doc/` | design review table, layout notes and pictures, crossed corners, and one note per design failure in `doc/notes/` |
| `tests/` | tcltest files, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
