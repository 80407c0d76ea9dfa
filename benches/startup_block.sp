Maiden-bias start-up alone, a dead core and then a live one
* The core is dead until 30 us, with vgn at vss and vbp held 0.7 V below vdd through 10 kOhm. Then 7 uA, the
* least core current over corners, flows into a copy of the core's 10/2 diode on vgn. The 30-segment stack takes
* about 100 us to settle at its live current, so the run goes on to 150 us.
vsup vdd 0 pwl(0 0 20n {vdd})
vst vdd vdd_st 0
xdut vdd_st 0 vgn vbp mb_startup

ivgn 0 vgn pwl(0 0 30u 0 30.1u 7u)
xdiode vgn vgn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ the size of the core diode xm1

vvbp vbp_source 0 {vdd-0.7}
rvbp vbp_source vbp 10k

.option method=gear

.control
save i(vst) i(vvbp) v(xdut.st)
tran 10n 150u
set wr_singlescale
set wr_vecnames
wrdata startup.txt i(vst) i(vvbp) v(xdut.st)
.endc
.end
