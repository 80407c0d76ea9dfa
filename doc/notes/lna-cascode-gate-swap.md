# High-range cascodes swapped on their gates

**Seen.** With the nine-fold cascode to `iout` and its twin to vss steered on their gates, as the sense and output
cascodes are (a transmission gate to `pbias` and a pull-up to vdd on each), the whole circuit in the 100 uA range
gave nothing at `iout` for about 0.3 us after `done` and then rose slowly. `wake_fast_lna` at tt, with the mirror
as its schematic (scratch configuration, `signoff sim ... wake_fast_lna --corner tt`): 2.1% of the final current
0.5 us after `done` and ready 23.60 us after the crossing, against 22.00 us for `done` itself. The calibrated copy's
own 10 uA was gone as well.

**Cause.** The arriving gate comes from vdd. `pbias` rose from 0.557 to 1.70 V when `lna_on` rose, because the
output cascode's gate brought (1.8 - 0.56) V x 3.6 pF, about 4.5 pC, onto a node held by a 0.5 uA sink. The
departing twin takes its own charge away when its transmission gate opens, so it balances nothing. Every cascode on
`pbias` was cut off until the sink had pulled it back, about 0.3 us and more.

**Fix.** Both nine-fold cascodes keep their gates on `pbias`, and two source switches under them (pfet_01v8_lvt,
4 x W 5, L 0.35) steer the groups' drain to the twin while `lna_on` is low and to the output cascode after it. The
twin's channel charge then leaves `pbias` as the output cascode's arrives. On the same bench the output is 99.05%
of its final value 0.5 us after `done` and ready is 22.00 us at tt. At ss_cold and ff_hot the fractions are 0.959
and 1.080 and ready 22.69 and 22.97 us (scratch run of `wake_fast_lna` at the three corners, mirror schematic). The
switches cost the groups a few tens of mV of headroom: the mirror bench's ratio moved from -0.001 to -0.075% at tt
and to -0.127% at ss_cold.

**Also seen.** With both nine-fold gates on `pbias` itself, `trim_step_settling` read 0.226 step at tt (at most
0.25, and 0.139 before the high range). The two 3.6 pF gates are five times the load that the 0.5 uA `pbias`
branch had, so the sense cascode's bias recovered slowly after each trim step. The nine-fold cascodes now take
their gate from `pbias_lna`, a copy of the `pbias` diode and sink that costs 0.5 uA, and the residual is 0.145
step at tt. The figures above were remeasured on that circuit: 0.993 of final 0.5 us after `done` and ready
22.06 us at tt, and `mirror_steer_match` +0.0002% at tt. With gear integration in the ratio bench (the
trapezoidal rule rang there too) the ratio reads -0.073, -0.118 and -0.054% at tt, ss_cold and ff_hot, the same
to 0.0001% on the schematic and on the extracted mirror (`signoff sim signoff/mb_mirror.toml mirror_ratio`, a
scratch row, with and without `--schematic`).
