* Start-up block alone for the model fit: a dead core, then a live one
* Until 20 us the core is dead, with vgn held at vss by a copy of the core diode that carries nothing and vbp
* held at 50 mV below vdd as a dead core holds it. The injector's current is the current of vvbp. From 20 us the
* diode copy carries 10 uA, so the discharge holds st low and the pull-up carries its live current, first at the
* corner supply and then 0.2 V below it.
vsup vdd 0 pwl(0 0 20n {vdd} 40u {vdd} 45u {vdd-0.2})
vst vdd vdd_st 0
xstart vdd_st 0 vgn vbp mb_startup

ivgn 0 vgn pwl(0 0 20u 0 20.1u 10u)
xdiode vgn vgn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ the size of the core diode xm1
vvbp vbp 0 pwl(0 0 20n {vdd-0.05} 40u {vdd-0.05} 45u {vdd-0.25})

.option method=gear

.control
save i(vst) i(vvbp) v(xstart.st) v(vdd)
tran 5n 55u
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vdd) i(vst) i(vvbp) v(xstart.st)
.endc
