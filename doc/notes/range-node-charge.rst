Range-node charge follows the held cap
======================================

Failure
-------
After the held node was cut to 1.36 pF at ss_cold (the first function
attempt), window 2 of the channel bench, 0.5 pC on range 0, still read 23.5%
below its expected value there. Its signal was 151 mV where the gain bench's
range-0 slope at the same corner gave 173 mV, and the range-0 slope was 6%
under the share that the node's capacitance gives.

Cause
-----
A scratch copy of the channel bench at ss_cold saved the slice, clamp and
injection currents of range 0 and the range node r0 over windows 0 to 3
(``tran 0.2n 1500n 1380n``, ``write``). Over window 2 the slice into cap B
took 2.496 pC and the held-side injection gave 2.085 pC; the empty window
before took 2.269 and 2.079 pC. So the charge brought by 0.5 pC was 0.227 pC
where the share is 0.250 pC; the clamp took 3 fC of the difference.

The rest stayed on r0. The slices are L = 0.15 devices, and their source
follows their drain: at fixed current a 300 mV fall of the held cap moves
the source 15 mV at ss_cold, 18 mV at tt and 23 mV at ff_hot (DC sweep of
one slice, scratch deck). r0 fell 7 mV from the window's start to its end,
and it carries about 2.4 pF by an AC estimate at ss_cold: 1.20 pF of the
clamp Mk0 (W = 1920), 0.94 pF of the 64 unit drains, 0.23 pF of the two
slice groups, before wiring. The slice passes the units' current less what
r0's capacitance gives up, so a window loses about C(r0) times the fall of
r0, in proportion to its drop. The error scales with the range node's
capacitance, which scales with its units, so it is largest on range 0 and
shows in every gain ratio.

The same charge comes back at the next window, from the other bank's cap,
when r0 climbs back to its level. After an overflow r0 sits about 0.1 V low
on its clamp, and the cap that starts the next window pays about
C(r0) x 0.1 V: this is consistent with the first empty window after 77 pC
reading 166 mV high at ss_cold, and with that window reading higher since
the clamps were widened (the note on the first empty window after 77 pC).

Fix
---
Slices with less drain-to-source feedback: the second and third function
attempts lengthen them. The recharge after an overflow is not mended.

View
----
Schematic of every block but the input stage and the splitter, which are
extracted (capacitance only). The AC estimate and the slice sweep are
scratch decks at the ss corner, 0 C, with nominal bias points; they were
not committed.
