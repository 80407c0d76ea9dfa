# Comparator kick not measured at one crossing

**Seen.** In `make crossings` with the drawn comparator, `comparator_kick` printed 0 mV at ff, 85 C with high R
and C, where the schematic comparator had read 0.275 mV.

**Cause.** The kick measure judges only decisions whose input moved by less than 50 uV in the 300 ns before the
latch clock fell, so that a step still settling is not taken for a kick. At that crossing the kick of the reset
edge, about 0.3 mV at `inp` when the clock rises, has decayed only to about 0.1 mV by then, so no decision
qualified, and the measure returned its starting value of 0 as if it had measured it.

**Fix.** The measure now fails when no decision qualifies, with a test that drifts the input before every
decision. The crossing record lists that run as failed. The kick at that crossing stays unmeasured, and no row
judges the kick of the reset edge. At the three signoff corners every decision after the first qualified.
