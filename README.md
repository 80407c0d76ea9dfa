# Maiden-bias

Maiden-bias is a self-calibrating 10 uA bias current generator for a duty-cycled 2.4 GHz wake-up receiver on
SKY130. A self-biased beta multiplier with low-voltage cascodes and a minimal-power start-up makes a core current
that is only roughly right. An 8-bit PMOS trim mirror scales it, and a cascoded output mirror copies the scaled current. During
the search the copy's current is steered into an outside 60 kOhm precision resistor, where a PMOS-input
StrongARM comparator checks it against 0.6 V, and a SAR trim search in SystemVerilog finds the code at every wake.
When the search is done the same copy is steered to the output and holds that code until the next wake, so the
comparator judges the very device that drives the load, and the trim follows process, resistor spread and the
temperature of the moment. With `range` high at the wake, nine more groups of the copy's fingers join it at the
output once the search is done, so the receiver's LNA gets 100 uA as a matched ratio of ten around the calibrated
copy.

```
             vdd
              |
   +----------+-----------+---------------------------+
   |          |           |                           |
 mb_startup  mb_core ---vbp,vcp---> mb_trim ---itrim---> mb_mirror --(done high)--> iout (10 uA, or 100 uA with
   st node    beta multiplier        8 bits + half step     |  one copy, two steered cascodes       range high)
   |  ^        res_high_po, K = 4     ^ code, done          |  nine groups on plna, joined at done
   |  |                               |                     +--(done low)--> rsense ---60k (bench)--- vss
   |  +--vgn--+                       |    range_q, lna_join, lna_on         |
   +--inject vbp                      |    (to mb_mirror)        mb_comparator <--- vref 0.6 V (bench)
                                  mb_sar (SystemVerilog) <--- cmp ---+
                                   clk 1 MHz, wake, range (bench)
```

## Results

Every figure below comes from the run of `signoff run signoff/maiden_bias.toml` inside `.ci/run` on commit
38edc33 (2026-12-26, in a fresh clone with nothing beside it, below), which ended `SIGNOFF OPEN` with one row of
the project's own on the pending list, and the drawn blocks' own configurations each ended `SIGNOFF PASS` on the
same tree. All five analog blocks (mb_core, mb_startup,
mb_trim, mb_mirror and mb_comparator) are drawn, and every bench that holds them simulates their extracted layout
(capacitance only). The kit logic cells stay schematic, so a run that holds one of them counts as a schematic run.
In the Netlist column, "extracted" means that every block of the run was extracted, "schematic and extracted"
that the drawn blocks were extracted and the kit cells were schematic, and "model" that the figure comes from the
real-number model, fitted at that corner from block runs that were themselves schematic and extracted. Mismatch
is 30 fixed-seed samples at each corner. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C)
and ff_hot (ff, 1.98 V, 85 C, low R and C).

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| Output current after trim, 20 ns ramp, tt (`iout_trimmed_typ`) | 9.6 to 10.4 uA | 9.967 uA | tt | schematic and extracted | met |
| Output current after trim, 20 ns ramp (`iout_trimmed`) | 9.6 to 10.4 uA | 10.038 uA (9.967 to 10.038) | ff_hot | schematic and extracted | met |
| Output current after trim, 20 us ramp (`iout_trimmed_slow_ramp`) | 9.6 to 10.4 uA | 10.038 uA (9.967 to 10.038) | ff_hot | schematic and extracted | met |
| Output current under mismatch, every sample (`iout_trimmed_mismatch`) | 9.6 to 10.4 uA | 10.071 uA (9.942 to 10.071) | ff_hot, sample 1 | schematic and extracted | met |
| Output current under mismatch, mean plus and minus 3 sigma (`iout_mismatch_3sigma`) | 9.6 to 10.4 uA | 9.817 uA (band 9.817 to 10.170) | ff_hot | schematic and extracted | met |
| The same, tight (`iout_mismatch_3sigma_tight`) | 9.85 to 10.15 uA | 9.817 uA (band 9.817 to 10.170) | ff_hot | schematic and extracted | missed, pending |
| Crossing to ready, 20 ns ramp (`ready_fast_ramp`) | at most 30 us | 22.30 us | ss_cold | schematic and extracted | met |
| Crossing to ready, 20 us ramp (`ready_slow_ramp`) | at most 30 us | 22.30 us | ss_cold | schematic and extracted | met |
| Crossing to ready with room for a slow clock (`ready_margin`) | at most 24 us | 22.30 us (22.25 to 22.30) | ss_cold | schematic and extracted | met |
| Recovery from a 10 ns supply step, code held (`supply_step_recovery`) | at most 2 us | 0.493 us (0.360 to 0.493) | ss_cold | schematic and extracted | met |
| Core current after the 2 ms ramp (`core_start_slow_ramp`) | at least 2.5 uA | 7.15 uA (7.15 to 13.93) | ss_cold | extracted | met |
| Start-up branch current once live (`startup_current`) | at most 100 nA | 26.4 nA | ff_hot | extracted | met |
| Start-up branch current, stretch (`startup_current_stretch`) | at most 30 nA | 26.4 nA | ff_hot | extracted | met, stretch row |
| Core loop gain peak (`core_loop_gain`) | at most 0.8 | 0.547 | ff_hot | schematic and extracted | met |
| Line regulation, 1.62 to 1.98 V (`line_regulation`) | -2 to 2% | 0.172% | ss_cold | schematic and extracted | met |
| Supply current after calibration (`supply_current`) | at most 70 uA | 48.3 uA | tt | schematic and extracted | met |
| Supply current after calibration, low (`supply_current_low`) | at most 50 uA | 48.3 uA | tt | schematic and extracted | met |
| Output current after trim, range high, 20 ns ramp (`iout_lna_trimmed`) | 96 to 104 uA | 100.43 uA (99.90 to 100.43) | ff_hot | schematic and extracted | met |
| Output current after trim, range high, 20 us ramp (`iout_lna_trimmed_slow_ramp`) | 96 to 104 uA | 100.43 uA (99.90 to 100.43) | ff_hot | schematic and extracted | met |
| Crossing to ready, range high, 20 ns ramp (`ready_lna_fast_ramp`) | at most 30 us | 23.00 us (22.06 to 23.00) | ff_hot | schematic and extracted | met |
| Crossing to ready, range high, 20 us ramp (`ready_lna_slow_ramp`) | at most 30 us | 23.00 us (22.06 to 23.00) | ff_hot | schematic and extracted | met |
| Output 0.5 us after `done` over its final value, range high (`lna_output_early`) | at least 0.5 | 0.961 (0.961 to 1.084) | ss_cold | schematic and extracted | met |
| Supply current after calibration, range high (`supply_current_lna`) | at most 150 uA | 138.7 uA | tt | schematic and extracted | met |
| High-range ratio, mirror alone, mean plus and minus 3 sigma (`lna_ratio_3sigma`) | -2 to 2% | 1.53% (band -1.43 to 1.53) | ss_cold | extracted | met |
| Model start-up time against transistors, 20 ns ramp (`model_startup`) | -20 to 20% | -13.2% | tt | model | met |
| Model start-up branch current (`model_startup_current`) | at most 100 nA | 26.4 nA (9.9 to 26.4) | ff_hot | model | met |
| Logic bench failures (`logic_bench`) | 0 | 0 | one run, waits of 5 and 0 cycles | model and RTL | met |
| Outputs unknown after reset, Icarus (`logic_reset`) | 0 | 0 | one run | RTL | met |
| Violations after routing, stock flow (`logic_routed`) | 0 | 0 | one run | routed mb_sar | met |
| Worst slack, slow corner, 5% derate (`logic_slack_slow`) | at least 0 | 0.125 ns | ss, -40 C, 1.60 V | routed mb_sar | met |
| Worst slack, fast corner, 5% derate (`logic_slack_fast`) | at least 0 | 0.088 ns | ff, 100 C, 1.95 V | routed mb_sar | met |
| Untrimmed output at code 128, 3 sigma, 8 codes inside the trim range (`iout_untrimmed_range`) | 5.2 to 150 uA | 6.00 uA (band 6.00 to 16.08) | ss_cold | schematic and extracted | met, stretch row |
| Comparator offset sigma (`comparator_offset_sigma`) | at most 2 mV | 1.58 mV (1.52 at tt, 1.56 at ss_cold) | ff_hot | schematic and extracted | met |
| Comparator offset sigma, block alone (`comparator_offset_sigma`, `signoff/mb_comparator.toml`) | at most 2 mV | 1.56 mV (1.50 at tt, 1.54 at ss_cold) | ff_hot | extracted | met |
| Comparator kick at a decision (`comparator_kick`) | at most 0.5 mV | 0.435 mV | ff_hot | schematic and extracted | met |
| Comparator decision held through reset (`comparator_hold`) | 0 errors | 0 | every corner | schematic and extracted | met |
| Comparator decision time, 1.2 mV overdrive (`comparator_decision_time`) | at most 250 ns | 62.6 ns (8.4 at tt, 4.8 at ff_hot) | ss_cold | schematic and extracted | met |
| Mirror fold Vds minus Vdsat (`mirror_fold_headroom`) | at least 50 mV | 245 mV | ss_cold | extracted | met |
| Mirror steering, iout against rsense (`mirror_steer_match`, `signoff/mb_mirror.toml`) | -0.1 to 0.1% | -0.002 to 0.004% | every corner | extracted | met |
| Trim transfer, codes 64 and 255 against code/128 (`trim_transfer_linearity`) | -1 to 1% | 0.59% (-0.50 at ss_cold) | ff_hot | schematic and extracted | met |
| 64-step trial residual at the decision (`trim_step_settling`) | at most 0.25 step | 0.142 step | tt | schematic and extracted | met |
| Major trim step sigma, code 127 to 128 (`trim_major_step_sigma`, `signoff/mb_trim.toml`) | at most 0.5 LSB | 0.485 LSB (0.380 at tt, 0.323 at ff_hot) | ss_cold | extracted | met |
| Major trim step without mismatch (`trim_major_step_nominal`, `signoff/mb_trim.toml`) | 0.75 to 1.25 LSB | 0.912 LSB (0.934 at tt, 0.946 at ff_hot) | ss_cold | extracted | met |

The project's own rows, which come from the design reviews and the model, are `iout_mismatch_3sigma`,
`iout_mismatch_3sigma_tight`, `supply_current_low`, `ready_margin`, `supply_step_recovery`, the high-range rows
(`iout_lna_trimmed`, `iout_lna_trimmed_slow_ramp`, `ready_lna_fast_ramp`, `ready_lna_slow_ramp`,
`lna_output_early`, `supply_current_lna` and `lna_ratio_3sigma`), `model_startup_current`, `iout_untrimmed_range`,
`comparator_offset_sigma`, `comparator_kick`, `comparator_hold`, `comparator_decision_time`,
`mirror_fold_headroom`, `trim_transfer_linearity`, `trim_step_settling` and, in the blocks' own configurations,
`mirror_steer_match`, `trim_major_step_sigma`, `trim_major_step_nominal` and the comparator's offset row. The
others are the specification's locked rows. Every locked row is met. `signoff/pending`, the list of what is not
met or not built, holds one row of the project's own, `iout_mismatch_3sigma_tight`, so `signoff/maiden_bias.toml`
ends SIGNOFF OPEN. With the mirror's nine groups and its redrawn array the 30 samples are a new draw again, and
their band at ff_hot is 9.817 to 10.170 uA against 9.85 to 10.15. Over 100 samples at ff_hot it is 9.838 to
10.149 uA (sigma 0.052 uA), the sigma that the drawn array gave before the comparator was drawn (0.053 uA), so
the 0.042 uA of the last record was a favourable draw. Removing the high-range devices' mismatch on the schematic
mirror leaves the samples where they were (sigma 0.0440 against 0.0441 uA), so the new parts add nothing to it
(design note "Tight mismatch band at ff_hot", which records the attempts). At tt and ss_cold the row holds.

In that run the final codes were 127 at tt, 180 at ss_cold and 90 at ff_hot in the 10 uA range, and 128, 180 and
90 in the 100 uA range. At tt the copy carries about 10.0 uA at code 128 during the search, so the sense node sits
within about 0.1 mV of vref there and the decision turns on a few tens of microvolts. The model reaches 128 at tt
and the transistors' 180 and 90 at the other corners. The supply current after calibration is 48.3 uA at tt,
40.8 uA at ss_cold and 59.0 uA at ff_hot in the 10 uA range (0.5 uA more than before for the high range's cascode
bias), and 138.7, 130.7 and 149.3 uA in the 100 uA range. With the code held, the copy carries code/128 within
-0.19% and +0.26% at tt at codes 64 and 255 (`trim_transfer`, done low, so without the half unit). The major trim
step, from code 127 to 128 on the trim array alone, has a sigma of 0.380, 0.485 and 0.323 LSB at tt, ss_cold and ff_hot over
the 30 samples of `signoff run signoff/mb_trim.toml`.

In the 100 uA range the output is the calibrated copy and nine groups of its fingers (design note "High-range
cascodes swapped on their gates" for the steering and "Join switch leaking into pgate in the low range" for the
join). Ready comes 22.06 to 23.00 us after the crossing, at most 1.0 us after `done`, and the output is at least
96% of its final value 0.5 us after `done` (108% at ff_hot, where the search ends on code 90 while the groups
were parked at code 128). The ratio of the high-range output to ten times the calibrated copy, on the mirror
alone over 30 samples a corner, has a 3-sigma band of -1.43 to 1.53% at ss_cold, the widest corner.

The start-up now has a 100 fF MIM capacitor from `vdd` to `st`, which fires the injector during any fast or
medium ramp, and a stack of 31 segments of 20 um, so the pull-up draws 26.4 nA once live at ff_hot and the stretch
row is met (design note "Start-up branch current against the stretch row"). The core is within 0.2% of its final
current 3.44 to 3.84 us after the crossing on the 20 ns ramp, so the settle wait is five cycles instead of ten and
ready comes 22.3 us after the crossing at every corner. A 10 ns supply step from 1.62 to 1.98 V or back, with the
code held, disturbs the output for 0.35 to 0.49 us (`supply_step`).

Six planted faults were caught in that run: the swapped comparator inputs gave 0.040 uA at tt, the start-up
stack of 3 segments instead of 31, drawn and in the schematic, gave 279 nA at ff_hot on the transistors and in the
model fitted from the faulty netlists, the start-up without its injector left the core at 5.6e-6 to 1.4e-4 uA on
the 2 ms ramp at every corner, the mirror drawn and netlisted with eight groups instead of nine gave a ratio band
of -10.95 to -8.90% at tt, -11.24 to -8.60% at ss_cold and -10.79 to -9.06% at ff_hot (`lna_ratio_3sigma`,
`tests/faults/lna_group_missing.patch`), and the SAR that keeps its trial bit gave 76 failures in the logic bench (38 at each wait). The mirror
fault fails LVS of `signoff/mb_mirror.toml`.

`make mismatch` ran 100 samples of `wake_fast` at each corner and 30 samples of `wake_fast_lna`, with every
analog block extracted, on commit ddb5ae1, where the wake runs stopped 34 us after the crossing (28 us since,
which moves the nominal output at tt by at most 0.006 uA). In the 10 uA range the trimmed current had a sigma of
0.033 uA at tt, 0.032 uA at ss_cold and 0.052 uA at ff_hot, all 300 samples lay between 9.884 and 10.078 uA, and
the 3-sigma bands were 9.899 to 10.099 uA at tt, 9.905 to 10.096 uA at ss_cold and 9.838 to 10.149 uA at ff_hot
(`doc/mismatch.md`). In the 100 uA range the bands were 98.19 to 101.63 uA at tt, 98.18 to 101.53 uA at ss_cold
and 97.83 to 101.86 uA at ff_hot, against the project's 96 to 104 uA (`doc/mismatch_lna.md`).

`make crossings` ran each block's shortest bench once at five crossings of the specification's ranges: ss at
-40 C with low R and C, ff at 85 C and 1.62 V, ff at 85 C with high R and C, ss at 85 C and 1.62 V, and ff at
-40 C and 1.98 V, with every analog block extracted, on commit 38edc33 (`doc/crossings.md`). The high range's
`wake_fast_lna` and `mirror_ratio` run there too. Every row that the runs could measure held, with two exceptions
that the specification's corners do not judge. The start-up branch current reads 30.13 nA at ff, -40 C and
1.98 V, just over the stretch goal of 30 nA that the specification sets at ff_hot. The comparator's kick was not
measured at ff, 85 C with high R and C: there the kick of the reset edge keeps the sense input moving by more than
50 uV in the 300 ns before every decision, so the measure fails rather than report a figure (design note
"Comparator kick not measured at one crossing"). In the 100 uA range the output stays within 99.58 to 100.45 uA,
ready comes at most 23.05 us after the crossing, the output is at least 98.3% of its final value 0.5 us after
`done`, and the ratio on the mirror alone reads -0.05 to -0.12%. The supply in that range reaches 149.0 uA at ff,
85 C and 1.62 V, against the 150 uA that `supply_current_lna` sets at tt. The closest of the rest were
`trim_step_settling` at 0.200 step (ff, 85 C, high R and C) and `comparator_decision_time` at 89.6 ns (ss, -40 C,
low R and C). The record also prints `supply_current_low`, a row at tt, at every crossing, where it reads up to
58.8 uA. `make model-records` gives the clock range and the calibration over temperature from the model
(`doc/model-records.md`). The datasheet is `doc/datasheet.md`. Its characteristics table and high-range figures
come from the CI run below, its join plot and the high-range compliance from `make datasheet`'s runs of
`wake_fast_lna` and `compliance_lna` on this tree, and its other curves from `make datasheet` on commit 7f9a4b7,
before the high range, which were not rerun.

One whole-circuit transient (`wake_fast`, a tt mismatch sample) with every analog block extracted took 31.4 s of
CPU time to 28 us after the crossing at the 20 ns print step, measured by rerunning the deck that `signoff sim`
wrote under `time` with one ngspice thread and co-simulated logic while seven other runs shared the machine,
against 21.0 s before the high range. The committed runs end at 26 us.
The extracted mirror has 194 devices where it had about 60, and the wake runs use gear integration. The first CI
run of the high range took 203.4 CPU minutes, over the budget, so the runs were shortened where their tails
measured nothing (design note "CI over its CPU budget with the high range"). The whole `.ci/run` on commit 38edc33, in a fresh clone with an
empty HOME beside the specification's shared folder, took 35.3 minutes on 8 cores and 199.2 CPU minutes (user and
system time of the run and every process under it), with its first 12 minutes sharing the machine with the other
CI run. With nothing beside it (the lock check then reads N/A) it took 38.0 minutes and 191.5 CPU minutes, while
`make crossings`, `make model-records`, two datasheet runs and, for its last 13 minutes, the other CI run shared
the machine. Contention raises CPU time (the first CI run of the high range read 250 CPU minutes beside a mismatch
record against 203.4 alone), so both figures are high, but neither run had the machine to itself, and the margin
under the budget of 200 CPU minutes is small. A machine with 2 cores needs about 100 minutes. 215 tests passed in
each run.

## Drawn blocks

Each drawn block has one Magic script under `layout/` that places the kit's device generators and draws its own
wiring, and its own configuration of kind analog with DRC, LVS, extraction and one row on the block alone.
`make layout` builds the views under `build/layout/` and `make pictures` renders the pictures below from them.

| Block | Area (signoff) | DRC and LVS | Row on the block alone | Figure |
|---|---|---|---|---|
| `mb_core` | 2179 um2 | no violation, 14 devices and 6 ports match | `core_current_untrimmed`, 5.5 to 18 uA | 7.15 to 13.93 uA |
| `mb_startup` | 660 um2 | no violation, 34 devices and 4 ports match | `startup_pullup_block`, at most 100 nA | 26.4 nA at ff_hot |
| `mb_mirror` | 12439 um2 | no violation, 47 devices and 12 ports match | `mirror_steer_match`, -0.1 to 0.1% | -0.002 to 0.004% |
| `mb_trim` | 13994 um2 | no violation, 35 devices and 23 ports match | `trim_major_step_sigma`, at most 0.5 LSB | 0.323 to 0.485 LSB, 30 samples |
| `mb_comparator` | 3774 um2 | no violation, 58 devices and 9 ports match | `comparator_offset_sigma`, at most 2 mV | 1.50 to 1.56 mV, 30 samples |

The core's NMOS 1:4 pair is drawn D BB AA BB D with dummies, where the unit device shares its drain strip with a
dummy finger whose gate, source and drain are all on `na`, so every island of the pair has the same two-finger
shape. Its PMOS mirror and cascodes D AA BB BB AA D, and
its res_high_po (1.41 um, 26.7 um long) has a dummy strip on each side. The mirror's matched array holds the PMOS
diode, the calibrated output copy and the nine high-range groups, 88 fingers of W 10, L 6.66, in eleven rows of
ten with a dummy at each row end. Each device is made of two-finger units that pair up point-symmetrically about
the array centre, so the diode, the copy and every group have their centroid there, and the diode and copy fill
the block around the centre, as the table at the top of `layout/mb_mirror.tcl` shows (the script stops if a
device is off centre). The cascodes, the source switches, the join switch and the bias branches sit in two rows
below the array, off its gate lines. The NMOS input side is three islands of four fingers (D BB D, D A C D,
D BB D), so the diode (A) and its cascode (C) see the same neighbours as the four mirror units (B). Every group
has its own tap ring. The mirror fault (`tests/faults/mirror_contact_missing.patch`, the
via that joins the output cascode to the `iout` strap left out) fails LVS of `signoff/mb_mirror.toml`.

The trim array is 32 slices of eight units (pfet_01v8, W 20, L 10) in four rows of eight under four `vbp` gate
plates, with the rows mirrored in pairs about shared `vdd` source strips. Bits 7 to 4 take 16, 8, 4 and 2 slices
placed point-symmetric about the array centre, and bit 3 and the centre slice sit beside the centre. Every row
ends in a 2 um dummy slice, and a dummy row runs above and below the array. The centre slice is split by 16
cascodes (W 1, L 4) under one `vcp` plate into half units for bits 0 to 2, the half-unit cell and a dump, so
the half unit is exactly half a unit. The bit cascodes and the steering switches are grouped by bit at the right,
off the gate plates, and the code lines enter from the right edge. Every slice has one geometry because the kit's
pfet_01v8 carries 3.9 times the current per um in a 1 um strip that it does in a wide one (design note "Trim
slices of eight units at the unit's length"), and 32 slices rather than 255 unit strips keep the whole-circuit
runs within CI's budget (design note "Trim array drawn within the CPU budget").

The start-up's 31 stack segments run as a serpentine of rows under one poly plate in an n-well ring, with the
7 by 7 um kick capacitor on metal3 and metal4 over the top of the stack and the discharge and injector beside it.

The comparator's input pair is two rows, D A B B A D over D B A A B D, in its own n-well on `cs` with the
cascodes above it. The load resistors are ten 50 um strips below it, D M P P M M P P M D. Each side column holds
a follower in its own well, the accumulation capacitor of that preamp output and the follower source, mirrored
about the latch's axis, with the integration MIM capacitors over the followers. The latch, its reset devices and
the set-reset latch form the top band, mirrored about the axis, and the clock comes down the axis on metal3 from
the top edge, two tracks from either latch output, while `inp` and `inn` enter at the bottom edge beside grounded
metal3 tracks. Two nfets of 95 um2 beside the follower wells hold `cs` (design note "Comparator kick on the drawn
block").

| mb_core | mb_startup | mb_mirror | mb_comparator |
|---|---|---|---|
| ![mb_core](doc/layout/mb_core.png) | ![mb_startup](doc/layout/mb_startup.png) | ![mb_mirror](doc/layout/mb_mirror.png) | ![mb_comparator](doc/layout/mb_comparator.png) |

![mb_trim](doc/layout/mb_trim.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `clk` | input | 1 MHz from the bench |
| `wake` | input | Rises once VDD has crossed 1.62 V. Low holds the SAR in reset with code 0. |
| `range` | input | Output range, sampled when the search loads code 128 after `wake` rises: low for 10 uA, high for 100 uA at `iout`. A change during the search or while `done` is high takes effect at the next wake. |
| `vref` | input | 0.6 V from the bench |
| `rsense` | output | The output copy's current while `done` is low (during the search), into a 60 kOhm resistor to `vss`. At most 3 pF of pad, lead and resistor outside the chip. Nothing once `done` is high. |
| `iout` | output | 10 uA (100 uA with `range` high) sourced into a load near 0.6 V once `done` is high. Nothing before. |
| `done` | output | Search finished, code held |
| `code0` to `code7` | output | Trim code. 0 or 255 with `done` high means that the trim reached the end of its range. |

## Running

The project needs the `signoff` command, which is the project's sign-off. Only a last line of `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list. It also needs ngspice 45 with
d_cosim, Verilator, Icarus Verilog 13, Magic, Yosys with its slang front end, OpenROAD and the OpenROAD flow
scripts (`FLOW_HOME`, by default `/opt/orfs/flow`), the SKY130 kit under `PDK_ROOT`, Python 3 and pytest, and
KLayout's Python module (`$PYTHON_EXE`) for the layout pictures. The datasheet plots need matplotlib in
`$PYTHON_EXE`, which this machine's `$PYTHON_EXE` lacks: for the plots of this tree it was installed from PyPI into
a separate folder with `pip install --target` and put on `PYTHONPATH` for `make datasheet`. CI does not make the
plots.

| Command | What it does |
|---|---|
| `make` | Builds the co-simulation library of mb_sar and the views of the drawn blocks under `build/` |
| `make wake` | The whole circuit waking at tt on the 20 ns ramp, printing its figures (`iout_ua`, `t_ready_us`, `idd_ua`, the code reached, the output 0.5 us after `done` over its final value and the core start time) |
| `make test` | The tests of the project's own measures and records |
| `make mismatch` | 100 mismatch samples of `wake_fast` at each corner, recorded in `doc/mismatch.md`, and 30 of `wake_fast_lna`, the 100 uA range, recorded in `doc/mismatch_lna.md` (390 whole-circuit runs, about an hour on 8 cores shared with a CI run) |
| `make crossings` | Each block's shortest bench at the crossings of the specification's ranges, recorded in `doc/crossings.md` |
| `make pictures` | The pictures of the drawn blocks in `doc/layout/` |
| `make model-records` | The model fitted at the three corners and over temperature, its clock range and the trim transfer over the 256 codes, recorded in `doc/model-records.md` (about 2 minutes on 8 cores) |
| `make datasheet` | The datasheet's curve runs and plots in `doc/plots/` (drift and ripple included), and its characteristics table from the last signoff run (after `make model-records` and `signoff run signoff/maiden_bias.toml`, about 5 minutes on 8 cores) |

The trim array's gate load and the model fit can also be run by hand, for example
`signoff sim signoff/maiden_bias.toml model_startup --corner tt`. The logic's checks run alone as
`bash model/sar_bench.sh`, `bash rtl/tb/sar_reset.sh` and `bash flow/sar_flow.sh` (the flow's work folders go
to `build/flow/`).

`.ci/run` builds everything from source, runs `make test`, then `signoff run` on every configuration in
`signoff/`, prints `signoff/pending` and fails unless each run ends `SIGNOFF PASS` or `SIGNOFF OPEN`.

## Calibration

When the synchronised wake rises, mb_sar loads code 128, enables the comparator and holds the code for a settle
wait of five cycles, so the core (live 3.4 to 3.8 us after the crossing), the mirror chain and the comparator's
tail node have settled when the first decision comes, 7.5 us or more after the crossing. Each later trial gets two
clock cycles, except the last, because the sense node (60 kOhm and up to 3.3 pF) needs about 1 us to settle to a
quarter step. The comparator decides on the falling edge and the SAR applies the decision on the next rising edge.
A decision of "too high" clears the trial bit, so the search finds the largest code whose current does not exceed
the target, and the half-unit cell switched in by `done` rounds the held output to the nearest step. The search
is done 19 cycles after the synchronised wake, 22 us after the crossing at the latest clock phase, so a clock
period 10% long still ends it within 24.2 us.

During the search the output copy's current goes to `rsense` and `iout` carries nothing. When `done` rises, the
gates of the copy's two cascodes swap between the cascode bias and vdd, so the same copy that the comparator
judged now drives `iout`, together with the half unit. The output is within 2% of its final value 0.30 to 0.31 us
after `done` in the signoff run (`t_ready_us` less `t_done_us` of `wake_fast`). A receiver that needs its bias
during the search must take it from elsewhere.

### High range

The SAR samples `range` when it loads code 128 and holds it in `range_q` until wake falls. With `range_q` high,
`lna_join` joins the gate node `plna` of the nine groups to the copy's gate `pgate` from the load through the bit-7
decision, so their 40 pF settles with the core. It then opens, and the groups stay parked at their code-128
current through the trials of bits 6 to 0, while `pgate` keeps its own fast time constant for the search. The
groups' current flows to vss through a twin cascode until `done`. At `done`, `lna_on` switches their drain from the
twin to the output cascode and `lna_join` closes again, so the output starts from the copy plus the parked groups
and settles to ten times the copy. With `range_q` low, `plna` is pulled to vdd and the twin takes the groups'
leakage, so `iout` carries the copy alone.

| Register of mb_sar | High while |
|---|---|
| `range_q` | `range` was high at the load of code 128, until wake falls |
| `lna_join` | `range_q` and (the settle wait through the bit-7 decision, or `done`) |
| `lna_on` | `range_q` and `done` |

## Files

| Path | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit a block, and the top level (`maiden_bias_analog` with every analog block, `maiden_bias` with the trim search as well) |
| `layout/` | One Magic script a drawn block (mb_core, mb_startup, mb_mirror, mb_trim, mb_comparator) |
| `rtl/` | `mb_sar` and its co-simulation top `mb_sar_cosim` (one input and one output vector for d_cosim), and its reset test in `rtl/tb/` |
| `model/` | The real-number model, its fit from block runs (`fit.py`, with the block decks in `model/decks/`), the `model_startup` command, the logic bench, the trim transfer bench and the model records |
| `flow/` | The stock OpenROAD flow of mb_sar with its constraints, and the derated slack at one corner |
| `benches/` | ngspice decks of the signoff benches, the bench parts they share, and the configuration of the crossings |
| `tools/figures.py` | Figures of the benches, from the waveforms that their decks write |
| `tools/records.py` | The generator of `doc/mismatch.md` and `doc/crossings.md` |
| `tools/render_layout.py` | The layout pictures, from the built GDS |
| `tools/datasheet_plots.py`, `tools/datasheet_table.py` | The datasheet's plots, and the generator of its characteristics table |
| `tests/` | Tests of the measures, planted faults (`tests/faults`) and test inputs (`tests/cases`) |
| `signoff/` | Sign-off configurations (`maiden_bias` and one for each drawn block), the locked limits and the pending list |
| `doc/` | The datasheet and its plots, the design review table, design notes, the mismatch, crossings and model records, and the layout pictures |
