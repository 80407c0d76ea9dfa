# Comparator offset from the StrongARM latch

**Seen.** The first mismatch run of `wake_fast` (ten samples at each corner) put 6 of 30 samples outside
9.6 to 10.4 uA, from 8.96 to 10.61 uA. The sense-to-output copy ratio was within 1% in every sample, so the
error sat in the sense voltage itself, up to 58 mV (nine steps) away from vref. `comparator_offset` (a 1 mV a
cycle ramp against vref) gave an input offset sigma of 14.6 mV over six samples at tt.

**Cause.** The latch was drawn near minimum size (inputs 3/0.5, cross-coupled nfets 0.5/0.15), so its offset
was tens of millivolts, and a preamp gain of about 5 divides that by too little. The preamp alone, measured at
equal inputs, was under 1 mV at the input.

**Fix.** The latch inputs are lvt 4/1 in two fingers, the cross-coupled pairs 2/0.5, and the preamp output
capacitors 7/7 (about 400 fF). Inputs of 8/1 gave the same offset but a 2.5 mV kick at ff_hot. With the chosen
sizes the offset sigma is 4.6 mV over six samples at tt, the kick is at most 0.44 mV, and all 30 mismatch samples
of `wake_fast` lie between 9.67 and 10.17 uA (`signoff sim signoff/maiden_bias.toml wake_fast`). Variants that
enlarged only the cross-coupled pfets, the buffers or the preamp cascodes did not move the offset, so part of
the remaining 4 mV is still unexplained and the offset is recorded, not designed to the 1.6 mV of the plan. The rest was later traced to the latch input common mode (design note "Latch common mode and
integration").
