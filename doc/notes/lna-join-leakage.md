# Join switch leaking into pgate in the low range

**Seen.** With the join switch as a pair of W 20 (four fingers of 5) at the shortest lengths (nfet_01v8_lvt
L 0.15, pfet_01v8_lvt L 0.35), `mirror_steer` at ff_hot read 8.68 uA at `rsense` against 9.84 uA on the ratio
bench, where the join is closed, for the same 2.5 uA into `itrim` (schematic, `signoff sim` on a scratch
configuration of `mb_mirror`).

**Cause.** In the low range `plna` is pulled to vdd and the pfet's gate sits at vdd, so it conducts its
subthreshold current from vdd into `pgate` with 0.75 V across it. A DC deck of the switch alone
(`pgate` at vdd - 0.75 V) gave 1.95 uA at ff_hot for L 0.35, 22 nA for L 1 and 8 nA for L 2. That current
takes the diode's place, so every copy carried 11% less at ff_hot, an error the search would trim out at the
wake but which follows temperature after it. The nfet has its source at `pgate` and its gate at 0 V there, and
leaks 8 pA.

**Fix.** The pfet is L 2 and the nfet L 0.5. The same deck at ss_cold, where the nfet carries the join, gave
0.59 mS for the nfet at L 0.5 against 0.29 mS at L 0.15 (the short lvt device has the higher threshold there),
so the pair stays under 100 ns with the 46 pF of the joined node. With the new pair `mirror_steer` reads 9.831 uA
at `rsense` at ff_hot against 9.839 uA on the ratio bench.
