Charged windows read low at ss_cold
===================================

Failure
-------
In the channel bench at ss_cold every window with a charge reads 21 to 23%
below the value that the nominal shares, a 1 pF held node and a 150 mV
pedestal give (0.5 pC: 299 against 384 mV), so the function row counts five
bad windows there besides the window after 77 pC. At tt the same windows
read about 14% low and pass.

Cause
-----
The gain bench's charge balance gives every held node 1.44 pF at ss_cold,
1.30 pF at tt and 1.16 pF at ff_hot. The 1 pF ``cap_mim_m3_1`` moves with
its corner, and about 0.3 pF comes on top from the devices on the node: the
192 unshared drains of the held-side injection cascodes, the 64-finger
steering slices and their dummies, the kick caps, the reset switch and the
wire. Every node carries the same load, so the spread between nodes stays
at 0.2% while the common value is 30 to 44% above 1 pF.

Fix
---
Three recorded attempts (the three notes on the function row at ss_cold).
The first folded the held-side injection cascodes into W=0.42 fingers that
share their drains, which took the node to 1.36 pF at ss_cold and left one
charged window bad there, but it broke the range-0 linearity at ss_cold and
was reverted. The second cut the charge that the range nodes keep and is
kept; window 2 at ss_cold now reads 304.9 mV against the 307.5 mV that 20%
allows. The third was reverted. The node is 1.44 pF at ss_cold again: the
MIM at its high corner alone is 12% above 1 pF, and the node carries about
0.3 pF of drains, pads and wire besides. The row stays in the pending list.

View
----
Channel bench, ``signoff sim signoff/homrex.toml channel --corner ss_cold``,
and gain bench, ``signoff sim signoff/homrex.toml gain --corner CORNER
--samples 0``, from the run of the circuit that the README's table gives.
The input stage and the splitter come from their extracted layouts
(capacitance only), every other block from its schematic.
