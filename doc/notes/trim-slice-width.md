# Trim slices of eight units at the unit's length

**Seen.** The first cut of the drawn array replaced every eight unit sources (W 1, L 16) with one slice of
W 8, L 16. On the schematic the output at code 128 fell from 9.91 to 2.69 uA at tt, 1.92 uA at ss_cold and
3.80 uA at ff_hot (`signoff sim signoff/maiden_bias.toml trim_transfer --corner tt,ss_cold,ff_hot`, done low),
so the search would have run off the top of its range at every corner.

**Cause.** The kit's pfet_01v8 carries much more current per um of W in a narrow device than in a wide one. On the
live core's `vbp` at L = 16, a 1 um strip carries 19.4 nA/um at tt, a 2 um strip 10.5, a 4 um strip 7.0, an
8 um slice 5.35 and a 16 um slice 5.04 nA/um (`trim_slice_width`, run by hand at tt; the ratio of the 1 um strip
to the 16 um slice is 3.86 at tt, 3.97 at ss_cold and 3.74 at ff_hot). The old unit was mostly edge current, and
an eight-unit slice at the same length has only two edges.

**Fix.** The slice is W 20, L 10. W/L = 2 gives 159 nA a slice at tt, eight old units within 2.5%, and the output
at code 128 is 10.00 uA at tt, 7.07 at ss_cold and 14.23 uA at ff_hot on the schematic (9.91, about 7.3 and about
13.4 before). Its 200 um2 of gate, 25 um2 a unit against the old 16, was chosen for the mismatch of the major
step, below. Every slice of the array has this one geometry, so the narrow-width law sets the core-to-trim
ratio but not the ratio between bits.

| Array, schematic, 30 samples | Major step sigma, tt / ss_cold / ff_hot (LSB) |
|---|---|
| 255 unit sources, W 1, L 16 (the array before) | 0.399 / 0.520 / 0.329 |
| 32 slices, W 16, L 8 (128 um2) | 0.367 / 0.469 / 0.312 |
| 32 slices, W 20, L 10 (200 um2), as built | 0.296 / 0.378 / 0.251 |

These come from `signoff sim signoff/mb_trim.toml trim_major_step --corner tt,ss_cold,ff_hot --schematic
--samples 30`, the first in a scratch copy of the project with the array before. The row
`trim_major_step_sigma` allows 0.5 LSB, which the array before would have missed at ss_cold on these seeds.

**Drift.** The wide slices carry less of their current at their edges, and the edge current of a 1 um strip has
a temperature law of its own. With the code held from 27 C, the output now rises by 0.31 to 0.33% a degree over
the corners, against 0.25 to 0.27% with the unit sources, so a calibration holds within 4% from about 15 to 39 C
instead of 11 to 42 C (`drift`, `make datasheet`). No row bounds the drift, because the search runs at every
wake. It is recorded in the datasheet.
