# Maiden-bias datasheet

Maiden-bias is a 10 uA bias current generator for a duty-cycled 2.4 GHz wake-up receiver on SKY130. It trims
itself at every wake. A self-biased beta multiplier makes a core current that is only roughly right, from 7.2 to
13.9 uA over the corners. An 8-bit PMOS trim array scales it, and the cascoded output mirror copies the scaled
current. During the search the copy's current is steered into an outside 60 kOhm precision resistor, a comparator
checks it against a 0.6 V reference, and a SAR search finds the code in 27 clock cycles after the supply
crossing. Then the same copy is steered to the output and holds the code until the next wake, so the trim
corrects process, the core resistor's spread and the temperature of the moment, and the device that was judged
is the one that drives the load.

Every figure below names the run that made it and whether it comes from the model, the schematic or the extracted
layout. mb_core, mb_startup, mb_mirror and mb_trim are drawn and simulate as extracted layout (capacitance only).
The comparator and the kit logic cells around it are schematic with estimated wire loads, so a run that holds them
is marked "schematic and extracted".

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `clk` | input | 1 MHz, from 0.9 to 1.6 MHz by the model (see below) |
| `wake` | input | Rises once VDD has crossed 1.62 V. Low holds the search in reset with code 0. |
| `vref` | input | 0.6 V |
| `rsense` | output | The output copy's current while `done` is low (during the search), into a 60 kOhm resistor to `vss`. At most 3 pF of pad, lead and resistor outside the chip. Nothing once `done` is high. |
| `iout` | output | 10 uA sourced into a load near 0.6 V once `done` is high. Nothing before. |
| `done` | output | Search finished, code held |
| `code0` to `code7` | output | Trim code. 0 or 255 with `done` high means that the trim reached the end of its range. |

## Operation

When the supply ramps up, the start-up's long PMOS stack charges its own channel and then the start node, and the
injector pulls the core's PMOS gate line down once the start node reaches 0.56 to 0.68 V (the model's fit at
ff_hot and ss_cold). The core is live 5.6 to
9.3 us after the supply crosses 1.62 V. The discharge device then holds the start node low, and only the stack's
pull-up current flows in the start-up branch.

The wake pin rises at the crossing. On the third clock edge the search loads code 128 and waits ten more cycles
while the core and the mirror chain settle. It then decides one bit a clock cycle on the falling edge, giving
bits 6 to 1 two cycles each because the sense node (60 kOhm and up to 3.3 pF) needs about 1 us to settle to a
quarter step. A decision of "too high" clears the trial bit, so the search ends on the largest code whose current
does not exceed the target. When `done` rises, the output copy's current moves from `rsense` to `iout`, the half-unit
cell switches in, which rounds the held output to the nearest step, and the comparator's bias and clock switch
off. The move is made on the gates of the two cascodes under the copy, one to `rsense` and one to `iout`: the
one whose gate is at the cascode bias carries the whole current, and the other, with its gate at vdd, is off.
No switch sits in series with the output. A wake that falls during a search returns the
code to 0, and a new wake with the supply up runs the search again.

## Electrical characteristics

Conditions are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R
and C), with the bench parts of the signoff benches: the 60 kOhm resistor with 3 pF on `rsense`, the output held
at 0.6 V, and a 1 MHz clock whose rising edge comes 5 ns before the crossing. Mismatch rows give the mean, the
sample sigma and the range over fixed-seed samples. The table is written by `tools/datasheet_table.py` from the
run folders of the last signoff run of `signoff/maiden_bias.toml` (see the README for its date and time).

<!-- characteristics: written by tools/datasheet_table.py from a signoff run -->
| Characteristic | tt | ss_cold | ff_hot | Run and netlist |
|---|---|---|---|---|
| Output current after calibration, 20 ns ramp (uA) | 10.039 | 10.000 | 10.045 | wake_fast, schematic and extracted |
| Output current after calibration, 20 us ramp (uA) | 10.039 | 10.000 | 10.045 | wake_slow, schematic and extracted |
| Trim code reached | 128 | 180 | 90 | wake_fast, schematic and extracted |
| Output current after calibration under mismatch (uA) | 9.992 ± 0.041 (9.915 to 10.066, 30 samples) | 9.997 ± 0.039 (9.924 to 10.098, 30 samples) | 9.988 ± 0.056 (9.867 to 10.091, 30 samples) | wake_fast, schematic and extracted |
| Trim code reached under mismatch | 126.9 ± 5.7 (113.0 to 139.0, 30 samples) | 179.2 ± 9.7 (156.0 to 199.0, 30 samples) | 89.1 ± 3.7 (80.0 to 97.0, 30 samples) | wake_fast, schematic and extracted |
| Untrimmed output at code 128, under mismatch (uA) | 10.088 ± 0.454 (9.203 to 11.239, 30 samples) | 7.147 ± 0.410 (6.364 to 8.194, 30 samples) | 14.345 ± 0.544 (13.272 to 15.710, 30 samples) | untrimmed, schematic and extracted |
| Output change, 1.62 to 1.98 V (%) | 0.116 | 0.172 | 0.075 | line_reg, schematic and extracted |
| Crossing to ready, 20 ns ramp (us) | 27.16 | 27.27 | 27.15 | wake_fast, schematic and extracted |
| Crossing to ready, 20 us ramp (us) | 27.15 | 27.21 | 27.15 | wake_slow, schematic and extracted |
| Supply current after calibration (uA) | 47.9 | 40.3 | 58.5 | wake_fast, schematic and extracted |
| Output at code 64 against code/128 of code 128, code held (%) | -0.19 | -0.50 | -0.19 | trim_transfer, schematic and extracted |
| Output at code 255 against code/128 of code 128, code held (%) | 0.26 | 0.44 | 0.57 | trim_transfer, schematic and extracted |
| Core start-up time after the crossing (us) | 6.96 | 9.30 | 5.61 | wake_fast, schematic and extracted |
| Core current, 2 ms ramp (uA) | 10.009 | 7.153 | 13.933 | core_ramp, extracted |
| Start-up branch current once live (nA) | 48.6 | 28.2 | 74.9 | core_ramp, extracted |
| Comparator offset (mV) | -0.03 ± 1.59 (-3.59 to 3.78, 30 samples) | -0.00 ± 1.69 (-3.53 to 3.41, 30 samples) | -0.20 ± 1.77 (-3.34 to 4.97, 30 samples) | comparator_offset, schematic and extracted |
| Comparator decision time, 1.2 mV overdrive (ns) | 6.7 | 30.2 | 3.8 | comparator_decision, schematic and extracted |
| Model start-up time (us) | 6.83 | 8.93 | 5.53 | model_startup, model |
| Model start-up time against the transistors (%) | -1.97 | -4.02 | -1.51 | model_startup, model against wake on the 20 ns ramp |
| Model start-up branch current (nA) | 48.6 | 28.2 | 74.9 | model_startup, model |
| Model trim code reached | 128 | 180 | 90 | model_startup, model |
<!-- end of characteristics -->

The untrimmed output is the output at code 128 with `done` high, before any search. Its spread over corners and
mismatch is what the trim removes. With the code held, the transfer is code/128 of the output at code 128 within
0.57% at every corner (the `trim_transfer` rows above), so the search ends on code floor(128.5 x 10 uA / I) for an
untrimmed output I. At ss_cold the three-sigma low end, 5.92 uA, gives code 217, and at ff_hot the high end,
15.98 uA, gives code 80, so the stretch row `iout_untrimmed_range` (the target at least 8 codes inside the trim
range) is met at every corner. Over 100 samples a corner (`make mismatch`) the trimmed output stayed within the
range that `doc/mismatch.md` records.

The start-up branch current is the pull-up current that flows once the core is live. It is 74.9 nA at ff_hot
against the specification's 100 nA, and misses the stretch goal of 30 nA (design note "Start-up branch current
against the stretch row").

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
| tt | 128 | 7.941 / 10.039 / 11.994 | 0.323 | 14.6 to 39.3 C |
| ss_cold | 144 | 7.993 / 10.010 / 11.915 | 0.313 | 14.2 to 39.6 C |
| ff_hot | 108 | 7.866 / 10.047 / 12.051 | 0.333 | 14.9 to 38.9 C |

### Supply ripple

`ripple` holds the code that the search reached at each corner and reads the output current per volt of AC on
the supply, with the output at 0.6 V, from 1 kHz to 10 MHz (`make datasheet`, an AC run about the operating
point, schematic and extracted). At 1 kHz the output moves by 26 to 53 nA per volt. From about 10 kHz the
response rises roughly in proportion to frequency, and it flattens above 2 MHz. At 1 MHz 10 mV of ripple moves
the output by about 60 nA at tt (0.6%).

| Corner | Code held | 1 kHz | 100 kHz | 1 MHz | 10 MHz (uA/V) |
|---|---|---|---|---|---|
| tt | 128 | 0.035 | 0.80 | 6.03 | 11.5 |
| ss_cold | 180 | 0.053 | 1.28 | 8.56 | 20.7 |
| ff_hot | 90 | 0.026 | 0.64 | 4.99 | 7.84 |

### Clock frequency

The search must end within 30 us of the crossing. From the real-number model fitted at each corner, the 27
cycles end within that time from 0.9 MHz up, and the code stays on the transistors' 1 MHz code (128 at tt, 180 at
ss_cold, 90 at ff_hot) from 0.5 to 1.8 MHz at every corner (`make model-records`, recorded in
`doc/model-records.md`). Above that the first trials come before the core has settled: at ss_cold the code departs
from 2 MHz (192, and 224 at 2.5 MHz), at tt at 3 MHz (192), and at ff_hot it moves by one step at 2.5 and 3 MHz.
Below 0.9 MHz the 27 cycles take longer than 30 us. Only the frequencies in that record were run.

## Area

| Block | Area (um2) | Source |
|---|---|---|
| mb_core | 2179 | drawn, signoff of `signoff/mb_core.toml` |
| mb_startup | 283 | drawn, signoff of `signoff/mb_startup.toml` |
| mb_mirror | 3882 | drawn, signoff of `signoff/mb_mirror.toml` |
| mb_trim | 13994 | drawn, signoff of `signoff/mb_trim.toml` |
| mb_sar | 3358 | placed and routed die of the stock OpenROAD flow (`sar_flow`), 1018 um2 of cells |
| mb_comparator | about 3100, estimated | 1027 um2 of devices (gates, resistors and MIM capacitors, from `cells/mb_comparator.spice`) times 3.0 |
| Total | about 26800, of which 23696 drawn or routed | |

The comparator's estimate uses the ratio of drawn area to gate area of mb_mirror, the drawn block most like an
array of matched devices (mb_core's ratio is 4.7 and mb_startup's 2.9). The total is over the plan's 0.018 mm2,
mostly because the trim array carries 6400 um2 of slice gate for the matching of the 127 to 128 step. Its 32
slices of 200 um2 take 25 um2 a unit, where the plan had 16, because a slice at the unit's 16 um2 a unit gave a
major-step sigma of 0.47 LSB at ss_cold against the 0.5 LSB of `trim_major_step_sigma` (design note "Trim slices
of eight units at the unit's length").

## Curves

| | |
|---|---|
| ![Wake at three corners](plots/wake_corners.png) | ![Trimmed output against supply](plots/iout_vs_supply.png) |
| ![Trimmed output and code against temperature](plots/iout_vs_temperature.png) | ![Output against output voltage](plots/compliance.png) |
| ![Output current noise](plots/noise.png) | ![Trim transfer from the model](plots/trim_transfer.png) |
| ![Drift with the code held from 27 C](plots/drift.png) | ![Output per volt of supply ripple](plots/ripple.png) |

Each plot names its run in its title. All but the trim transfer come from `make datasheet`, which runs the
benches through `signoff sim` with the drawn blocks extracted and the rest schematic. The wake plot shows the
output and code after the 20 ns ramp at the three corners. The supply and temperature plots show the output after
a full wake at tt, each point a wake of its own. The trim transfer comes from the real-number model at tt, one
wake a code. Its mirror law is fitted about 2.5 uA and is a plain ratio (exponent 1.0025), which the transistors
confirm at codes 64 and 255 within 0.52% at every corner (`trim_transfer`).

## Real-number model

`model/maiden_bias_model.sv` models the IP for chip simulation in SystemVerilog with real-valued supply, sense
and output. Its analog blocks are each a short equation, stepped every 5 ns, and its search is the `mb_sar` RTL
itself.

| Block | Equation | Fitted from |
|---|---|---|
| Start-up | after a stack delay, the start node charges at I_pullup / C_start; I_pullup follows a square law in the supply above V_pullup; the core fires at V_inject | mb_startup alone with a dead core, then live at two supplies |
| Core | I_core (1 - exp(-(t - t_fire - T_delay) / tau)) | mb_core alone, fired by a bench copy of the start-up's equations |
| Trim array | I_core x TRIM_GAIN x (code + HALF_UNIT x done) / 128 | mb_trim biased by mb_core, at code 128 with and without done |
| Mirror | one copy, COPY_GAIN times a power law about 2.5 uA whose fitted exponent is 1.0025 at tt (a plain ratio), first order with TAU_MIRROR; steered to the sense node while done is low and to iout once done is high; the sense node an RC with the bench's 60 kOhm and 3 pF and the fitted C_SENSE_CHIP | mb_mirror alone with its steering driven as in the top level, a 5% step of its input up and down, before and after done |
| Comparator | decides on the falling clock edge while enabled, high when rsense - vref exceeds OFFSET | the comparator's offset bisection |

`model_startup` runs every block through the netlists of its corner, fits the model, runs it on the 20 ns ramp
and compares its core start-up time with the whole circuit on the same ramp. The specification asks for 20%.
The table above gives the figures at each corner, and `doc/model-records.md` gives the calibration over
temperature, where model and transistors reached the same code at -40, 0, 27 and 85 C. The model's defaults are
the tt fit that `model_startup` makes in signoff, and `tests/test_model_defaults.py` runs that fit under `make test` and holds
every default within 0.5% of it. The logic bench runs on those defaults, and `make model-records` compiles
with the fits that its own corner runs wrote. The planted fault with a quarter-length start-up stack raises the model's start-up branch current to
305 nA at ff_hot, which the project's row `model_startup_current` catches.

## Trim logic

`mb_sar` is synthesisable SystemVerilog. Its checks are command benches of `signoff/maiden_bias.toml`:

| Bench | What it runs | Figure |
|---|---|---|
| `sar_bench` | A self-checking bench around the model, run with the settle wait at its default of ten cycles and at zero: core currents over the whole trim range and past both ends, comparator offsets of both signs, 3 pF on `rsense`, a wake that falls during a search, and a second wake with the supply up | `failures` |
| `sar_reset` | `mb_sar` in Icarus from unknown inputs, reset by `wake` with and without a clock | `unknown_outputs` |
| `sar_flow` | The kit's stock OpenROAD flow on sky130hd, then the worst setup and hold slack with a 5% derate at ss, -40 C, 1.60 V and ff, 100 C, 1.95 V | `route_violations`, `slack_slow_ns`, `slack_fast_ns` |

The planted fault that keeps the trial bit on a "too high" decision ends every search on 255 and fails the logic
bench.
