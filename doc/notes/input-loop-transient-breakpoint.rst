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
on stiff nodes such as the 1 pH and 1 aF that close the loop. When the
step is cut at the breakpoint the Newton iterations on the ``vinj`` branch
fail. Gear integration (order 2) and a 1 fF ``cbreak`` fail at the same
instant, so we did not pin the cause further.

Fix
---
The input stage's sign-off configuration runs its simulations at
``reltol=1e-4``, with which the transient passes the breakpoint. This only
tightens the simulator's tolerance and changes no element of the bench.
The same bench under ``homrex.toml`` still runs at the default tolerance
and needs the same setting there.
