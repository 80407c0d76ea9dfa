# Zero-current state of the mirror cascode bias

**Seen.** A supply ramp of mb_mirror with itrim arriving left both copies at 3 nA at tt and ss_cold.

**Cause.** The NMOS cascode bias was fed only from a PMOS on the diode gate. With the PMOS diode gate at vdd the
NMOS cascode is off, nothing flows into the PMOS diode, and nothing feeds the bias.

**Fix.** A two-device stack of 0.42/20 pfets on the PMOS cascode bias adds 0.16 uA into the NMOS cascode bias, which
the pbias branch carries as soon as itrim flows. The block now starts whether itrim arrives before or after vdd.

**Steered mirror.** The NMOS diode now has a cascode of its own on nbias, so with nbias at vss nothing can flow
into the diode either, and itrim rises until the pbias sink pulls pbias down and the same stack feeds nbias. With
itrim arriving 5 us after vdd, the drawn block reached 9.76, 9.67 and 9.84 uA at rsense at tt, ss_cold and
ff_hot and carried the same to iout after done (a scratch deck of mb_mirror alone through `signoff sim` on the
extracted block, 2026-12-25).
