* mb_mirror: sense and output mirror
.subckt mb_mirror vdd vss itrim rsense iout

* NMOS input mirror, gain 4
* lvt and W/L 2 keep itrim near 0.5 V for the trim array, and the small gate keeps itrim fast at 0.6 uA
xndiode itrim itrim vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnmirror1 fold itrim vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 1 of 4
xnmirror2 fold itrim vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 2 of 4
xnmirror3 fold itrim vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 3 of 4
xnmirror4 fold itrim vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit 4 of 4
xncas pgate nbias fold vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ W/L 8 at 10 uA, L 2 for enough gain to pin fold against vdd

* PMOS diode
* Four units of two fingers with the copies' W/L on one eighth of their gate area, so pgate carries
* little more than the copies. W is 2.1 rather than 2.5 because the short fingers conduct more per square.
xpdiode1 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.1 l=2 ad=0.609 as=0.609 pd=4.78 ps=4.78 m=2 mult=2
xpdiode2 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.1 l=2 ad=0.609 as=0.609 pd=4.78 ps=4.78 m=2 mult=2
xpdiode3 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.1 l=2 ad=0.609 as=0.609 pd=4.78 ps=4.78 m=2 mult=2
xpdiode4 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.1 l=2 ad=0.609 as=0.609 pd=4.78 ps=4.78 m=2 mult=2

* sense copy
* Eight fingers of 10/6.66 give 533 um2 for the copy ratio and W/L 12 (Vov 0.2 V at tt) for a fast pgate.
xsense1 sense_drain pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=6.66 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
xsense2 sense_drain pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=6.66 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
xsense3 sense_drain pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=6.66 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
xsense4 sense_drain pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=6.66 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
xsensecas rsense pbias sense_drain vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=2 mult=2 $ copy W/L, short L for a light pbias load

* output copy
xout1 out_drain pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=6.66 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2 $ same as the sense copy
xout2 out_drain pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=6.66 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
xout3 out_drain pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=6.66 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
xout4 out_drain pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=6.66 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
xoutcas iout pbias out_drain vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=2 mult=2 $ same as the sense cascode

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

.ends
