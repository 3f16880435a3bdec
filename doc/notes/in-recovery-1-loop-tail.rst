In not back at rest at the end of a window
==========================================

Failure
-------
The project row ``in_recovery`` asks for ``in`` within 50 uV of rest at the
end of the window of a 0.96 pC and of a 77 pC pulse. The first build gave
5.2 mV and 15.4 mV at tt.

Cause
-----
Four things move ``in`` at the end of a window, and we separated them
before changing anything.

- Steering edges. Every window the steering and reset edges move ``in`` by
  0.5 to 1 mV. The first bench took its rest value 1 ns before the end of a
  bank-B window and compared it with the ends of bank-A windows, so part of
  that periodic kick entered the figure. The bench now subtracts the same
  run without pulses, time for time.
- Loop tail. A 96 uA step first moves ``in`` by about 96 uA / 13.4 mS =
  7 mV, the splitter's own conductance at 4 uA a unit, and the loop then
  removes it with a time constant of 1/(2 pi fc). With fc near 30 MHz that
  is 5.5 ns, so 8 ns after the pulse about a quarter of the step is left.
  50 uV would need fc near 100 MHz, about three times what the gate-line
  driver can support in the power budget (see the note on the loop poles).
- Standing current. After a 77 pC pulse the units keep conducting until
  their Vgs falls, so ``in`` rises by about 0.2 V. That charge, about
  2 pC, can only leave through the standing sink and the pedestal DAC,
  0.52 mA, which takes at least 4 ns.
- Driver recovery. ``gl`` must also come down by 0.2 to 0.35 V. It follows
  ``go``, which the gain stage moves at about 50 mV/ns, so ``gl`` is back
  only 5 to 8 ns after the pulse, and the loop then overshoots because it
  has integrated the long error.

Attempt 1
---------
The folded-cascode stage with the class-AB driver at about 240 uA and a
30 MHz crossover, as first built in this round. ``input_loop`` gave, after
0.96 pC and after 77 pC:

============  ===========  ===========  ===========
Corner        0 C          27 C         70 C
============  ===========  ===========  ===========
tt            0.93, 3.9    1.64, 7.1    3.1, 37.6
ss_cold       1.9, 23.3    2.6, 39.6    4.1, 79.2
ff_hot        0.10, 21.8   0.76, 13.0   2.2, 14.5
============  ===========  ===========  ===========

All figures are in mV. The row stays out of reach by two to three orders
of magnitude, and the 77 pC case at ss_cold and 70 C is the worst.
