Calibration lands high: four trial windows read three pedestals
===============================================================

Failure
-------
In the channel bench at tt every trial of the calibration read short of
the comparator's threshold, so the search climbed to code 63 with the half
step and an empty window then read 168 to 176 mV against 150. At ss_cold
the empty windows read 166 to 181 mV. At ff_hot the search also ends at
the top code, and an empty window reads 63 to 83 mV.

Cause at tt
-----------
To see the trial and the use windows side by side we ran a scratch copy of
the channel bench in which the controller is replaced by fixed waveforms:
one trial at code 32, then the reconnect period and ten ping-pong windows,
all through the real drivers. Its trial agrees within 4 mV with the
controller's first trial in a scratch copy of the full channel bench run
through that trial (409 against 412 mV at the strobe). At code 32 an
empty window reads 137 mV at the ADC's sample, but the four trial windows
reach only 409 mV, about three pedestals. The 139 mV that the trial misses
is made up as follows.

=========================================================  =========
Part of the four-window deficit at tt, code 32             mV
=========================================================  =========
inner boundaries: each flip reads about 17 mV short of     51
the end and start of a real window
held node's discharge slows as it falls                    40
mux sharing at the ADC's sample, which the comparator      26
never sees (about 6.6 mV a window)
first trial window starts with the gate closed             12
=========================================================  =========

The slope. In a scratch copy of the gain bench at tt (code 40, bank A
integrating four windows with no reset) the held-side injection stays at
89.6 uA, while the cascode's current falls from 98.2 to 94.8 uA as the held
node falls from 1.30 to 0.89 V. The cascode is not near triode (0.30 V of
Vds at the end against 0.05 V of Vdsat) and its gate line holds 1.306 V.
Its drain-induced barrier lowering at L = 0.15 lets its source, the range
node ``r0``, fall 21.6 mV with the drain (gm/gds falls from 18 to 12). The
lower ``r0`` takes 2.5 uA off the 64 range-0 units, whose share of the
fixed total moves to the other ranges, and opens the range-0 clamp from
0.79 to 1.65 uA. These two account for the 3.4 uA that the cascode loses.
In the channel copy the net discharge of the four trial windows is 5.9,
5.6, 5.3 and 4.9 uA against 5.9 uA in a use window.

The flips. At an inner boundary bank A is off for only about 0.25 ns.
Its held-side injection line rises only part of the way to vdd and comes
back at once, while the cascode's line comes back more slowly, so for
about a nanosecond the injection runs ahead of the cascode and lifts the
held node. 1.5 ns into a flip the cascode carries 14 uA against 53 uA of
injection, where 1.5 ns into a window start it carries 125 uA against
92 uA.

At ss_cold
----------
The channel copy at ss_cold, code 32, reads 503 mV over the four trial
windows against 141 mV for a settled empty window, so the trial sees 3.6
use windows. The trim then lands near code 55, where an empty window reads
about 170 mV.

Cause at ff_hot
---------------
With the gate open, an empty window at ff_hot reads 31 mV at code 40 in
the scratch copy of the gain bench, against 77 mV with the gate closed.
Two leaks take the pedestal current. The range-0 clamp carries 4.4 uA at
rest (0.8 uA at tt), and with the gate open the park switch of the input
stage, 200 um of PMOS at L = 0.15, leaks 2.7 uA from vdd through the park
device into the anode and ``in``. The held-side injection is also closer
to the cascode's current (92.0 against 94.6 uA). In the channel copy at
code 32 a settled empty window reads 46 mV, so even the top code gives
only about 85 mV and every trial reads short. The flips make it worse:
at ff_hot each inner flip lifts the held node by about 53 mV, where a
window start takes 19 mV extra, and the four trial windows at code 32 add
up to 10 mV.

Fix tried
---------
Three attempts are recorded in their own notes (longer steering cascodes,
the same with a stronger line boost, and a longer calibration flip). None
of them is kept. A fix must mend the flips and the slope together, and
even then the mux sharing at the sample and the closed gate in the first
trial window leave about 38 mV of the deficit at tt.

Later circuit
-------------
The figures above are from the circuit before the range clamps moved to
an n+ diffusion offset (the third attempt on range-0 linearity at
ff_hot) and the held-side sources to W/L 8 (the third attempt on the
injection margin). With both, the channel bench
(``signoff sim signoff/homrex.toml channel --corner CORNER``) reads empty
windows of 161 to 167 mV at tt, 144 to 151 mV at ss_cold and 123 to
132 mV at ff_hot, outside the windows after 77 pC. The range-0 clamp at
ff_hot now leaks 1.85 uA at rest. The breakdown of the deficit was not
repeated on that circuit.

View
----
The channel figures and the channel copy are from the transistors with
the input stage and the splitter extracted. The gain-bench copies have
the splitter and the input stage extracted. Every other block is
schematic.
