# Integration method of the whole-circuit wake benches

**Seen.** With ngspice's trapezoidal integration the output current after `done` could ring from one 10 ns step to
the next, about +-1.9% for 400 ns at one crossing, which moved the measured ready time from 27.16 to 27.49 us while
the final current stayed the same. Gear integration gave a clean waveform and 27.16 us for about 20% more CPU time.
In the 100 uA range the same ringing is larger: the join deck of the model fit, which switches the nine groups onto
a held output, rang between 60 and 120 uA from step to step with the trapezoidal rule.

**Fix.** `benches/wake_run.spice`, which `wake_fast`, `wake_slow`, `wake_fast_lna` and `wake_slow_lna` include,
sets `.option method=gear`, as `core_ramp`, `startup_block` and `supply_step` already did. The trapezoidal ready
time was not compared with gear at the five crossings, because the benches no longer use it. The join deck of the
model fit uses gear too.
