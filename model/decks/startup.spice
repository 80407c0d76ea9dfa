* Start-up block alone for the model fit, three parts side by side
* The slow part ramps its supply over 1 ms with the core dead: vgn sits at vss on a copy of the core diode that
* carries nothing, and vbp follows the supply as a dead core holds it. The injector's current is that of vvbp_slow,
* and the lag of st behind the supply there gives the stack's time constant.
* The fast part ramps its supply in 20 ns, so st starts at the kick's share of the supply edge. From 20 us its
* diode copy carries 10 uA, so the discharge holds st low and the pull-up carries its live current, first at the
* corner supply and then 0.2 V below it.
* A copy of the kick capacitor on a 1 V/us ramp gives its capacitance.
vsup_slow vdd_slow 0 pwl(0 0 1m {vdd})
vvbp_slow vdd_slow vbp_slow 0
xslow vdd_slow 0 vgn_slow vbp_slow mb_startup
xdiode_slow vgn_slow vgn_slow 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ the size of the core diode xm1

vsup_fast vdd_fast 0 pwl(0 0 20n {vdd} 200u {vdd} 205u {vdd-0.2})
vst vdd_fast vdd_st 0
xfast vdd_st 0 vgn_fast vbp_fast mb_startup
ivgn 0 vgn_fast pwl(0 0 20u 0 20.1u 10u)
xdiode_fast vgn_fast vgn_fast 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ the size of the core diode xm1
vvbp_fast vbp_fast 0 pwl(0 0 20n {vdd-0.05} 200u {vdd-0.05} 205u {vdd-0.25})

vkick_ramp kick_ramp 0 pwl(0 0 10u 0 11u 1 1m 1)
vkick kick_plate 0 0
xkick_copy kick_plate kick_ramp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ the size of the start-up's xc_kick

.option method=gear

.control
save v(vdd_slow) v(xslow.st) i(vvbp_slow) v(vdd_fast) v(xfast.st) i(vst) i(vkick)
tran 5n 1m 0 1u
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vdd_slow) v(xslow.st) i(vvbp_slow) v(vdd_fast) v(xfast.st) i(vst) i(vkick)
.endc
