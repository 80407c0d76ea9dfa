# Decisions and currents that depended on the integration method

**Seen.** With ngspice's default trapezoidal integration the current through the itrim probe of `core_ramp` rang by
about 2% from step to step, and in the comparator bench the StrongARM gave wrong decisions at a 0.25 ns step that a
0.02 ns step did not.

**Cause.** Trapezoidal integration rings on stiff nodes, and the default tolerances let the time step jump across the
latch's regeneration, which lasts tens of picoseconds.

**Fix.** `core_ramp` uses `.option method=gear`. The comparator benches use gear with reltol = 1e-4 and a 0.25 ns
maximum step. This is a property of the benches, not of the circuit.

The whole-circuit wake benches used the default method at first, and use gear since the 100 uA range was added
(note wake-integration-method). Rerunning the `wake_fast` decks of the signoff run at tt,
ss_cold and ff_hot with gear and reltol = 1e-4 gave the same codes (127, 177, 95) and output currents to four digits,
at about twice the CPU time (16 to 19 s against 9 s).
