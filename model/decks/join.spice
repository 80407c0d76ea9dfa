* Output mirror alone in the high range, for the model's join time constant
* The input sits at i_trim. The nine groups join pgate at 1 us and are parked at 10 us, as at the end of the
* settle wait, and the input then steps down by 20% at 12 us, as a final code below 128 does. At 20 us done,
* lna_on and lna_join rise together, as at the end of the search, and iout settles from the copy plus the
* parked groups to ten times the copy. Every control pin comes through the kit inverters of the top level.
vsup vdd 0 {vdd}
iin vdd itrim pwl(0 {i_trim} 12u {i_trim} 12.01u {0.8*i_trim})

vrange_q range_source 0 pwl(0 0 1u 0 1.00015u {vdd})
rrange_q range_source range_q 200
vjoin_q join_source 0 pwl(0 0 1u 0 1.00015u {vdd} 10u {vdd} 10.00015u 0 20u 0 20.00015u {vdd})
rjoin_q join_source join_q 200
vdone_q done_source 0 pwl(0 0 20u 0 20.00015u {vdd})
rdone_q done_source done_q 200
xdrive_done_b done_q 0 0 vdd vdd doneb sky130_fd_sc_hd__inv_1
xdrive_done doneb 0 0 vdd vdd done sky130_fd_sc_hd__inv_1
xdrive_range_b range_q 0 0 vdd vdd rangeb sky130_fd_sc_hd__inv_1
xdrive_range rangeb 0 0 vdd vdd lna_range sky130_fd_sc_hd__inv_1
xdrive_join_b join_q 0 0 vdd vdd lna_joinb sky130_fd_sc_hd__inv_1
xdrive_join lna_joinb 0 0 vdd vdd lna_join sky130_fd_sc_hd__inv_1
xdrive_on_b done_q 0 0 vdd vdd lna_onb sky130_fd_sc_hd__inv_1
xdrive_on lna_onb 0 0 vdd vdd lna_on sky130_fd_sc_hd__inv_1

xmirror vdd 0 itrim done doneb rsense iout lna_range lna_join lna_joinb lna_on lna_onb mb_mirror
vsense rsense 0 0.6
vout iout 0 0.6
cwire_itrim itrim 0 300f
cwire_iout iout 0 150f

* Gear integration, because the trapezoidal rule rings by tens of percent from step to step on the output once
* the groups switch to iout
.option method=gear

.control
save i(vsense) i(vout)
tran 5n 30u
set wr_singlescale
set wr_vecnames
wrdata join.txt i(vsense) i(vout)
.endc
