Held nodes differed in capacitance by range
===========================================

Failure
-------
A charge balance over the gain bench of the first build (charge delivered by
the cascode, less the injection, over the held drop) gave 1.30 pF on range 0
and 1.17 pF on range 1. Range 0 lost about 18% of its slope against the other
ranges before any mismatch.

Cause
-----
The MIM was 0.87 pF, and the rest of each node came from devices that
differed by range. The kick dummies (W = 160, 40, 10 and 2.5 um, gated by the
other bank's line) were not padded, and they formed a channel at the end of
the window whenever the held voltage sat more than a threshold below that
line, so their charge followed the held voltage. A later padding with the
off devices tied to vdd and vss leaked at ff_hot (an lvt PMOS at Vgs = 0 on
ranges 1 to 3 only) and spread the nodes by 10% there.

Fix
---
Every held cap is a 22.2 um square cap_mim_m3_1, 1.000 pF at tt. Each node
carries the same 64 cascode slice drains, the same 64 fingers of held-side
injection cascode, the same reset switch and the same 41 fF of MIM. The slices
and fingers that a range does not use are off devices whose sources sit on the
range node or the injection node, so they are biased like the held bank's own
devices and leak no more than they do.

The kick dummies are gone. The bank about to integrate now leaves reset before
its steering edge, so the rising bank line lands on the cap and the falling
one at the end of the window takes the same charge back. What was left was to
keep the cap near vreset at the window start, where the held-side injection
has only 0.27 V at ss_cold. A linear MIM from the other bank's line does that
on ranges 0 and 1 (41 fF and 11 fF against the slice overlap); ranges 2 and 3
kick by under 3 mV, and their nodes get the same 41 fF as a plain cap to vss.
The slices were also narrowed from 5 um to 2.5 um, which halves the kick and
the drain load.

=======  =========  =========================
Corner   Held node  Spread of the eight nodes
=======  =========  =========================
tt       1.228 pF   0.08%
ss_cold  1.367 pF   0.15%
ff_hot   1.096 pF   0.04%
=======  =========  =========================
