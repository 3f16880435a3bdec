Input loop transient stops at a clock breakpoint
================================================

Failure
-------
The ``input_loop`` testbench stopped in its first transient at 102.25 ns
with "timestep too small, trouble with node vinj#branch", at tt and 27 C.
It did so with the extracted input stage, with the schematic, and under
``homrex.toml`` with the schematic as it stood before the layout. ngspice
reports an error, so signoff voids the run and the phase margin, which the
bench had already measured, is not judged either.

Cause
-----
102.25 ns is a falling edge of the bench clock, which drives nothing in
this testbench but sets a breakpoint. In the steps before it the current in
``vinj`` and the voltage on ``steer_a`` change sign from one 20 ps step to
the next (about 0.5 pA and 0.4 uV), the ringing of trapezoidal integration
on stiff nodes such as the 1 pH and 1 aF that then closed the loop. When
the step is cut at the breakpoint the Newton iterations on the ``vinj``
branch fail. At the default tolerance, Gear integration (order 2) and a
1 fF ``cbreak`` fail at the same instant, so we did not pin the cause
further. The loop is now broken by a plain series source between ``in``
and ``sense`` in place of the inductor and capacitor, and the transient
still stalls at the clock edges with trapezoidal steps or with Gear at the
default tolerance.

Fix
---
The testbench sets Gear integration and ``reltol=1e-4`` in its own
``.option`` line. A tighter reltol alone carried tt through but still
stopped at ff_hot, at 0 and 27 C, on the breakpoints at 77.25 and
102.25 ns. Because the setting is in the deck, the input stage's sign-off
configuration and the channel's run the bench alike, and neither sets
simulator options of its own. With the extracted input stage the bench
runs to the end at tt, ss_cold and ff_hot, at 0, 27 and 70 C.
