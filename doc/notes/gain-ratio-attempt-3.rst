Gain ratios, attempt 3: held-side injection sources with room to spare
======================================================================

Idea
----
After the injection gate lines were made small (the note on the injection
gate lines after the supply ramp), the held-side injection sources sat
within 10 mV of triode at tt (injection_margin), and the gain ratios'
sample spread was suspected to come from samples whose sources left
saturation as their held node fell.

Fix tried
---------
The held-side sources and their diode at W/L 2/1 instead of 1/2, same
count and gate area, so their Vdsat falls and every current and ratio
stays as before.

Result
------
``signoff sim signoff/homrex.toml gain --corner tt`` (30 samples) on a
copy of the project with this change: injection_margin rose from 10.0 to 74.0 mV and
cancel_error went from +2.5 to +0.9% with nominal devices, but the gain
ratios at three sigma were +21.6, +36.3 and +41.0%, against +21.8, +36.5 and
+41.2% without it. Sample by sample the ratios moved by less than 0.5
points. The spread does not come from the injection sources.

What the samples show
---------------------
In the run without the change the worst samples for gain_ratio_1 (+27.8,
+18.7 and +14.4%) are the ones with the largest cancel error (+52, +75 and
+92%), and one sample reads -105%. Our suspicion, not yet checked by a
charge balance: where the standing share is not cancelled, the charges are
read further down the held node's discharge, where the cascode's current
falls with the held voltage (the note on the calibration's discharge
slope). The cancel error's own spread under mismatch is the next thing to
reduce.

The change was not kept: the channel would have to be run again at the
three corners before it could land, and it did not move the gain rows. It
is one edit of the steering schematic (Mjh0 to Mjh3 and Mjdh at L=1, W=2)
and is worth landing for injection_margin once the channel is rerun.

View
----
The figures are from the transistors: the input stage and the splitter from their extracted layouts, every other block from its schematic.
