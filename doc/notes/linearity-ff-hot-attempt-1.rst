Range-0 linearity at ff_hot, attempt 1: wider clamp offset
==========================================================

Failure
-------
The range-0 deviation from the best-fit line was 2.25 mV at ff_hot against a
limit of 1.8 mV (1.09 mV at tt). The deviation is a bow: the slope falls
towards the top of the window.

Cause
-----
At ff_hot the clamps sit closer to conduction (the lvt followers and
``Rdel`` both come out low), so range 0's clamp leaks about 1.3 uA at rest
and a growing share of the signal as the range node falls during the pulse.

Fix tried
---------
``gc`` moved from 0.25 V to 0.325 V below ``gcs`` (130 uA in ``Rdel``). The
deviation fell to 1.70 mV at ff_hot and 1.60 mV at tt, and range 0's slope at
ff_hot rose by 9%. At tt, however, the overflowed units then left saturation
by 67 mV at 77 pC, the range-node headroom rows fell to 72 to 96 mV, and the
gain ratio errors grew to +10.2, +9.8 and +31.5% as the triode units handed
their current to ranges 2 and 3. We kept the 0.25 V offset; the bow at ff_hot
goes with the follower spread described in the third note on unit
saturation.
