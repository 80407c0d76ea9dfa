* mb_mirror: output mirror, one copy steered to rsense during the search and to iout after it, and nine more
* groups of that copy's fingers that join it at iout in the high range
.subckt mb_mirror vdd vss itrim done doneb rsense iout lna_range lna_join lna_joinb lna_on lna_onb

* NMOS input mirror, gain 4
* lvt and W/L 2 keep itrim near 0.5 V for the trim array, and the small gate keeps itrim fast at 0.6 uA.
* The diode has a cascode of its own on nbias, so its drain sits where the cascode holds fold. Without it the
* two drains part by 0.1 to 0.2 V as itrim moves, and the transfer bent by 1.5% at codes 64 and 255.
xndiode ndiode_drain itrim vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndiodecas itrim nbias ndiode_drain vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a quarter of xncas, same density
xnmirror1 fold itrim vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 1 of 4
xnmirror2 fold itrim vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 2 of 4
xnmirror3 fold itrim vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 3 of 4
xnmirror4 fold itrim vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 4 of 4
xncas pgate nbias fold vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ W/L 8 at 10 uA, L 2 for enough gain to pin fold against vdd

* PMOS diode
* Eight fingers of the copy's own 10/6.66, so the transfer stays a plain ratio over the trim range. The copy's
* drain sits 0.15 to 0.3 V below the diode's and moves with pbias, which L 6.66 keeps under 0.5% of transfer
* bend at codes 64 and 255. 10 uA keeps pgate's time constant near 60 ns.
xpdiode1 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=6.66 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
xpdiode2 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=6.66 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
xpdiode3 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=6.66 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
xpdiode4 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=6.66 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2

* output copy
* Eight fingers of 10/6.66, 533 um2 for matching against the diode and W/L 12 (Vov 0.2 V at tt)
xout1 out_drain pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=6.66 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
xout2 out_drain pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=6.66 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
xout3 out_drain pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=6.66 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
xout4 out_drain pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=6.66 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2

* steering cascodes
* The copy's drain feeds both. The one whose gate sits at pbias carries the whole current, and the other,
* with its gate at vdd, is off, so no switch sits in series with either output.
xsensecas rsense sense_gate out_drain vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=2 mult=2 $ copy W/L, short L for a light pbias load
xoutcas iout out_gate out_drain vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=2 mult=2 $ same as the sense cascode

* cascode gate steering
* Transmission gates pass pbias, which sits near mid-supply where a lone PMOS pass device barely conducts at
* ss_cold. L 0.5 keeps their leakage off pbias at ff_hot. The pull-ups hold the idle gate at vdd.
xsense_pass_n sense_gate doneb pbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on while done is low
xsense_pass_p sense_gate done pbias vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on while done is low
xsense_off sense_gate doneb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sense cascode off once done
xout_pass_n out_gate done pbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on once done
xout_pass_p out_gate doneb pbias vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on once done
xout_off out_gate done vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output cascode off during the search

* PMOS cascode bias
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak diode, Vsg one cascode Vsg plus about 0.45 V
xpbiassink pbias itrim vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA at 2.5 uA in, long L against vdd

* NMOS cascode bias
xnbiassource nbias pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.4 uA, 1/30 of a copy
* With pgate at vdd the cascode stays off and nothing feeds nbias, a stable zero-current state.
* We add 0.16 uA from the pbias branch to remove it, through a stack so its line sensitivity stays small.
xkick1 kick pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkick2 nbias pbias kick vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak diode, holds fold near 0.35 V

* High range: nine groups of the output copy
* Each group is its own instance with the copy's eight fingers, so each takes its own mismatch draw. The
* calibrated copy above sits at their centroid in the layout, because a gradient multiplies its offset by nine.
xlna1 lna_drain plna vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=6.66 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8
xlna2 lna_drain plna vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=6.66 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8
xlna3 lna_drain plna vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=6.66 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8
xlna4 lna_drain plna vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=6.66 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8
xlna5 lna_drain plna vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=6.66 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8
xlna6 lna_drain plna vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=6.66 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8
xlna7 lna_drain plna vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=6.66 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8
xlna8 lna_drain plna vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=6.66 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8
xlna9 lna_drain plna vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=6.66 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8

* High-range cascodes
* Nine times the output cascode at nine times its current, so lna_drain sits where out_drain does. Both gates
* stay on pbias_lna, and two source switches steer the groups' current: to vss through the twin until lna_on,
* and to iout after it. Swapped this way, the twin's channel charge leaves the bias node as the output cascode's
* arrives. A gate swapped from vdd onto the bias instead brings 4.5 pC, which lifted pbias from 0.56 to 1.7 V
* at done and cut every copy off for about 0.5 us. The twin also takes the groups' off-state leakage in the low
* range, which would otherwise reach iout.
xlnacas iout pbias_lna lna_out vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=18 mult=18 $ to iout once lna_on
xlnatwin vss pbias_lna lna_twin vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=18 mult=18 $ to vss while lna_on is low

* High-range cascode bias
* A copy of the pbias branch. On pbias itself the two 3.6 pF gates slowed the sense cascode's bias after each
* trim step, and the 64-step trial residual rose from 0.145 to 0.226 step at tt.
xpbias_lna pbias_lna pbias_lna vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xpbias
xpbiassink_lna pbias_lna itrim vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpbiassink, 0.5 uA

* Join switch
* The groups' 40 pF is parked on pgate during the settle wait and joined again at done. Its on-resistance
* times 46 pF must stay under 100 ns at ss_cold, where the nfet carries it (0.6 mS at W 20, L 0.5; L 0.15 gives
* half that). The pfet carries it at a high supply, where the nfet's source sits 1.3 V above its body. In the
* low range the pfet holds vdd off pgate with its gate at vdd, and at L 0.35 it leaked 2 uA into pgate at
* ff_hot, so it is long. Four fingers of 5 each.
xjoin_n plna lna_join pgate vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
xjoin_p plna lna_joinb pgate vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
xlna_off plna lna_range vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ groups off in the low range

* Source switches
* Under the cascodes, so their drop of a few tens of mV at 90 uA comes off the groups' headroom alone. Off,
* each has its gate at vdd and its source below it.
xlna_on lna_out lna_onb lna_drain vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4 $ on once lna_on
xlna_park lna_twin lna_on lna_drain vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4 $ on while lna_on is low

.ends
