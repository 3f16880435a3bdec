Injection margin, attempt 3: sources at W/L 8 with more cascode drive
=====================================================================

Failure
-------
With the second attempt (faster bank lines, diode-loop drain at vreset)
injection_margin still read 23.6 mV at ss_cold. The smallest margin came
before the pulse in windows 17 to 24, where range 0's held cap stands up to
0.1 V above vreset after the previous window's overflow (the note on the
second attempt), so only 0.17 V is left between vdd and the held cap for
the source and its cascode.

Cause
-----
At W/L 2 the sources need about 0.09 V of Vdsat at ss_cold and their
cascodes, whose gate lines sit at a fixed level, need the rest, so with
0.17 V left neither has room.

Fix tried
---------
The second attempt's circuit with three more changes in the held-side
injection.

The sources ``Mjh0`` to ``Mjh3`` and their diode ``Mjdh`` are at W=4
L=0.5, so W/L 8 with the same 2 um2 of gate a finger. Every current stays
as before and the line ``pinj_hold`` carries the same gate area, but Vdsat
falls from 0.091 to 0.060 V at ss_cold.

The diode ``Mhl`` that sets the bank-line level is W=1.5 instead of 2.5, so
the bank lines sit about 20 mV lower. At rest the sources get 0.169 V at
ss_cold and 0.382 V at ff_hot, and when the held cap stands above vreset
the cascodes have more gate drive to pass the current in triode.

The shorter sources follow their drain voltage more closely, so the level
device of the diode loop had to be more exact. At L=1, ``Mjlh`` held
``reset_level`` 59 mV above vreset at ff_hot, where ``pinj_hold`` is at
1.16 V and ``Mjlh`` had only 0.25 V across it, and the held-side
injection came out 0.15% high. ``Mjlh`` (W=32) and its replica ``Mlr``
(W=10) are at L=4, which brings ``reset_level`` within 14 mV of vreset
at ff_hot (scratch copy of the bench).

Result
------
Gain bench, ``signoff sim signoff/homrex.toml gain --corner CORNER
--samples 0`` at tt, ss_cold and ff_hot, and ``signoff sim
signoff/crossed/crossed.toml gain --corner CORNER --samples 0`` at
ss_hot_low and ff_hot_low, nominal devices:

=========================  =========  =========  =========  ==========  ==========
Figure                     tt         ss_cold    ff_hot     ss_hot_low  ff_hot_low
=========================  =========  =========  =========  ==========  ==========
injection_margin (mV)      202.1      64.3       285.2      122.9       122.2
cancel_error (%)           -3.39      +0.24      -8.98      -1.12       -3.13
hold_cap_spread (%)        0.174      0.144      0.137      0.450       6.45
r0 headroom (mV)           172        170        123        115         101
r1 headroom (mV)           179        173        136        122         116
r2 headroom (mV)           208        136        170        142         153
r3 headroom (mV)           240        230        137        166         124
unit_saturation (mV)       +6.9       +19.1      -72.0      -65.3       -95.4
ratio1 error (%)           +3.28      +5.38      +3.02      +4.33       +4.98
ratio2 error (%)           +7.64      +3.71      +6.40      +13.6       +11.8
ratio3 error (%)           +25.9      +13.7      +37.4      +38.1       +37.6
=========================  =========  =========  =========  ==========  ==========

The bench's operating-point check passed in every run. The first run of
this attempt, with ``Mjlh`` and ``Mlr`` at L=1, read the same margins and
cancel_error -4.15%, -1.11% and -10.86% at tt, ss_cold and ff_hot, so it
missed at ff_hot.

Both project rows are met at all five corners, and the held-side
injection is within 0.12% of its share of the sink at each of them. What is
left of cancel_error is the range-side injection (0.36% high at ff_hot).
The nominal gain-ratio errors rise by 0.15 to 0.42 points at tt and
ff_hot against the first attempt, which we put down to the shorter
sources' lower output resistance. The gain-ratio spread under mismatch
was not run; at the same gate area a W/L 8 source has more current
mismatch than a W/L 2 one.

Fix kept, and what it costs at a crossed corner
-----------------------------------------------
The change is kept, because it meets both rows at the three locked
corners. Under mismatch it also narrows the gain ratios: 30 samples of
the gain bench at tt (``signoff sim signoff/homrex.toml gain --corner tt``)
give +15.9, +33.2 and +35.3% at three sigma, against +21.8, +36.5 and
+41.2% with the sizes before the first attempt. In the channel bench the
supply power at tt rose from 6.19 to 6.36 mW.

It leaves a miss at the crossed corner ff_hot_low: hold_cap_spread reads
6.45% there (0.195% with the first attempt's circuit), because range 0's
held nodes read 1.088 and 1.078 pF from the charge balance against 1.13 to
1.15 pF for the others. At ff_hot_low the bank lines ask for about 0.35 V
across the sources, more than the 0.27 V that vdd leaves above vreset, so
the cascodes into the held caps sit in triode. We suspect that the charge
balance then misses part of the current into range 0's held nodes, but
this was not checked. The miss stands in the pending list with the other
crossed-corner misses.

View
----
The input stage and the splitter come from their extracted layouts
(capacitance only), every other block from its schematic.
