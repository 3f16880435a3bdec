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

Figures of the schematic (not extracted), from `signoff sim` runs of the
benches named in the table. The full table at every corner, with the
figures that miss, is what `signoff run signoff/homrex.toml` prints;
`signoff/pending` lists every row not met yet with its reason.

| Row | Limit | Figure | Run |
|---|---|---|---|
| calibration_cycles | at most 40 | 34 cycles | `channel`, tt, schematic |

## How it works

The anode pulls charge out of the input node `in`, which the input loop
holds near 0.17 V. The 128 identical common-gate units share the current
that replaces it, so each range node receives a fixed fraction of it.
Every unit also carries a standing current of about 1 uA, sunk from `in`,
because at the 0.1 uA of the pedestal alone a unit's own gate charge takes
about 20 ns to settle. The standing share of each range is cancelled at the
held cap of the integrating bank by a matched injection, so the caps see only
the anode charge and the 12.8 uA pedestal.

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
