# Start-up branch current against the stretch row

**Seen.** With the start-up drawn, `startup_current_stretch` reads 74.9 nA at ff_hot on the extracted layout,
against the stretch goal of 30 nA. The binding row `startup_current` (at most 100 nA) is met.

**Attempts.** Each changed the schematic of mb_startup in a scratch configuration (kept out of the project) and
ran `core_ramp` at ff_hot and `wake_fast` at ss_cold and ff_hot on the schematic, with `--samples 0`. The first
decision comes 12.5 us after the crossing, so the core must be within its band before then.

| Change | Pull-up at ff_hot | Core start at ss_cold (20 ns ramp) | Wake at ss_cold |
|---|---|---|---|
| Drawn design, 11 segments of 20 um | 74.9 nA | 8.36 us | 10.01 uA |
| 11 segments of 20 um, lvt injector | 74.9 nA | 8.28 us | 10.01 uA |
| 14 segments of 20 um | 58.7 nA | 11.47 us | 10.01 uA |
| 20 segments of 20 um, lvt injector | 41.0 nA | 19.69 us | 4.60 uA, search spoiled |
| 28 segments of 20 um, lvt injector | 29.2 nA | 22.0 us, core not within its band | 0.92 uA, and 22.2 uA at ff_hot |

The stack's channel charges like a distributed RC line, so its delay grows as the square of its length while its
current falls only in proportion. A lower injector threshold (nfet_01v8_lvt) moved the start by less than 0.1 us and does not
change that trade. Only the 28-segment stack reaches 30 nA, and it starts the core after the search has begun at
every corner.

**Result.** The drawn design keeps 11 segments. The stretch row is recorded as measured (74.9 nA) and gates
nothing. The 14-segment stack would give 58.7 nA with 1 us of margin before the first decision at ss_cold, and was
not taken because that margin covers neither mismatch nor the extracted wiring.
