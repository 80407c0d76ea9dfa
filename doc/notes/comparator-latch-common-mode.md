# Latch common mode and integration

**Seen.** Over ten mismatch samples a corner, the trimmed current had a sigma of 1.1 to 1.6%, and the 3-sigma band
at ff_hot reached 9.49 to 10.46 uA. The bisection bench `comparator_offset` gave an input offset sigma of 5.8 mV
over ten samples at tt (`signoff sim signoff/maiden_bias.toml comparator_offset --corner tt --samples 10`).

**Cause.** Diagnostic decks (kept out of the project) split the offset. The preamp alone, from two operating
points, gave 1.0 mV at tt and ss_cold and 1.4 mV at ff_hot, with a gain of 4.8 to 5.3, 4.3 to 4.9 and 3.6 to
4.2. The latch alone, driven from ideal sources, gave 23.9 mV at a common mode of 0.3 V and 4.4 mV at 0.9 V
(tt, ten samples). The preamp outputs sit near 0.3 V, so the PMOS latch inputs ran with more than 1 V of
overdrive. At ff_hot the latch alone gave 32 mV even at 1.08 V, because at 1.98 V the cross-coupled pairs
regenerate before the input pair has integrated. With 50 fF on the integration nodes xa and xb that fell to
3.8 mV, and with 200 fF to 3.2 mV.

**Attempts.** Each is ten samples a corner of `comparator_offset`, sigma at tt, ss_cold and ff_hot.

| Change | tt | ss_cold | ff_hot |
|---|---|---|---|
| Current-limited latch tail (a pfet on vbp in series with the clocked tail, 18/1 or 36/1) | 12.2 mV | 17.6 mV | 13.6 mV |
| Lvt followers of W/L 1.25 (10/8) between preamp and latch, 200 fF on xa and xb | 1.58 mV | 39.6 mV | 1.70 mV |
| No followers, 200 fF on xa and xb, latch inputs 8/2, cross-coupled pfets 4/1 | 1.94 mV | 2.06 mV | 2.37 mV |
| Lvt followers of W/L 20 (40/2) in weak inversion, 100 fF on xa and xb | 1.57 mV | 1.71 mV | 1.71 mV |

The current-limited tail slowed the input phase less than the regeneration and was worse everywhere. The first
followers lifted the latch gates to 1.04 V at ss_cold, which leaves 0.58 V of Vsg against an lvt threshold of
0.68 V, so the latch hardly conducted and decided at random. Larger latch devices, larger preamp cascodes and
larger preamp output capacitors each moved the offset by less than 10% without followers.

**Fix.** The last row. The wide followers run in weak inversion, so they lift the latch gates to 0.74 V at tt,
0.87 V at ss_cold and 0.65 V at ff_hot (sample 1 of each), and 100 fF MIM capacitors on xa and xb make the input pair integrate
before the latch regenerates. The signoff bench with 30 samples gives 1.42 mV at tt, 1.56 mV at ss_cold and
1.73 mV at ff_hot (`signoff sim signoff/maiden_bias.toml comparator_offset --corner tt,ss_cold,ff_hot`), and the
kick at the sense node fell to at most 0.12 mV, because the followers also isolate the latch from the preamp.
The followers draw 1 uA each during the search only.
