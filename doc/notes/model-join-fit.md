# Join time constant of the model

**Seen.** The model's join time constant was to be fitted from the whole circuit's wake in the high range at tt.
There the search ends on code 128 (127 in the low range), where the parked groups already carry their final
current, so the output after `done` has no step to fit: 0.1 us after `done` it is within 0.01 uA of its final
100.31 uA in `wake_fast_lna` of the signoff run, and what follows is a wiggle of about 1% from the switching, not
an exponential. The first fit from a deck of the mirror alone read 3.2 ns, because with the trapezoidal rule the
output rang between 60 and 120 uA from step to step once the groups switched to `iout`.

**Fix.** `model/decks/join.spice` runs `mb_mirror` alone in the high range with 2.5 uA in: the groups join
`pgate` at 1 us, are parked at 10 us, the input steps down by 20% at 12 us, and at 20 us `done`, `lna_on` and
`lna_join` rise together as they do at the end of a search. The deck uses gear integration. `fit_join` takes the
start as the copy plus the groups at their parked level and reads the time to 63% of the step to ten times the
copy. At tt on the extracted mirror this gives 339 ns (`signoff sim signoff/maiden_bias.toml model_startup
--corner tt`), which is now the model's default.

**Check against the whole circuit.** Where the search ends far from code 128 the whole circuit shows the step.
Over 0.1 to 0.8 us after `done` in `wake_fast_lna` of the signoff run, the output's distance from its final value
falls with a time constant of 0.266 us at ss_cold (from 18 uA below, code 180) and 0.337 us at ff_hot (from 28 uA
above, code 90). The law holds to about 20%. The deck parks the groups at the copy's level before the step, while
the join switch's charge lifts `plna` by about 2 mV when it opens (2% of the groups' current), which the fit takes
as part of the step.
