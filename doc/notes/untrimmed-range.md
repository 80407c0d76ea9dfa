# Untrimmed spread against the trim range at ss_cold

**Seen.** The stretch row `iout_untrimmed_range` asks that the output at code 128, before the search, keeps the
target at least 8 codes inside the trim range over the mismatch samples (mean plus and minus three sigma within
5.2 to 150 uA). At ss_cold the band reached down to 5.005 uA over 30 samples (`signoff sim
signoff/maiden_bias.toml untrimmed --corner tt,ss_cold,ff_hot`, 2026-12-25).

**Cause.** The core is at its lowest at ss_cold (7.15 uA, so 6.64 uA of output at code 128), and the beta
multiplier's mismatch moves it by about 8% sigma there. At 5.005 uA the search would need code 257, so the code
stops at 255 and the output ends near 9.95 uA.

**Effect and status.** The rows on the trimmed output judge that end. Over the 100 samples a corner of
`make mismatch` the codes ranged from 86 to 213, and the trimmed output held between 9.81 and 10.15 uA. The row is
a stretch row and gates nothing. A fix would move the typical code below 128 (a core about 15% stronger, which
changes the drawn core resistor) or add a ninth trim bit. Neither was tried in this session.

**Later.** The figures above were taken through the old mirror, whose transfer followed a power law of exponent
1.17, and the code 257 was worked out from code/128, a law that mirror did not follow. With the diode at the
copy's W and L the transfer is code/128 within 0.52% at every corner (`trim_transfer`), and the power law no longer
lowers the gain at the small trim currents of ss_cold. The signoff run of 2026-12-25 with the steered mirror drawn
gives an untrimmed output at code 128 of 7.31 uA mean and 0.376 uA sigma at ss_cold over 30 samples (band 6.19 to
8.44 uA), so the search would end at code 207 or lower, and the stretch row is met at every corner.
