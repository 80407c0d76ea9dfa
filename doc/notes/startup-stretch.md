# Start-up branch current against the stretch row

**Seen.** With the start-up drawn as 11 segments of 20 um, `startup_current_stretch` read 74.9 nA at ff_hot on the
extracted layout, against the stretch goal of 30 nA. The binding row `startup_current` (at most 100 nA) was met.

**Cause.** The stack's channel charges like a distributed RC line, so its delay grows as the square of its length
while its current falls only in proportion. The stack alone had to start the core before the first decision on
the 20 ns ramp, so it could not be made long enough for 30 nA.

**Attempts on the stack alone.** Each changed the schematic of mb_startup in a scratch configuration and ran
`core_ramp` at ff_hot and `wake_fast` at ss_cold and ff_hot on the schematic, with `--samples 0`. The first
decision then came 12.5 us after the crossing.

| Change | Pull-up at ff_hot | Core start at ss_cold (20 ns ramp) | Wake at ss_cold |
|---|---|---|---|
| Drawn design, 11 segments of 20 um | 74.9 nA | 8.36 us | 10.01 uA |
| 11 segments of 20 um, lvt injector | 74.9 nA | 8.28 us | 10.01 uA |
| 14 segments of 20 um | 58.7 nA | 11.47 us | 10.01 uA |
| 20 segments of 20 um, lvt injector | 41.0 nA | 19.69 us | 4.60 uA, search spoiled |
| 28 segments of 20 um, lvt injector | 29.2 nA | 22.0 us, core not within its band | 0.92 uA, and 22.2 uA at ff_hot |

**Fix.** A 7 by 7 um MIM capacitor (about 100 fF) from `vdd` to `st` now starts the core on fast and medium ramps.
It lifts `st` to about 0.8 of the supply edge, past the injector's 0.62 V, so the stack no longer has to do it
and can be long. The stack is 31 segments of 20 um (an odd count ends the drawn serpentine where `st` leaves). On
the 2 ms ramp the capacitor passes well under a nanoampere, and the stack alone starts the core, because `st`
follows the supply through it and the injector fires near 0.7 V of supply.

| Run (extracted start-up, `--samples 0`) | tt | ss_cold | ff_hot |
|---|---|---|---|
| `core_ramp` pull-up once live | 17.15 nA | 9.94 nA | 26.40 nA |
| `core_ramp` core current after the 2 ms ramp | 10.01 uA | 7.15 uA | 13.93 uA |

`startup_current_stretch` is met at 26.40 nA, and `startup_current` with it. The capacitor couples every supply
edge into `st`, so `supply_step` steps the supply with the code held and `supply_step_recovery` judges the output
after each step. While the core is live the discharge holds `st`, and a 10 ns step from 1.62 to 1.98 V lifts it
by only 0.11 to 0.22 V on the schematic, which leaves the injector off.

The quarter-length fault that the stack's planted bug used before (5 um segments) gives only 107 nA at ff_hot on
this stack, 7% past the binding row, and leaves the model's row at tt met. The planted bug is now a stack of 3
segments instead of 31, which gives about ten times the current. The substrate ring of the layout script was
made to reach below the injector for any stack height, so that the faulted copy still extracts and matches.
