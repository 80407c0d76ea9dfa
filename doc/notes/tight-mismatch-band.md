# Tight mismatch band at ff_hot

**Seen.** The project's row `iout_mismatch_3sigma_tight` asks that the trimmed output's mean plus and minus three
sigma stays within 9.85 to 10.15 uA at every corner over 30 samples. With the output copy itself calibrated, tt
and ss_cold hold it (9.893 to 10.101 and 9.859 to 10.144 uA on the schematic), but ff_hot gives 9.847 to
10.155 uA, a sigma of 0.051 uA (`signoff sim signoff/maiden_bias.toml wake_fast --corner tt,ss_cold,ff_hot
--samples 30 --schematic`, 2026-12-25).

**Cause.** At ff_hot the core is strongest, so the search ends near code 95 and one step is 1.05% of the output.
Rounding to the nearest step alone leaves a sigma of 0.30%, and over these 30 samples the quantisation of each
sample's own step gives 0.034 uA. The comparator's offset (1.75 mV sigma at ff_hot, 0.29% of 0.6 V) flips a
decision by one step in 11 of the 30 samples. Together they leave only about 0.2% for every other term, against
the 1.5% that the row allows at three sigma.

**Attempts.** Each ran the same 30 fixed-seed samples of `wake_fast` at ff_hot on the schematic, in a scratch copy
of the project.

| Change | Band at ff_hot (uA) | Sigma (uA) | Other effect |
|---|---|---|---|
| Steered output, the design as built | 9.847 to 10.155 | 0.051 | |
| Preamp input pair doubled to 210 um2 a side | 9.826 to 10.197 | 0.062 | preamp gain 4.09 to 3.48, 64-step residual 0.195 to 0.225 step |
| Bit 0 given a two-cycle trial like bits 6 to 1 | 9.827 to 10.182 | 0.059 | ready 1 us later (28.5 us) |

Neither change was kept. In both, about a third of the samples moved by one step either way, which shows that at
ff_hot the band is set by which side of a step each sample lands on, not by a term that a small change removes.

**Status.** The signoff run, with the drawn mirror extracted, draws its mismatch over a netlist whose devices come
in another order, and there the same 30 seeds give a band of 9.876 to 10.129 uA at ff_hot (sigma 0.042 uA), so
the row is met there by 0.026 and 0.021 uA. The schematic figures above show how little margin that is: another
draw of the same circuit misses. A real cure is a finer step at the strong corner (a ninth bit, or a smaller unit
with a wider array, which costs range at ss_cold), or a comparator whose offset is cancelled by the search (for
example by swapping its inputs between two decisions). Neither was tried.

**With the trim array drawn.** The drawn array gives each slice its own mismatch draw and, at ff_hot, about 6%
more current at code 128 than the unit sources did, so the search ends near code 90 and a step is 1.11% of the
output. The third attempt shrank the comparator's offset instead (design note "Comparator offset against its row
on a new draw"): 1.77 mV sigma at ff_hot over the signoff run's 30 samples, from 2.11 mV on the same seeds. The
band at ff_hot over those 30 samples is still 9.821 to 10.156 uA (sigma 0.056 uA, `signoff run
signoff/maiden_bias.toml`, 2026-12-25), and over 100 samples a corner 9.844 to 10.161 uA (sigma 0.053 uA, `make
mismatch`, recorded in `doc/mismatch.md`), while tt and ss_cold hold it with 0.034 uA sigma.

| Attempt | Band at ff_hot (uA) | Sigma (uA) |
|---|---|---|
| Preamp input pair doubled (schematic, 30 samples) | 9.826 to 10.197 | 0.062 |
| Bit 0 given a two-cycle trial (schematic, 30 samples) | 9.827 to 10.182 | 0.059 |
| Comparator offset from 2.0 to 1.7 mV sigma, with the drawn array (signoff run, 30 samples) | 9.821 to 10.156 | 0.056 |
| The same, `make mismatch` (100 samples) | 9.844 to 10.161 | 0.053 |

At ff_hot the three terms are now about equal: rounding to the nearest step (0.32% sigma, 0.032 uA), the
comparator's offset (0.30%, 0.030 uA) and what is left of the trim's own differential error at the codes that the
search passes through (about 0.030 uA, the remainder of the 100-sample sigma). Their root sum, three times over,
is about 1.6% against the row's 1.5%. No one of them can be removed by a small change, so the row stays in
`signoff/pending` with this record. A ninth trim bit would halve the first term, and swapping the comparator's
inputs between two decisions would cancel the second.

**Status with the comparator drawn.** The drawn comparator (offset sigma 1.52 to 1.58 mV over the same 30 seeds in
`signoff/maiden_bias.toml`, against 1.59 to 1.77 mV on the schematic) and the new netlist give a new draw. Over the 30
samples of the signoff run the band at ff_hot is 9.884 to 10.113 uA, and over the 100 samples of `make mismatch`
9.868 to 10.122 uA, so the row is met on both and was taken off the pending list. The margin at ff_hot is 0.018 uA
on the 100-sample record, and the cure named above (a finer step at the strong corner) was not tried.


**Status with the 100 uA range.** The mirror's nine groups, their switches and the redrawn array give a new draw
again. Over the 30 samples of the signoff run the band at ff_hot is 9.817 to 10.170 uA (sigma 0.059 uA), and over
100 samples at ff_hot 9.838 to 10.149 uA (mean 9.993, sigma 0.052 uA, `signoff sim signoff/maiden_bias.toml
wake_fast --corner ff_hot --samples 100 -j 7`), so the row is missed and is back on `signoff/pending`. At tt and
ss_cold the 30-sample sigma is 0.038 and 0.030 uA, and the row holds there.

The new parts were checked for a share of it. On the schematic mirror the same 30 seeds at ff_hot give a sigma of
0.0440 uA with the high-range devices' mismatch in, and 0.0441 uA with it removed (their `mult` set to 1e6 in a
scratch copy), with the same codes, so the groups, the twin, the switches and their bias add nothing that the
samples can see. The gear integration of the wake benches was checked on the five lowest of the 100 samples:
their trapezoidal reruns give the same codes and currents to six digits. The sigma of 0.052 uA is the one that
the 100 samples gave with the drawn array before the comparator was drawn (0.053 uA), and the 0.042 uA of the last
record was the favourable draw. The three terms named above still set the band, and the two cures named there
(a finer step at the strong corner and a comparator whose offset the search cancels) were not tried.
