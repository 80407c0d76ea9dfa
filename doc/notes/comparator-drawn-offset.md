# Comparator offset on the drawn block at ff_hot

**Seen.** The first drawn comparator, extracted, gave an offset sigma of 1.43, 1.47 and 2.81 mV at tt, ss_cold
and ff_hot over the 30 samples of `comparator_offset_sigma` (at most 2 mV), against 1.72 mV on the schematic at
ff_hot over the same seeds. Five of the 30 ff_hot samples lay beyond 4.5 mV. Before that, a first track order
had given a systematic offset of +2.41 mV at ff_hot without mismatch, because the clock ran beside `oa` and not
`ob`. Moving the clock onto the axis brought that to -0.72 mV and left the spread as it was.

**Cause.** The preamp cascodes (lvt, W/L 0.5, gates on vss) held the pair's drains so high that at ff_hot the pair
kept only 75 to 90 mV of Vsd, in weak-inversion triode. There the pair's current depends on its drain, so a
cascode's threshold mismatch appears at the input. On the extracted netlist at ff_hot with all other mismatch
removed, 10 mV on one cascode gate moved the offset by 3.5 mV, against 0.25 mV at tt. With every device's
mismatch but the cascodes' kept, the -7.28 mV sample came to -2.78 mV. The schematic has the same weakness, and
its 30 samples happened to miss the tails.

**Fix.** The cascodes are W/L 1 (W 2, L 2). On the first drawn block's netlist with the cascodes resized, the pair
then keeps 0.18 to 0.33 V and the cascode 0.24 to 0.63 V over the three corners. W/L 2 (W 2, L 1) gave sigmas of 1.41, 1.47 and 1.45 mV on the
first drawn block's netlist with the cascodes resized, but with the cascode at 0.15 V at ff_hot the kick at the
sense input rose to 1.41 mV (design note "Comparator kick on the drawn block").
