# Bend of the trim transfer in the steered mirror

**Seen.** The first cut of the steered mirror gave the PMOS diode the copy's W and L (eight fingers of 10/6.66).
Held at 1.25, 2.5 and 5 uA into `itrim`, its copy gave 4.787, 9.738 and 19.76 uA at tt (an operating-point run
of `mb_mirror` alone, 2026-12-25). Codes 64 and 255 would therefore sit 1.7% low and 1.5% high against code/128
of code 128, beyond the 1% of `trim_transfer_linearity`. The loop gain was also 3.90, not 4.

**Cause.** The NMOS diode's drain is its own gate (0.50 to 0.59 V over that range), while the cascode holds the
four mirror units' drain `fold` at 0.28 to 0.49 V. The two drains part by 0.1 to 0.22 V, and by a different
amount at each current, and the lvt devices at L = 2 move by about 2% for that.

**Attempts.**

| Change | Codes 64 and 255 against code/128, tt | Note |
|---|---|---|
| Diode at the copy's W and L alone | -1.7%, +1.5% | first cut |
| PMOS diode under a cascode like the copy's | -1.4%, +1.3% | the cascode sat in triode (fold margin -250 mV at ff_hot), dropped |
| NMOS diode with its own cascode on `nbias` | -0.2%, +0.2% | kept |

**Fix.** The NMOS diode has a cascode of a quarter of `xncas`, gated by `nbias`, so its drain sits where `fold`
sits. The PMOS diode stays a plain diode. `trim_transfer` at tt, ss_cold and ff_hot then gave 0.23%, -0.48%
and 0.52% for the worse of the two codes on the schematic (`signoff sim signoff/maiden_bias.toml trim_transfer`),
and the gain is 3.99 at tt. At the top of the range at ff_hot the new cascode enters triode, which costs the
0.4% seen there. The fold margin row lists the devices whose saturation the output needs, and leaves that
cascode out.
