First empty window after 77 pC reads higher with the wider clamps
=================================================================

Failure
-------
When the range clamps went to six slices a unit on the n+ diffusion offset
(the third attempt on range-0 linearity at ff_hot), the first empty window
after the 77 pC charge in the channel bench at tt rose from 256 to 312 mV,
and the one after it from 179 to 186 mV, against 150 mV within 20%. The
function_typical row went from one bad window to two. At ss_cold the first
window moved from 320 to 326 mV. At ff_hot it read 189 mV against 69 mV
before, where the trim had landed far low.

Cause
-----
Not isolated by a run of the window itself. The change tripled the clamp
gates and the coupling cap ``Cgl`` (4 to 12 pF) and made ``Rdel`` about
2.9 kohm instead of 2.5. The note on range-node charge later found that an
overflowed range node sits about 0.1 V low on its clamp and climbs back
with charge from the cap that starts the next window, and the wider clamp
is half of range 0's node capacitance (1.2 of about 2.4 pF), which fits the
rise. The third function attempt raised the clamp gate 60 mV and the window
at ss_cold fell from 317 to 244 mV, though at a cost that ruled it out.

Fix
---
None yet. The change was kept because it meets the linearity row at every
corner, raises the units' saturation margin at tt and ss_cold, and takes
the ff_hot channel from six bad windows to one. The window after 77 pC is
counted in the pending reasons of the function rows.

View
----
Channel bench, ``signoff sim signoff/homrex.toml channel --corner CORNER``,
on the circuit before the clamp change (the held-side sources at W/L 2) and
after it. The input stage and the splitter come from their extracted layouts
(capacitance only), every other block from its schematic. With the
held-side sources later at W/L 8 the same windows read 310 and 182 mV at tt.
