Buffer devices out of saturation at the window ends
===================================================

Failure
-------
Once the buffer_loop bench checked the operating point before printing a
margin, two devices were found short of saturation: the tail of the input
pair by 20 to 30 mV with the input at 0.75 V (tt and ss_cold), and the
output-side PMOS cascode by 30 mV with the output at 1.2 V at ss_cold and
70 C. The bench had printed 75 to 78 degrees there without saying so.

Cause
-----
At 0.75 V the tail node sits one lvt gate-source drop below the input,
0.09 V at ss_cold and 70 C, against a tail Vdsat of 0.1 V or more. At the
top of the window with a 1.62 V supply only 0.42 V is left for the fold
source and its cascode, and the weak cascode-bias diode put the fold node
just 0.12 V above the output.

Fix
---
The bias unit became 6/0.5, so the 300 uA tail (30 units) has a Vdsat near
0.1 V, and the lvt pair grew from 24 to 36 um, lifting the tail node by
about 20 mV. The cascode-bias diode grew from 1/0.4 to 1.6/0.4, raising
the fold nodes about 50 mV, which leaves the fold sources 50 mV of margin.
Every mirror keeps its ratio and current. The bench prints the follower's
error and the number of signal-path devices out of saturation at each input
level, and prints no margin where either is off. With these changes every
device is saturated at both levels at tt, ss_cold and ff_hot and each
temperature, the margin is 73 to 76 degrees and the settling error at most
0.17 mV (`signoff sim signoff/homrex.toml buffer_loop` and `settling` at
each corner, schematic).
