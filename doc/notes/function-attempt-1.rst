Function at ss_cold, attempt 1: narrow shared-drain injection cascodes
======================================================================

Failure
-------
In the channel bench at ss_cold every window with a charge read 21 to 23%
below the value that the nominal shares, a 1 pF held node and a 150 mV
pedestal give, so the function row counted six bad windows there (the note
on charged windows reading low at ss_cold).

Cause
-----
The held node was 1.44 pF at ss_cold by the gain bench's charge balance. An
AC estimate of each device group on a held node at 1.0 V (ss, 0 C, scratch
deck) gave: the MIM 1123 fF, the 64 slice drains 88 fF, the 192 unshared
held-side injection cascode fingers (W=1 L=0.5) 99 fF, the kick or pad MIM
47 fF, the estimated wires 45 fF, the reset switch and its dummy 15 fF.

Fix
---
The injection cascodes into the held caps and their pads are fingers of
W=0.42 that share their drains (nf = 192, 48, 12 and 3, pads 144, 180 and
189), so every node still carries 96 drain stripes. At L=0.5 the narrow
fingers alone left the sources 53 mV closer to vdd at ss_cold, where the
cascodes pass their current in triode: injection margin 15 to 29 mV and
cancel error -11 to -21% in the gain bench. At L=0.35 the fingers keep about
the drive of W=1 L=0.5. At 1.62 V the level chain of the held-side lines
bottoms out and the lines sit one follower Vgs above ground, so the line
followers are twice as wide (Mfa, Mfb W=64, Mfc W=16, Mhf W=2.67, same
density as before), which lowers the lines 35 mV there. The diode loop's
cascode Mjch takes the same finger (W=0.42 L=0.35).

Result
------
``signoff sim signoff/homrex.toml gain --corner CORNER --samples 0`` and
``signoff sim signoff/homrex.toml channel --corner CORNER``:

=======  ==========================  ==============  ==============
Corner   Figure                      before          attempt 1
=======  ==========================  ==============  ==============
tt       held node                   1.298 pF        1.230 pF
tt       injection margin            202.6 mV        206.9 mV
tt       cancel error                -3.4%           -3.1%
tt       nominal ratio errors        3.8/7.6/24.7%   4.2/8.6/25.6%
tt       channel bad windows         2               2
tt       pedestal                    161 to 308 mV   166 to 322 mV
ss_cold  held node                   1.443 pF        1.363 pF
ss_cold  injection margin            65.1 mV         75.1 mV
ss_cold  cancel error                +0.3%           -4.4%
ss_cold  nominal ratio errors        5.7/2.3/13.2%   6.1/3.0/14.2%
ss_cold  channel bad windows         6               2
ss_cold  pedestal                    144 to 316 mV   140 to 316 mV
ff_hot   held node                   1.157 pF        1.097 pF
ff_hot   injection margin            289.1 mV        301.6 mV
ff_hot   cancel error                -9.0%           -4.5%
ff_hot   nominal ratio errors        3.0/9.5/27.7%   3.3/10.6/29.1%
ff_hot   channel bad windows         1               1
ff_hot   pedestal                    123 to 181 mV   137 to 201 mV
=======  ==========================  ==============  ==============

The gain ratios at tt from 30 samples moved from +15.9/+33.2/+35.3% to
+16.8/+34.0/+36.4% at three sigma. The eight held nodes spread by 0.10% at
tt, 0.71% at ss_cold and 0.07% at ff_hot (0.15% at ss_cold before).

At ss_cold four of the five charged windows now pass. The one left is
window 2, 0.5 pC on range 0, which reads 293.9 mV against 384.4 mV (23.5%
low): the pedestal right after calibration lands at 140 mV, and the window
takes 151 mV of signal where the gain bench's range-0 slope at the same
corner gives 173 mV. The other bad window at ss_cold is the first empty
window after 77 pC (in_recovery).

The change was kept at first, and the second and third attempts were made
on top of it. A full ``make test`` then read the range-0 linearity at
ss_cold at 2.44 mV against its 1.8 mV limit, and a scratch run of the
``linearity`` bench at ss_cold gave 2.81 mV with these cascodes and the
first attempt's slices, against 1.02 mV with the W=1 L=0.5 fingers. The
narrow fingers pass their current in triode near the top of the window at
1.62 V, so the injection into the cap changes over the first tens of
millivolts of its fall. At the crossings with 1.62 V and 70 C the held-node
spread also grew (5.7 to 19.0% at ff_hot_low, 0.44 to 5.5% at
ss_hot_low), and wider fingers at L=0.35 (W=0.7) made it worse (24.8 and
8.9%, and 1.57% at ss_cold). The change was reverted: the held-side
cascodes are again unshared W=1 L=0.5 fingers and the held node is 1.44 pF
at ss_cold.

View
----
The input stage and the splitter come from their extracted layouts
(capacitance only), every other block from its schematic.
