# Start-up rows judged on the schematic

**Seen.** With mb_core and mb_startup drawn, the whole signoff run still printed `startup_current` as met on the
schematic, while the specification sets that row on the extracted layout.

**Cause.** `core_ramp` loaded the core with the trim array at code 128 and its kit inverters. Both stay schematic,
so signoff counts the run as a schematic one, whatever the drawn blocks in it.

**Fix.** `core_ramp` now loads vbp with 20 pF and vcp with 1.5 pF, the gate capacitance of the array at code 128
that `trim_gate_load` reads with an AC run (18.5 to 19.7 pF and 1.4 to 1.5 pF over the corners, `signoff sim
signoff/maiden_bias.toml trim_gate_load --corner tt,ss_cold,ff_hot`). The array draws no direct current from
either line, so the figures of the 2 ms ramp are unchanged (10.01, 7.15 and 13.93 uA, 48.6, 28.2 and 74.9 nA), and
the rows read met on the extracted layout. `core_loop` keeps the real array, because the loop gain depends on
its small-signal behaviour.
