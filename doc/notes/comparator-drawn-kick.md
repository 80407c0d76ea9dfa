# Comparator kick on the drawn block

**Seen.** With the cascodes at W/L 1, `comparator_kick` read 0.975 mV at ff_hot on the extracted comparator
against 0.34 mV on its schematic (at most 0.5 mV). The kick is the same for decisions of either sign and peaks
about 8 ns after the latch clock falls, so it is a common-mode kick of the latch on the preamp.

**Cause.** The latch lifts `pam` and `pap` together at each decision. Through the cascodes and the pair's drain
junctions the kick reaches `cs`, and through the pair's gates the sense input. The sense input sees 60 kOhm and
3 pF, while vref sees 50 Ohm, so a common-mode kick stays on the sense input alone. On the extracted netlist at
ff_hot, removing the pair's four end dummies (whose shared drain diffusion puts about 22 um2 of junction on `dm`
and `dp`) gave 0.67 mV, removing every wiring capacitor gave 0.88 mV, and removing both gave 0.37 mV. Doubling the
preamp output capacitors gave 0.61 mV, and widening the cascodes made it worse (1.19 mV at W/L 2).

**Fix.** Two nfets of W 19, L 5 (about 3.2 pF of gate in all) from `cs` to vss hold the tail node still. They sit
in the free substrate beside the follower wells, mirrored about the axis, with `cs` brought to them on metal4.
The extracted kick is then 0.10, 0.02 and 0.44 mV at tt, ss_cold and ff_hot.

**Also seen.** The capacitors slow the tail node's charge after `en` rises: at ss_cold `cs` starts from 0.27 V and
reaches its 1.25 V about 1.8 us later. The kick and decision benches had clocked the latch 0.6 us after `en`, and
there a decision came out wrong. The search uses no decision before the end of its settle wait, 5.5 cycles after
`cmp_en` rises, so the benches now clock the latch from 4 us after `en`. With `WAIT_CYCLES` at 5 the first decision
that counts comes 5.5 us after `cmp_en`. A wait below 2 cycles would judge a comparator that has not settled at
ss_cold (no run was made at such a wait).
