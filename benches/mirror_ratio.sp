Maiden-bias high-range ratio: iout with the nine groups joined against ten times the calibrated copy
* 2.5 uA into itrim from a source of 10 MOhm and 100 fF, range high from 1 us, so the nine groups sit on pgate
* through the join. The copy's current is read at rsense with done low, and iout once done and lna_on rise at
* 10 us. Every control pin comes through the kit inverters that drive it in the top level, and both outputs are
* held at 0.6 V. The join stays closed, as the search closes it again at done.
.param range_at=1u done_at=10u stop=20u
.csparam stop={stop}
.csparam done_at={done_at}

vsupply vdd 0 pwl(0 0 2u {vdd})
itrim vdd itrim pwl(0 0 2u 2.5u)
rtrim itrim 0 10meg
ctrim itrim 0 100f

* Registers of the trim logic
vrange_q range_source 0 pwl(0 0 {range_at} 0 {range_at+150p} {vdd})
rrange_q range_source range_q 200
vdone_q done_source 0 pwl(0 0 {done_at} 0 {done_at+150p} {vdd})
rdone_q done_source done_q 200

* Drivers
xdrive_done_b done_q 0 0 vdd vdd doneb sky130_fd_sc_hd__inv_1
xdrive_done doneb 0 0 vdd vdd done sky130_fd_sc_hd__inv_1
xdrive_range_b range_q 0 0 vdd vdd rangeb sky130_fd_sc_hd__inv_1
xdrive_range rangeb 0 0 vdd vdd lna_range sky130_fd_sc_hd__inv_1
xdrive_join_b range_q 0 0 vdd vdd lna_joinb sky130_fd_sc_hd__inv_1
xdrive_join lna_joinb 0 0 vdd vdd lna_join sky130_fd_sc_hd__inv_1
xdrive_on_b done_q 0 0 vdd vdd lna_onb sky130_fd_sc_hd__inv_1
xdrive_on lna_onb 0 0 vdd vdd lna_on sky130_fd_sc_hd__inv_1

xdut vdd 0 itrim done doneb rsense iout lna_range lna_join lna_joinb lna_on lna_onb mb_mirror
vsense rsense 0 0.6
vout iout 0 0.6

* Gear integration, because the trapezoidal rule rings on the 100 uA output from step to step
.option method=gear

.control
save i(vsense) i(vout) i(vsupply)
tran 10n $&stop
let done_s = done_at + 0*time
set wr_singlescale
set wr_vecnames
wrdata ratio.txt done_s i(vsense) i(vout) i(vsupply)
.endc
.end
