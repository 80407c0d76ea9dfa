# Trim array drawn within the CPU budget

The drawn array puts every finger and every dummy into the netlist that the whole-circuit benches simulate, and
device evaluation sets the CPU time of those runs. CI runs about a hundred of them (30 mismatch samples of
`wake_fast` at each corner among them), so the array's device count is a budget of its own.

**Measured.** Each figure below is the CPU time of one ngspice thread running the tt deck of `wake_fast` that
`signoff sim` wrote, with `mb_trim` replaced by the netlist named, co-simulated logic included. The first four
ran side by side on 8 cores, the fifth beside a rerun of the first (17.6 s there).

| `mb_trim` netlist | Devices | CPU time (s) |
|---|---|---|
| The schematic before, one line a bit with `m` and `mult` | 37 | 15.6 |
| 255 unit sources (W 1, L 16), one cascode a bit, switches in 16 um fingers | 317 | 49.9 |
| The same with 160 dummy units | 477 | 70.9 |
| 255 unit sources, each with its own cascode | 553 | 115.1 |
| 32 slices (W 20, L 10) with 28 dummies, one cascode a bit, written out | 112 | 26.3 |

A run costs about 0.13 CPU-s more for every device added. Over the hundred or so whole-circuit runs of CI, unit
sources would have added about 60 CPU-minutes with one cascode a bit and about 175 with a cascode a unit,
against a budget of 200 for the whole of CI.

**Choice.** The array is 32 slices of eight units, every slice with the same geometry, and one cascode a bit
beside the switches, off the gate plates. The centre slice is split by 16 matched cascodes into half units for
bits 0 to 2, the half-unit cell and a dump. Drawn and extracted, `mb_trim` has 110 devices, 26 of them dummies
(design note "Trim slices of eight units at the unit's length" gives the slice size).

**Matching cost.** Against 255 unit sources, the slices cost three things.
- Gradients are averaged over 32 places instead of 255. Bits 7 to 4 are point-symmetric about the array centre.
  Bit 3 and the centre slice are single slices beside the centre, so a linear gradient moves each by half a
  slice pitch's worth of its own current.
- Bits 0 to 2 and the half unit take their ratio from the split cascodes (4 um2 each), about 0.06 LSB sigma at
  bit 0.
- The split cascodes run at half the current density of the bit cascodes, so the centre slice sits about
  0.1 V lower in Vsd at ss_cold than the others (1.33 against 1.43 V on its drain). The major step is then
  0.934 LSB at tt on the extracted array (`trim_major_step`), a systematic -0.07 LSB.

A cascode a bit instead of a unit costs nothing that the runs show: the cascode's own mismatch moves only the
slice's drain voltage, which an L = 10 source barely feels. The random part of the major step did not grow:
its sigma is 0.300, 0.382 and 0.254 LSB at tt, ss_cold and ff_hot over 100 samples of the extracted array
(`signoff sim signoff/mb_trim.toml trim_major_step --corner tt,ss_cold,ff_hot --samples 100`), against 0.5 LSB,
and the 255 unit sources before gave 0.399, 0.520 and 0.329 LSB over 30 samples of the schematic. The 30
samples of the signoff run give 0.370, 0.472 and 0.314 LSB on the same array, so CI's draw sits at the high end.
