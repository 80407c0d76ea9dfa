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
