Anode dragged below ground during calibration
=============================================

Failure
-------
During calibration the anode was parked on four unit copies hanging from
``gl``. A 77 pC pulse on it pulled the anode to -0.76 V at tt, the off gate
switch conducted, and ``in`` dipped to 56 mV while range 0 was being
calibrated.

Cause
-----
Four unit copies at 1 uA each can carry tens of microamperes near the level
of ``in``. 7.7 mA needs more than 0.8 V of extra gate drive from them.

Fix
---
The park device is an 800 um wide nfet_01v8 at minimum length, fed from vdd
through a 200 um PMOS switch that is on only while the gate switch is off.
A switch and a small poly resistor from the anode to ground draw about
0.3 mA through it at rest, so the anode rests about 50 mV above ``in``, and
7.7 mA then costs about 0.16 V of Vgs. Its gate ``gp`` follows ``gl``
through 10 kohm and is held by 5 pF, so the pulse hardly reaches ``gl`` or
``in`` through the gate. The ``input_loop`` bench repeats the 77 pC pulse in
calibration against the same run without it. Over the three corners, 0 to
70 C and ff_hot at 1.62 V, the anode stays within 77 to 150 mV below
``in``, and ``in`` moves by at most 0.38 mV.

The supply switch and the weak rest sink described above were later
replaced: the note "First windows after calibration read from the
reconnect" gives the park as it is now.
