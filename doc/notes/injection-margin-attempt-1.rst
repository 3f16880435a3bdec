Injection margin, attempt 1: held-side sources at W/L 2/1
=========================================================

Failure
-------
With the held-side sources ``Mjh0`` to ``Mjh3`` and their diode ``Mjdh``
at W=1 L=2, injection_margin read 10.0 mV at tt, -43.6 mV at ss_cold and
53.2 mV at ff_hot, and cancel_error +2.5%, +44.5% and -7.6%. At 1.62 V only
0.27 V lies between vdd and the 1.35 V reset level for a source and its
cascode, and at ss_cold the source left saturation at every window start.

Fix tried
---------
The sources and the diode at W=2 L=1. The gate area of each finger stays at
2 um2, so the line ``pinj_hold`` settles after the supply ramp as before,
and the current of every finger is unchanged. Only the overdrive falls,
and with it the sources' Vdsat (0.091 V at ss_cold, 0.096 V at tt, 0.103 V
at ff_hot).

Result
------
Gain bench, ``signoff sim signoff/homrex.toml gain --corner CORNER
--samples 0`` at each corner, nominal devices:

=================================  ========  ========  ========
Figure                             tt        ss_cold   ff_hot
=================================  ========  ========  ========
injection_margin                   74.0 mV   12.4 mV   126.4 mV
cancel_error                       +0.90%    +15.9%    -7.78%
hold_cap_spread                    0.112%    0.127%    0.135%
r0 to r3 headroom (mV)             172, 179, 170, 173,  123, 136,
                                   206, 241  136, 230  170, 138
unit_saturation_margin             +6.9 mV   +19.1 mV  -72.0 mV
ratio1, 2, 3 error                 +2.86,    +5.43,    +2.87,
                                   +7.38,    +3.77,    +6.18,
                                   +25.60%   +13.76%   +37.00%
=================================  ========  ========  ========

The operating-point check of the bench passed at every corner (``in``
within 0.6 mV of ``vref``, both injection references within 0.2 mV of the
sink's drain, ``pqb`` within 0.1 mV of ``pqon``). The other rows moved by
at most 2 mV and 2.1 points against the sizes before. The change was kept,
since it lifts both rows at every corner, but ss_cold still missed both.
The third attempt later took the sources to W/L 8 at the same gate area.

At the crossed corners (``signoff sim signoff/crossed/crossed.toml gain
--corner CORNER --samples 0``) the same circuit reads:

=================================  ==========  ==========
Figure                             ss_hot_low  ff_hot_low
=================================  ==========  ==========
injection_margin                   36.1 mV     58.5 mV
cancel_error                       +12.9%      +10.8%
hold_cap_spread                    0.186%      0.195%
r0 to r3 headroom (mV)             115, 122,   101, 116,
                                   142, 166    153, 124
unit_saturation_margin             -65.3 mV    -95.5 mV
ratio1, 2, 3 error                 +4.33,      +3.98,
                                   +13.2,      +10.5,
                                   +38.1%      +36.5%
=================================  ==========  ==========

Cause of what is left
---------------------
Two things remain at ss_cold, both seen in a scratch copy of the bench
with the source, cascode and line voltages written out.

The smallest margin falls about 1.9 ns after each clock rise, at the
hand-over between banks. The line of the bank that stops integrating is
pulled to vdd within 1 ns, but the line that turns on comes down through
its follower (30 uA) with a tail of about 3 ns (still 150 mV above its level
1 ns after the steering edge). For that time neither cascode takes the
full current, the shared drain ``qh0`` charges up to 1.517 V, and range 0's
source has 13 mV above Vdsat against 80 mV later in the window. The other
ranges dip less because their drains also carry the dummy cascodes.

At rest the held cap sits at 1.337 V, and the cascode into it has only
0.124 V across it. Through its drain-induced barrier lowering it needs
0.626 V of gate drive against 0.585 V for the cascode in the diode loop,
whose drain is at ``pinj_hold``. The sources therefore sit at 0.158 V
against the diode's 0.199 V and deliver 1.1% less than the diode asks
for, which is the +15.9% of cancel_error.

View
----
The input stage and the splitter come from their extracted layouts
(capacitance only), every other block from its schematic.
