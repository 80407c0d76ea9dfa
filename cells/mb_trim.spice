* binary-weighted PMOS trim array
.subckt mb_trim vdd vss vbp vcp itrim code0 code1 code2 code3 code4 code5 code6 code7 codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 done doneb
* The array is 32 slices of eight units under the vbp plate. Bits 7 to 3 take 16, 8, 4, 2 and 1 slices, and the
* centre slice is split by 16 matched cascodes into half units for bits 2 to 0, the half-unit cell and a dump.
* Every slice has the same geometry, so the bits keep their ratio with no narrow-width error between them.
* Sizes:
* slice 20/10 is wide enough that its edges carry little of its current (a 1 um strip carries 3.9 times the
* current per um of a wide one at L = 16), 200 um2 gives 0.38 LSB sigma at the 127 to 128 step at ss_cold,
* and W/L = 2 sets I_core/64 at tt
* bit cascodes 1/4 a unit, at about half the current density of the core cascodes on the same vcp
* split cascodes 1/4 a half unit, 4 um2 each for about 8% current sigma in a half unit, 0.06 LSB at bit 0
* switches 1/1 a unit stay saturated near 1.1 V on the cascode drain at ss_cold, and every slice always
* conducts to itrim or vss

* slices
xs7 s7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=16 mult=16
xs6 s6 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=8 mult=8
xs5 s5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=4 mult=4
xs4 s4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2 mult=2
xs3 s3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsl sl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ centre slice, split below

* bit cascodes
xc7 c7 vcp s7 vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=4 mult=4
xc6 c6 vcp s6 vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=2 mult=2
xc5 c5 vcp s5 vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xc4 c4 vcp s4 vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xc3 c3 vcp s3 vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* split of the centre slice, in half units
xc2 c2 vcp sl vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xc1 c1 vcp sl vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xc0 c0 vcp sl vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xch ch vcp sl vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcd cd vcp sl vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steering switches
xon7 itrim codeb7 c7 vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=4 mult=4
xoff7 vss code7 c7 vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=4 mult=4
xon6 itrim codeb6 c6 vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=2 mult=2
xoff6 vss code6 c6 vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=2 mult=2
xon5 itrim codeb5 c5 vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xoff5 vss code5 c5 vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xon4 itrim codeb4 c4 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xoff4 vss code4 c4 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xon3 itrim codeb3 c3 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xoff3 vss code3 c3 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xon2 itrim codeb2 c2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoff2 vss code2 c2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xon1 itrim codeb1 c1 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff1 vss code1 c1 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon0 itrim codeb0 c0 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff0 vss code0 c0 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* half unit to itrim once done is high, and the dump, whose switch is held on so that its cascode drain sits
* where the others do
xonh itrim doneb ch vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoffh vss done ch vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdump vss vss cd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends mb_trim
