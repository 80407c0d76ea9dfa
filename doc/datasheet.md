# Maiden-bias datasheet

Maiden-bias is a 10 uA bias current generator for a duty-cycled 2.4 GHz wake-up receiver on SKY130. It trims
itself at every wake. A self-biased beta multiplier makes a core current that is only roughly right, from 7.2 to
13.9 uA over the corners. An 8-bit PMOS trim array scales it, a comparator checks a copy of the scaled current in
an outside 60 kOhm precision resistor against a 0.6 V reference, and a SAR search finds the code in 27 clock
cycles after the supply crossing. The cascoded output mirror then holds the code until the next wake, so the
trim corrects process, the core resistor's spread and the temperature of the moment.

Every figure below names the run that made it and whether it comes from the model, the schematic or the extracted
layout. mb_core, mb_startup and mb_mirror are drawn and simulate as extracted layout (capacitance only). The trim
array, the comparator and the kit logic cells around them are schematic with estimated wire loads, so a run that
holds them is marked "schematic and extracted".

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `clk` | input | 1 MHz, from 0.9 to 1.6 MHz by the model (see below) |
| `wake` | input | Rises once VDD has crossed 1.62 V. Low holds the search in reset with code 0. |
| `vref` | input | 0.6 V |
| `rsense` | output | Sense copy of the trimmed current, into a 60 kOhm resistor to `vss`. At most 3 pF of pad, lead and resistor outside the chip. |
| `iout` | output | 10 uA sourced into a load near 0.6 V |
| `done` | output | Search finished, code held |
| `code0` to `code7` | output | Trim code. 0 or 255 with `done` high means that the trim reached the end of its range. |

## Operation

When the supply ramps up, the start-up's long PMOS stack charges its own channel and then the start node, and the
injector pulls the core's PMOS gate line down once the start node reaches 0.56 to 0.68 V (the model's fit at
ff_hot and ss_cold). The core is live 5.1 to
8.5 us after the supply crosses 1.62 V. The discharge device then holds the start node low, and only the stack's
pull-up current flows in the start-up branch.

The wake pin rises at the crossing. On the third clock edge the search loads code 128 and waits ten more cycles
while the core and the mirror chain settle. It then decides one bit a clock cycle on the falling edge, giving
bits 6 to 1 two cycles each because the sense node (60 kOhm and up to 3.3 pF) needs about 1 us to settle to a
quarter step. A decision of "too high" clears the trial bit, so the search ends on the largest code whose current
does not exceed the target. When `done` rises, the half-unit cell switches in, which rounds the held output to
the nearest step, and the comparator's bias and clock switch off. A wake that falls during a search returns the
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
| Output current after calibration, 20 ns ramp (uA) | 10.033 | 10.012 | 10.000 | wake_fast, schematic and extracted |
| Output current after calibration, 20 us ramp (uA) | 10.033 | 10.012 | 10.000 | wake_slow, schematic and extracted |
| Trim code reached | 128 | 179 | 95 | wake_fast, schematic and extracted |
| Output current after calibration under mismatch (uA) | 9.995 ± 0.045 (9.901 to 10.108, 30 samples) | 9.983 ± 0.048 (9.902 to 10.105, 30 samples) | 9.990 ± 0.040 (9.900 to 10.083, 30 samples) | wake_fast, schematic and extracted |
| Trim code reached under mismatch | 127.5 ± 7.2 (114.0 to 142.0, 30 samples) | 178.5 ± 11.8 (156.0 to 203.0, 30 samples) | 94.9 ± 4.7 (86.0 to 104.0, 30 samples) | wake_fast, schematic and extracted |
| Untrimmed output at code 128, under mismatch (uA) | 10.067 ± 0.635 (8.893 to 11.424, 30 samples) | 6.671 ± 0.555 (5.650 to 7.893, 30 samples) | 14.090 ± 0.723 (12.748 to 15.606, 30 samples) | untrimmed, schematic and extracted |
| Output change, 1.62 to 1.98 V (%) | 0.138 | 0.224 | 0.049 | line_reg, schematic and extracted |
| Crossing to ready, 20 ns ramp (us) | 27.00 | 27.00 | 27.00 | wake_fast, schematic and extracted |
| Crossing to ready, 20 us ramp (us) | 27.00 | 27.00 | 27.00 | wake_slow, schematic and extracted |
| Supply current after calibration (uA) | 57.5 | 50.1 | 67.6 | wake_fast, schematic and extracted |
| Core start-up time after the crossing (us) | 6.32 | 8.50 | 5.08 | wake_fast, schematic and extracted |
| Core current, 2 ms ramp (uA) | 10.009 | 7.153 | 13.933 | core_ramp, extracted |
| Start-up branch current once live (nA) | 48.6 | 28.2 | 74.9 | core_ramp, extracted |
| Comparator offset (mV) | 0.06 ± 1.42 (-3.03 to 2.78, 30 samples) | 0.04 ± 1.58 (-3.34 to 2.72, 30 samples) | -0.03 ± 1.75 (-4.41 to 3.84, 30 samples) | comparator_offset, schematic and extracted |
| Model start-up time (us) | 6.23 | 8.30 | 5.00 | model_startup, model |
| Model start-up time against the transistors (%) | -1.47 | -2.35 | -1.71 | model_startup, model against wake on the 20 ns ramp |
| Model start-up branch current (nA) | 48.6 | 28.2 | 74.9 | model_startup, model |
| Model trim code reached | 128 | 179 | 95 | model_startup, model |
<!-- end of characteristics -->

The untrimmed output is the output at code 128 with `done` high, before any search. Its spread over corners and
mismatch is what the trim removes: at ss_cold the three-sigma low end (the stretch row `iout_untrimmed_range`)
asks for a code past 255, where the code stops and the output ends near 9.95 uA (design note "Untrimmed spread
against the trim range at ss_cold"). Over 100 samples a corner (`make mismatch`) the trimmed output stayed
between 9.81 and 10.15 uA.

The start-up branch current is the pull-up current that flows once the core is live. It is 74.9 nA at ff_hot
against the specification's 100 nA, and misses the stretch goal of 30 nA (design note "Start-up branch current
against the stretch row").

### Output compliance and noise

These come from `make datasheet`, which ran `compliance` and `output_noise` through `signoff sim` at each corner
with the code held at 128 and `done` high (schematic and extracted). The output stays within 1% of its 0.6 V value
up to 1.46 V at tt, 1.35 V at ss_cold and 1.56 V at ff_hot, with an output resistance of 580 to 600 MOhm about
0.6 V. The output current noise is an estimate from `.noise` about the operating point, since ngspice has no
periodic noise analysis (the comparator's clock is gated off once `done` is high): 47.8 pA/rtHz at 1 kHz, 10.3 pA/rtHz at
100 kHz and 9.5 nA rms from 10 Hz to 1 MHz at tt.

| Corner | Compliance (V) | Output resistance (MOhm) | Noise at 1 kHz (pA/rtHz) | Noise at 100 kHz (pA/rtHz) | 10 Hz to 1 MHz (nA rms) |
|---|---|---|---|---|---|
| tt | 1.458 | 601 | 47.8 | 10.3 | 9.50 |
| ss_cold | 1.349 | 591 | 37.9 | 8.06 | 7.40 |
| ff_hot | 1.562 | 582 | 58.4 | 12.4 | 11.6 |

### Clock frequency

The search must end within 30 us of the crossing. From the real-number model fitted at each corner, it ends on
the 1 MHz code within that time from 0.9 MHz to 1.6 MHz at every corner (`make model-records`, recorded in
`doc/model-records.md`). Below 0.9 MHz the 27 cycles take longer than 30 us. Above 1.6 MHz the code departs from
the 1 MHz code, first at ff_hot (96 for 95 at 1.8 MHz) and above 2 MHz at ss_cold. Only the frequencies in that
record were run.

## Area

| Block | Area (um2) | Source |
|---|---|---|
| mb_core | 2104 | drawn, signoff of `signoff/mb_core.toml` |
| mb_startup | 283 | drawn, signoff of `signoff/mb_startup.toml` |
| mb_mirror | 3993 | drawn, signoff of `signoff/mb_mirror.toml` |
| mb_sar | 3358 | placed and routed die of the stock OpenROAD flow (`sar_flow`), 1018 um2 of cells |
| mb_trim | about 17000, estimated | 5648 um2 of gate area times 3.0, the ratio of the drawn mirror |
| mb_comparator | about 3100, estimated | 1034 um2 of devices (gates, resistors and MIM capacitors) times 3.0 |
| Total | about 29800, of which 9738 drawn or routed | |

The two estimates use the ratio of drawn area to gate area of mb_mirror, the drawn block most like an array of
matched devices (mb_core's ratio is 4.7 and mb_startup's 2.9). The total is well over the plan's 0.018 mm2, because
the trim array's unit sources carry 16 um2 of gate each for the matching of the 127 to 128 step.

## Curves

| | |
|---|---|
| ![Wake at three corners](plots/wake_corners.png) | ![Trimmed output against supply](plots/iout_vs_supply.png) |
| ![Trimmed output and code against temperature](plots/iout_vs_temperature.png) | ![Output against output voltage](plots/compliance.png) |
| ![Output current noise](plots/noise.png) | ![Trim transfer from the model](plots/trim_transfer.png) |

Each plot names its run in its title. All but the trim transfer come from `make datasheet`, which runs the
benches through `signoff sim` with the drawn blocks extracted and the rest schematic. The wake plot shows the
output and code after the 20 ns ramp at the three corners. The supply and temperature plots show the output after
a full wake at tt, each point a wake of its own. The trim transfer comes from the real-number model at tt, one
wake a code, and beyond about 30% of the calibrated current its mirror law is an extrapolation of the fit about
2.5 uA.

## Real-number model

`model/maiden_bias_model.sv` models the IP for chip simulation in SystemVerilog with real-valued supply, sense
and output. Its analog blocks are each a short equation, stepped every 5 ns, and its search is the `mb_sar` RTL
itself.

| Block | Equation | Fitted from |
|---|---|---|
| Start-up | after a stack delay, the start node charges at I_pullup / C_start; I_pullup follows a square law in the supply above V_pullup; the core fires at V_inject | mb_startup alone with a dead core, then live at two supplies |
| Core | I_core (1 - exp(-(t - t_fire - T_delay) / tau)) | mb_core alone, fired by a bench copy of the start-up's equations |
| Trim array | I_core x TRIM_GAIN x (code + HALF_UNIT x done) / 128 | mb_trim biased by mb_core, at code 128 with and without done |
| Mirror | a power law about 2.5 uA, first order with TAU_MIRROR; the sense node an RC with the bench's 60 kOhm and 3 pF | mb_mirror alone, a 5% step of its input |
| Comparator | decides on the falling clock edge while enabled, high when rsense - vref exceeds OFFSET | the comparator's offset bisection |

`model_startup` runs every block through the netlists of its corner, fits the model, runs it on the 20 ns ramp
and compares its core start-up time with the whole circuit on the same ramp. The specification asks for 20%.
The table above gives the figures at each corner, and `doc/model-records.md` gives the calibration over
temperature, where model and transistors reached the same code at -40, 0, 27 and 85 C. The model's defaults are
the tt fit. The planted fault with a quarter-length start-up stack raises the model's start-up branch current to
305 nA at ff_hot, which the project's row `model_startup_current` catches.

## Trim logic

`mb_sar` is synthesisable SystemVerilog. Its checks are command benches of `signoff/maiden_bias.toml`:

| Bench | What it runs | Figure |
|---|---|---|
| `sar_bench` | A self-checking bench around the model: core currents over the whole trim range and past both ends, comparator offsets of both signs, 3 pF on `rsense`, a wake that falls during a search, and a second wake with the supply up | `failures` |
| `sar_reset` | `mb_sar` in Icarus from unknown inputs, reset by `wake` with and without a clock | `unknown_outputs` |
| `sar_flow` | The kit's stock OpenROAD flow on sky130hd, then the worst setup and hold slack with a 5% derate at ss, -40 C, 1.60 V and ff, 100 C, 1.95 V | `route_violations`, `slack_slow_ns`, `slack_fast_ns` |

The planted fault that keeps the trial bit on a "too high" decision ends every search on 255 and fails the logic
bench.
