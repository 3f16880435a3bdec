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
                                            └─ standing sink 115.2 uA
   held caps A0..A3, B0..B3 ─┬─ comparators ×3 (vs vthr) ─ decode, select latch ─┐
                             └──────────────────── mux 8:1 ───────────────────────┴─ buffer ─ mant (1 pF)
   clk, rst_n ─ controller (SystemVerilog, in ngspice through d_cosim) ─ drivers ─ switches
```

## Results

All figures are of the schematic (nothing is drawn or extracted yet), from one
`signoff run signoff/homrex.toml` over the three locked corners; the bench of
each row is named. Rows not met stand in `signoff/pending` with their
reasons. The channel meets its function at typical; the corners, the gain
ratios and the pedestal are the open work.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| function_typical (bad windows) | 0 | 0 | | | `channel` |
| function (bad windows) | 0 | 0 | 8 | 9 | `channel` |
| calibration_cycles | at most 40 | 34 | 34 | 34 | `channel` |
| power | at most 7 mW | 5.50 mW | | | `channel` |
| pedestal | 145 to 155 mV | 160 to 166 mV | -54 to 19 mV | 109 to 253 mV | `channel` |
| gain_ratio_1, 2, 3 (three sigma, 30 samples) | within 4% | +31%, +42%, +91% | | | `gain` |
| linearity | at most 1.8 mV | 1.92 mV | 5.92 mV | 1.49 mV | `linearity` |
| buffer_settling (worst of 0, 27, 70 C) | at most 0.9 mV | 0.094 mV | 0.107 mV | 0.065 mV | `settling` |
| input_loop_phase_margin (worst of six cases, 0 to 70 C) | at least 55 deg | 56.9 deg | 63.8 deg | 56.4 deg | `input_loop` |
| buffer_phase_margin | at least 60 deg | 75.3 deg | 76.2 deg | 75.0 deg | `buffer_loop` |
| noise (stretch, estimate from .noise) | at most 1 mV | 1.98 mV | 2.12 mV | 2.23 mV | `noise` |
| in_recovery (project row) | at most 50 uV | 15.4 mV | 22.3 mV | 19.7 mV | `input_loop` |
| range 0 to 3 headroom at 77 pC (project rows) | at least 100 mV | 47, 45, 66, 155 mV | 74, 72, 143, 193 mV | 24, 23, 26, 155 mV | `gain` |

The channel bench at tt reads, window by window (mantissa drop below reset,
nominal in brackets): empty 164 and 164 mV (150), 0.5 pC 338 mV (384),
2.5 pC on range 1 320 mV (330), 12 pC on range 2 355 mV (361), 45 pC on
range 3 348 mV (332), 77 pC on range 3 612 mV (566), then empty 170, 168 and
165 mV (150). The model, the controller's own bench and its flow are not
built yet, so their rows are not measured.

## How it works

The anode pulls charge out of the input node `in`, which the input loop
holds near 0.17 V. The 128 identical common-gate units share the current
that replaces it, so each range node receives a fixed fraction of it.
Every unit also carries a standing current of about 1 uA, sunk from `in`,
because at the 0.1 uA of the pedestal alone a unit's own gate charge takes
about 20 ns to settle. The standing share of each range is cancelled at the
held cap of the integrating bank by a matched injection, so the caps see only
the anode charge and the 12.8 uA pedestal.

Each held cap is a 0.87 pF cap_mim_m3_1. With the drains of its 64 cascode
slices (off dummy slices pad ranges 1 to 3 to the same count) the held node
is about 1.07 pF on every range, so every range sees the same parasitic share.

The steering cascodes sit on gate lines that are PMOS source followers of the
units' gate line, so every range node stays a fixed step above `in` at any
current. A cap that overflows hands its range current to a clamp on a line
0.25 V lower, which keeps that range's units saturated. The bank that is
about to integrate is released from reset about 3 ns after its cascodes
turn on, so the range nodes are restored from the reset level and not from
the window.

| Time after the clock rise | Event |
|---|---|
| 0.35 ns | steering moves to the bank about to integrate (make before break) |
| 1.1 ns | comparator strobe |
| 2.8 ns | select latched, mux on, precharge off |
| 3 ns | integrating bank released from reset, window charge starts |
| 12.5 ns (clock fall) | ADC samples `mant`, range code registered |
| 14.5 to 15.5 ns | mux off, precharge on, held bank reset |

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
machine. It runs the benches at the locked corners and holds every figure to
its row. Only a run whose last line is `SIGNOFF PASS` is signed off; today
the channel ends `SIGNOFF OPEN`, with the open items in `signoff/pending`.
Besides it: ngspice (with its Icarus d_cosim link), xschem, Icarus Verilog,
tclsh and make, and the SKY130 kit under `$PDK_ROOT`.

## Commands

Two commands do everything on a fresh machine:

    make channel    # netlists the leaves, builds the controller, runs the channel at typical and prints its figures
    make test       # the tcltest suite, then signoff run on every configuration in signoff/, then signoff/pending

`.ci/run` installs what it needs and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics, one block a file |
| `spice/` | hand-written levels: the front end and the channel top, the controller's d_cosim wrapper |
| `benches/` | ngspice decks, one per bench |
| `rtl/` | the controller |
| `scripts/` | Tcl measurement scripts; `tests/` holds their tcltest files |
| `signoff/` | the configuration, the locked limits copy and the pending list |
| `doc/` | design review table and one note per design failure |
