# Maiden-bias datasheet

Maiden-bias is a 10 uA bias current generator for a duty-cycled 2.4 GHz wake-up receiver on SKY130. It trims
itself at every wake. A self-biased beta multiplier makes a core current that is only roughly right, from 7.2 to
13.9 uA over the corners. An 8-bit PMOS trim array scales it, and the cascoded output mirror copies the scaled
current. During the search the copy's current is steered into an outside 60 kOhm precision resistor, a comparator
checks it against a 0.6 V reference, and a SAR search finds the code in 22 clock cycles after the supply
crossing. Then the same copy is steered to the output and holds the code until the next wake, so the trim
corrects process, the core resistor's spread and the temperature of the moment, and the device that was judged
is the one that drives the load.

Every figure below names the run that made it and whether it comes from the model, the schematic or the extracted
layout. All five analog blocks are drawn and simulate as extracted layout (capacitance only). The kit logic cells
around them are schematic, so a run that holds them is marked "schematic and extracted".

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `clk` | input | 1 MHz, from 0.85 to 2 MHz by the model (see below) |
| `wake` | input | Rises once VDD has crossed 1.62 V. Low holds the search in reset with code 0. |
| `range` | input | Output range, sampled when the search loads code 128: low for 10 uA, high for 100 uA at `iout`. A change during the search or while `done` is high takes effect at the next wake. |
| `vref` | input | 0.6 V |
| `rsense` | output | The output copy's current while `done` is low (during the search), into a 60 kOhm resistor to `vss`. At most 3 pF of pad, lead and resistor outside the chip. Nothing once `done` is high. |
| `iout` | output | 10 uA (100 uA with `range` high) sourced into a load near 0.6 V once `done` is high. Nothing before. |
| `done` | output | Search finished, code held |
| `code0` to `code7` | output | Trim code. 0 or 255 with `done` high means that the trim reached the end of its range. |

## Operation

When the supply ramps up, a 100 fF capacitor from the supply lifts the start-up's start node to about 0.8 of the
supply edge, and the injector pulls the core's PMOS gate line down once the start node passes 0.62 V. On a slow
ramp the capacitor passes almost nothing, and the start node follows the supply through the start-up's long PMOS
stack until the injector fires near 0.7 V of supply. The core is within 0.2% of its final current 3.4 to 3.8 us
after the supply crosses 1.62 V on the 20 ns ramp. The discharge device then holds the start node low, and only
the stack's pull-up current flows in the start-up branch.

The wake pin rises at the crossing. On the third clock edge the search loads code 128, enables the comparator and
waits five more cycles while the core, the mirror chain and the comparator's tail node settle. It then decides one bit a clock cycle on the falling edge, giving
bits 6 to 1 two cycles each because the sense node (60 kOhm and up to 3.3 pF) needs about 1 us to settle to a
quarter step. A decision of "too high" clears the trial bit, so the search ends on the largest code whose current
does not exceed the target. When `done` rises, the output copy's current moves from `rsense` to `iout`, the half-unit
cell switches in, which rounds the held output to the nearest step, and the comparator's bias and clock switch
off. The move is made on the gates of the two cascodes under the copy, one to `rsense` and one to `iout`: the
one whose gate is at the cascode bias carries the whole current, and the other, with its gate at vdd, is off.
No switch sits in series with the output. A wake that falls during a search returns the
code to 0, and a new wake with the supply up runs the search again.

In the 100 uA range (`range` high at the load of code 128) the search is the same. Nine more groups of the
calibrated copy's fingers, each its own eight fingers of the same device, sit on their own gate node. They join
the copy's gate from the load through the bit-7 decision, so their 40 pF settles with the core, and are then parked
at their code-128 current while the copy's gate stays fast for the trials. Their current goes to vss through a
twin cascode during the search. At `done` two switches under the cascodes move it to `iout`, and the gate nodes
join again, so the output starts from the copy plus the parked groups and settles to ten times the copy. The
high range is therefore a matched ratio of ten around the calibrated group, which sits at the centroid of the nine
in the layout. In the 10 uA range the groups' gate is pulled to vdd and the twin takes their leakage.

## Electrical characteristics

Conditions are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R
and C), with the bench parts of the signoff benches: the 60 kOhm resistor with 3 pF on `rsense`, the output held
at 0.6 V, and a 1 MHz clock whose rising edge comes 5 ns before the crossing. Mismatch rows give the mean, the
sample sigma and the range over fixed-seed samples. The table is written by `tools/datasheet_table.py` from the
run folders of the last signoff run of `signoff/maiden_bias.toml` (see the README for its date and time).

<!-- characteristics: written by tools/datasheet_table.py from a signoff run -->
| Characteristic | tt | ss_cold | ff_hot | Run and netlist |
|---|---|---|---|---|
| Output current after calibration, 20 ns ramp (uA) | 9.967 | 10.001 | 10.038 | wake_fast, schematic and extracted |
| Output current after calibration, 20 us ramp (uA) | 9.967 | 10.002 | 10.038 | wake_slow, schematic and extracted |
| Trim code reached | 127 | 180 | 90 | wake_fast, schematic and extracted |
| Output current after calibration under mismatch (uA) | 9.999 ± 0.037 (9.904 to 10.050, 30 samples) | 9.999 ± 0.029 (9.942 to 10.041, 30 samples) | 9.994 ± 0.059 (9.884 to 10.073, 30 samples) | wake_fast, schematic and extracted |
| Trim code reached under mismatch | 126.0 ± 5.7 (114.0 to 139.0, 30 samples) | 177.5 ± 9.5 (158.0 to 200.0, 30 samples) | 88.7 ± 3.6 (81.0 to 97.0, 30 samples) | wake_fast, schematic and extracted |
| Untrimmed output at code 128, under mismatch (uA) | 10.171 ± 0.456 (9.192 to 11.203, 30 samples) | 7.221 ± 0.408 (6.367 to 8.161, 30 samples) | 14.432 ± 0.550 (13.229 to 15.655, 30 samples) | untrimmed, schematic and extracted |
| Output change, 1.62 to 1.98 V (%) | 0.117 | 0.172 | 0.087 | line_reg, schematic and extracted |
| Crossing to ready, 20 ns ramp (us) | 22.26 | 22.30 | 22.25 | wake_fast, schematic and extracted |
| Crossing to ready, 20 us ramp (us) | 22.26 | 22.30 | 22.24 | wake_slow, schematic and extracted |
| Supply current after calibration (uA) | 48.3 | 40.8 | 59.0 | wake_fast, schematic and extracted |
| Output at code 64 against code/128 of code 128, code held (%) | -0.19 | -0.50 | -0.25 | trim_transfer, schematic and extracted |
| Output at code 255 against code/128 of code 128, code held (%) | 0.26 | 0.43 | 0.59 | trim_transfer, schematic and extracted |
| Core start-up time after the crossing (us) | 3.50 | 3.84 | 3.44 | wake_fast, schematic and extracted |
| Core current, 2 ms ramp (uA) | 10.009 | 7.153 | 13.933 | core_ramp, extracted |
| Start-up branch current once live (nA) | 17.2 | 9.9 | 26.4 | core_ramp, extracted |
| Comparator offset (mV) | 0.34 ± 1.52 (-3.28 to 2.59, 30 samples) | 0.44 ± 1.56 (-3.28 to 2.97, 30 samples) | 0.01 ± 1.58 (-4.03 to 2.34, 30 samples) | comparator_offset, schematic and extracted |
| Comparator decision time, 1.2 mV overdrive (ns) | 8.4 | 62.6 | 4.8 | comparator_decision, schematic and extracted |
| Output current after calibration, range high, 20 ns ramp (uA) | 100.33 | 99.90 | 100.43 | wake_fast_lna, schematic and extracted |
| Output current after calibration, range high, 20 us ramp (uA) | 100.33 | 99.90 | 100.43 | wake_slow_lna, schematic and extracted |
| Crossing to ready, range high, 20 ns ramp (us) | 22.06 | 22.68 | 23.00 | wake_fast_lna, schematic and extracted |
| Output 0.5 us after done over its final value, range high | 0.993 | 0.961 | 1.084 | wake_fast_lna, schematic and extracted |
| Supply current after calibration, range high (uA) | 138.7 | 130.7 | 149.3 | wake_fast_lna, schematic and extracted |
| High-range output against ten times the calibrated copy, mirror alone, under mismatch (%) | 0.056 ± 0.383 (-0.956 to 0.820, 30 samples) | 0.048 ± 0.494 (-1.255 to 1.037, 30 samples) | 0.055 ± 0.324 (-0.801 to 0.700, 30 samples) | mirror_ratio, schematic and extracted |
| Model start-up time (us) | 3.04 | 3.44 | 2.65 | model_startup, model |
| Model start-up time against the transistors (%) | -13.20 | -10.33 | -23.12 | model_startup, model against wake on the 20 ns ramp |
| Model start-up branch current (nA) | 17.2 | 9.9 | 26.4 | model_startup, model |
| Model trim code reached | 128 | 180 | 90 | model_startup, model |
<!-- end of characteristics -->

The untrimmed output is the output at code 128 with `done` high, before any search. Its spread over corners and
mismatch is what the trim removes. With the code held, the transfer is code/128 of the output at code 128 within
0.59% at every corner (the `trim_transfer` rows above), so the search ends on code floor(128.5 x 10 uA / I) for an
untrimmed output I. At ss_cold the three-sigma low end, 6.00 uA, gives code 214, and at ff_hot the high end,
16.08 uA, gives code 79, so the stretch row `iout_untrimmed_range` (the target at least 8 codes inside the trim
range) is met at every corner. Over 100 samples a corner (`make mismatch`) the trimmed output stayed within the
range that `doc/mismatch.md` records.

The start-up branch current is the pull-up current that flows once the core is live. It is 26.4 nA at ff_hot
against the specification's 100 nA and meets the stretch goal of 30 nA (design note "Start-up branch current
against the stretch row"). The kick capacitor couples each supply edge into the start node, so `supply_step` steps
the supply between 1.62 and 1.98 V in 10 ns with the code held: the output is back within 2% of its final value
0.35 to 0.49 us after each step at the three corners (`supply_step_recovery`, at most 2 us).

### Output compliance and noise

These come from `make datasheet`, which ran `compliance` and `output_noise` through `signoff sim` at each corner
with the code held at 128 and `done` high (schematic and extracted), so the output is the untrimmed one of each
corner (10.04, 7.10 and 14.28 uA). The output stays within 1% of its 0.6 V value up to 1.46 V at tt, 1.35 V at
ss_cold and 1.56 V at ff_hot, with an output resistance of 560 to 614 MOhm about 0.6 V. The output current noise
is an estimate from `.noise` about the operating point, since ngspice has no periodic noise analysis (the
comparator's clock is gated off once `done` is high): 47.6 pA/rtHz at 1 kHz, 9.8 pA/rtHz at 100 kHz and 8.8 nA
rms from 10 Hz to 1 MHz at tt.

| Corner | Compliance (V) | Output resistance (MOhm) | Noise at 1 kHz (pA/rtHz) | Noise at 100 kHz (pA/rtHz) | 10 Hz to 1 MHz (nA rms) |
|---|---|---|---|---|---|
| tt | 1.457 | 614 | 47.6 | 9.80 | 8.81 |
| ss_cold | 1.345 | 560 | 38.4 | 7.85 | 6.99 |
| ff_hot | 1.559 | 599 | 61.8 | 12.5 | 11.3 |

### High range

With `range` high the output is the calibrated copy and its nine groups. The figures below are from the same
signoff run as the table above, with the mirror extracted, except the compliance, which comes from `make
datasheet` (`compliance_lna` at ss_cold with code 180 held, where the search ends there, so the output is
100 uA). The ratio is the mirror bench on `mb_mirror` alone: `iout` with `range` and `done` high over ten times
the copy's current at `rsense` with `done` low, for 2.5 uA into `itrim`.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Output after calibration, 20 ns and 20 us ramps (uA) | 100.33 | 99.90 | 100.43 |
| Ratio against ten copies, mean plus and minus 3 sigma over 30 samples (%) | -1.09 to 1.20 | -1.43 to 1.53 | -0.92 to 1.03 |
| Crossing to output within 2% of final (us) | 22.06 | 22.68 | 23.00 |
| Output 0.5 us after `done` over its final value | 0.993 | 0.961 | 1.084 |
| Supply current after calibration (uA) | 138.7 | 130.7 | 149.3 |
| Compliance, output within 1% of its 0.6 V value (V) | | 1.303 (99.88 uA at 0.6 V, 45 MOhm about it) | |

The whole circuit under mismatch in the high range is recorded by `make mismatch` in `doc/mismatch_lna.md`
(30 samples a corner, the widest band 97.83 to 101.86 uA at ff_hot, against 96 to 104 uA). The high range costs about 90 uA of supply during the search as well, because the groups'
parked current flows to vss through the twin until `done`: at tt the supply averages 143.3 uA from 15 to 20 us
after the crossing, against 53.4 uA in the 10 uA range (`wake_fast_lna` and `wake_fast` of the signoff run).

### Drift with the code held

The search runs at every wake, so the output is right at the temperature of the wake. Between wakes the code is
held, and the output then follows the temperature coefficient of the core and the trim slices together. `drift`
holds the code that the search reached at 27 C at each corner's process and supply and sweeps the temperature
from -40 to 85 C (`make datasheet`, schematic and extracted). The output rises by about 0.32% a degree, so a
calibration at 27 C holds within 4% from about 15 to 39 C. A receiver that must stay within 4% over a wider swing
has to wake, and so recalibrate, at least every 12 C or so of temperature change. With the 1 um unit sources that
the slices replaced, the drift was about 0.26% a degree (design note "Trim slices of eight units at the unit's
length").

| Corner | Code held | Output at -40 / 27 / 85 C (uA) | Drift (%/C) | Within 4% of the 27 C value |
|---|---|---|---|---|
| tt | 127 | 7.884 / 9.966 / 11.906 | 0.323 | 14.5 to 39.3 C |
| ss_cold | 144 | 7.993 / 10.010 / 11.915 | 0.313 | 14.2 to 39.6 C |
| ff_hot | 107 | 7.793 / 9.954 / 11.939 | 0.333 | 14.9 to 38.9 C |

### Supply ripple

`ripple` holds the code that the search reached at each corner and reads the output current per volt of AC on
the supply, with the output at 0.6 V, from 1 kHz to 10 MHz (`make datasheet`, an AC run about the operating
point, schematic and extracted). At 1 kHz the output moves by 26 to 53 nA per volt. From about 10 kHz the
response rises roughly in proportion to frequency, and it flattens above 2 MHz. At 1 MHz 10 mV of ripple moves
the output by about 63 nA at tt (0.6%).

| Corner | Code held | 1 kHz | 100 kHz | 1 MHz | 10 MHz (uA/V) |
|---|---|---|---|---|---|
| tt | 127 | 0.035 | 0.83 | 6.31 | 12.6 |
| ss_cold | 180 | 0.053 | 1.29 | 8.55 | 20.7 |
| ff_hot | 90 | 0.026 | 0.64 | 4.99 | 7.83 |

### Clock frequency

The search must end within 30 us of the crossing. From the real-number model fitted at each corner, the 22
cycles end within that time from 0.85 MHz up, and the code stays on the model's 1 MHz code (128 at tt, 180 at
ss_cold, 90 at ff_hot) from 0.5 to 3 MHz at tt and ss_cold and up to 2 MHz at ff_hot, where it moves by one step
at 2.5 and 3 MHz (`make model-records`, recorded in `doc/model-records.md`). With the core live within 4 us of the
crossing, the first trials no longer come before it has settled, up to 3 MHz. Below 0.85 MHz the 22 cycles take
longer than 30 us. Only the frequencies in that record were run, and the model's code at tt is one above the
transistors' 127 (see the model section).

## Area

| Block | Area (um2) | Source |
|---|---|---|
| mb_core | 2179 | drawn, signoff of `signoff/mb_core.toml` |
| mb_startup | 660 | drawn, signoff of `signoff/mb_startup.toml` |
| mb_mirror | 12439 | drawn, signoff of `signoff/mb_mirror.toml` (the nine high-range groups included) |
| mb_trim | 13994 | drawn, signoff of `signoff/mb_trim.toml` |
| mb_comparator | 3774 | drawn, signoff of `signoff/mb_comparator.toml` |
| mb_sar | 3549 | placed and routed die of the stock OpenROAD flow (`sar_flow`), 1386 um2 of cells by the flow's log |
| Total | 36595 | every block drawn or routed, before the wiring between blocks |

The mirror grew from 3882 to 12439 um2 with the 100 uA range, against the plan's estimate of about 12,500 um2:
its matched array is now 88 fingers in eleven rows of ten with a dummy at each row end, and the two 18-finger
cascodes, their source switches and the join switch sit in two rows below it. That is 141 um2 of block a matched
finger, where the plan took 116 um2 from the old drawn mirror. The total is over the plan's 0.018 mm2, mostly because the trim array carries 6400 um2 of slice gate for the
matching of the 127 to 128 step. Its 32 slices of 200 um2 take 25 um2 a unit, where the plan had 16, because a
slice at the unit's 16 um2 a unit gave a major-step sigma of 0.47 LSB at ss_cold against the 0.5 LSB of
`trim_major_step_sigma` (design note "Trim slices of eight units at the unit's length"). The start-up is 660 um2
against the plan's estimate of about 630 (31 segments where the estimate took 28, and the capacitor over the
stack), and the comparator 3774 um2 against about 2900, because each side column holds three wells (follower,
accumulation capacitor and follower source) with their own tap rings, and the tail node capacitors take 190 um2
of gate beside them.

## Curves

| | |
|---|---|
| ![Wake at three corners](plots/wake_corners.png) | ![Trimmed output against supply](plots/iout_vs_supply.png) |
| ![Trimmed output and code against temperature](plots/iout_vs_temperature.png) | ![Output against output voltage](plots/compliance.png) |
| ![Output current noise](plots/noise.png) | ![Trim transfer from the model](plots/trim_transfer.png) |
| ![Drift with the code held from 27 C](plots/drift.png) | ![Output per volt of supply ripple](plots/ripple.png) |
| ![Output as the nine groups join at done, range high](plots/join.png) | |

Each plot names its run in its title. All but the trim transfer come from `make datasheet`, which runs the
benches through `signoff sim` with the drawn blocks extracted and the rest schematic. The wake plot shows the
output and code after the 20 ns ramp at the three corners. The supply and temperature plots show the output after
a full wake at tt, each point a wake of its own. The trim transfer comes from the real-number model at tt, one
wake a code. Its mirror law is fitted about 2.5 uA and is a plain ratio (exponent 1.0025), which the transistors
confirm at codes 64 and 255 within 0.59% at every corner (`trim_transfer`). The join plot shows the output in the
100 uA range from 0.5 us before `done` to 3 us after it at the three corners (`wake_fast_lna`). At tt the search
ends on code 128, where the groups were parked, so the output is at its final value at once. At ss_cold (code 180)
it starts about a quarter low and at ff_hot (code 90) about a third high, and in both it settles with a time
constant near 0.3 us. The join plot and the high-range compliance come from `make datasheet`'s runs on the tree
with the high range. The other curves and the compliance, noise, drift and ripple tables were made by `make datasheet` on
the tree before it (commit 7f9a4b7) and were not rerun, so they do not include the nine groups' extra load.

## Real-number model

`model/maiden_bias_model.sv` models the IP for chip simulation in SystemVerilog with real-valued supply, sense
and output. Its analog blocks are each a short equation, stepped every 5 ns, and its search is the `mb_sar` RTL
itself.

| Block | Equation | Fitted from |
|---|---|---|
| Start-up | the start node moves by C_kick / (C_kick + C_start) of every supply step and follows the supply with the stack's lag TAU_stack; the core fires at V_inject; I_pullup follows a square law in the supply above V_pullup | mb_startup alone on a 1 ms ramp with a dead core, on a 20 ns ramp, then live at two supplies, and a copy of its kick capacitor |
| Core | I_core (1 - exp(-(t - t_fire - T_delay) / tau)) | mb_core alone, fired by a bench copy of the start-up's equations |
| Trim array | I_core x TRIM_GAIN x (code + HALF_UNIT x done) / 128 | mb_trim biased by mb_core, at code 128 with and without done |
| Mirror | one copy, COPY_GAIN times a power law about 2.5 uA whose fitted exponent is 1.0025 at tt (a plain ratio), first order with TAU_MIRROR; steered to the sense node while done is low and to iout once done is high; the sense node an RC with the bench's 60 kOhm and 3 pF and the fitted C_SENSE_CHIP | mb_mirror alone with its steering driven as in the top level, a 5% step of its input up and down, before and after done |
| Comparator | decides on the falling clock edge while enabled, high when rsense - vref exceeds OFFSET | the comparator's offset bisection |
| High range | the nine groups' current follows 9 times the copy with TAU_JOIN while the join is closed and holds while it is open; iout adds it once lna_on is high | mb_mirror alone in the high range: groups parked at 2.5 uA in, the input stepped down by 20%, then joined again with done |

`model_startup` runs every block through the netlists of its corner, fits the model, runs it on the 20 ns ramp
and compares its core start-up time with the whole circuit on the same ramp. The specification asks for 20% at
tt. The table above gives the figures at each corner: the model starts 13% early at tt and 10% at ss_cold, and
23% early at ff_hot (2.65 against 3.44 us), where no row judges it, and `doc/model-records.md` gives the calibration over
temperature at tt, where model and transistors reached the same code at -40 and 85 C and the model one code
higher at 0 and 27 C, with start-up errors from -10% (85 C) to -21% (-40 C). The model's defaults are
the tt fit that `model_startup` makes in signoff, and `tests/test_model_defaults.py` runs that fit under `make test` and holds
every default within 0.5% of it. The logic bench runs on those defaults, and `make model-records` compiles
with the fits that its own corner runs wrote. The planted fault with a start-up stack of 3 segments instead of 31 raises the model's start-up branch current to
279 nA at ff_hot, which the project's row `model_startup_current` catches. In the 100 uA range the model adds the
nine groups' current, which follows nine copies with TAU_JOIN while the join is closed and holds while it is
open. TAU_JOIN is 339 ns at tt from the mirror alone (design note "Join time constant of the model"), because at tt
the search ends on code 128, where the parked groups already carry their final current and the whole circuit
shows no step to fit. Where the search ends far from 128 the whole circuit settles with 0.27 us (ss_cold) and
0.34 us (ff_hot).

## Trim logic

`mb_sar` is synthesisable SystemVerilog. Its checks are command benches of `signoff/maiden_bias.toml`:

| Bench | What it runs | Figure |
|---|---|---|
| `sar_bench` | A self-checking bench around the model, run with the settle wait at its default of five cycles and at zero: core currents over the whole trim range and past both ends, comparator offsets of both signs, 3 pF on `rsense`, a wake that falls during a search, a second wake with the supply up, and the 100 uA range: `range_q`, `lna_join` and `lna_on` on every edge of a search, the output ten times the low range's within 0.1%, `range` raised during a search and lowered while `done` is high (both ignored until the next wake) | `failures` |
| `sar_reset` | `mb_sar` in Icarus from unknown inputs, reset by `wake` with and without a clock | `unknown_outputs` |
| `sar_flow` | The kit's stock OpenROAD flow on sky130hd, then the worst setup and hold slack with a 5% derate at ss, -40 C, 1.60 V and ff, 100 C, 1.95 V | `route_violations`, `slack_slow_ns`, `slack_fast_ns` |

The planted fault that keeps the trial bit on a "too high" decision ends every search on 255 and fails the logic
bench. With the three range registers the flow's die is 3549 um2 (1386 um2 of cells by its log), and the worst
slack is 0.125 ns at the slow corner and 0.088 ns at the fast one, on the removal check from `wake_sync` to the code
flip-flops, which the three new flip-flops' reset loads further (`sar_flow` in the signoff run).
