# Comparator offset against its row on a new draw

**Seen.** With the trim array and the core redrawn, the devices of the whole netlist come in another order, so
every sample draws its mismatch anew. The same 30 seeds then gave a comparator offset sigma of 1.89, 2.16 and
2.11 mV at tt, ss_cold and ff_hot against the row's 2 mV (`signoff run signoff/maiden_bias.toml`, 2026-12-25),
where the signoff run before had given 1.42, 1.58 and 1.75 mV. A record of 100 samples of the comparator as it
then stood gave 1.70, 1.90 and 2.01 mV (`signoff sim signoff/maiden_bias.toml comparator_offset --corner
tt,ss_cold,ff_hot --samples 100`), so the row had been met on a lucky draw, and the tight mismatch band at
ff_hot (9.80 to 10.16 uA on the same run) missed with it.

**Cause.** Each group's share was found by killing the mismatch of every other device of the comparator (their
`mult` raised a millionfold, which scales only the mismatch) over the same 30 samples at ff_hot, in a scratch
copy: the preamp pair and its cascodes gave 1.13 mV, the followers and their sources 1.06 mV, the StrongARM
1.34 mV, and everything else, resistors and bench included, 0.29 mV. The followers and the latch sit behind a
preamp gain of only 4.1 at ff_hot, so their small devices (follower sources of 7.2 um2, latch inputs of 8 um2,
cross-coupled pairs of 1 um2) count for as much as the 105 um2 input pair.

**Attempts.** Each ran the 30 samples of `comparator_offset` at the corners named, in a scratch copy.

| Change | Offset sigma (mV) | Other effect |
|---|---|---|
| Follower sources 14.4/2 and followers 80/2, followers' mismatch alone | 0.71 at ff_hot, from 1.06 | |
| Cross-coupled pairs 4/1, latch mismatch alone | 1.14 at ff_hot, from 1.34 | |
| The same with latch inputs 4/1 in four fingers, latch mismatch alone | 0.96 at ff_hot | |
| Followers and cross-coupled pairs, whole comparator | 1.86 at ss_cold, 1.84 at ff_hot | decision 45.6 ns at ss_cold, kick 0.17 mV at ff_hot |
| Followers, cross-coupled pairs and latch inputs, whole comparator (kept) | 1.69 at ss_cold, 1.77 at ff_hot | decision 30.2 ns at ss_cold, kick 0.32 mV at ff_hot, preamp gain 4.08 at ff_hot |

**Fix.** The last line is the comparator now. The follower sources run at about 0.7 uA instead of 1 uA (supply
during the search 5.13 uA at tt, from 5.69), and the larger cross-coupled pairs and inputs decide faster at
ss_cold. The input pair is left at 105 um2 a side, because doubling it lowered the preamp gain (design note
"Tight mismatch band at ff_hot").
