Maiden-bias mirror steering: the one copy read at rsense during the search and at iout after it
* 2.5 uA into itrim from a source of 10 MOhm and 100 fF. done rises at 12 us through the kit inverters that
* drive it in the top level, and both outputs are held at 0.6 V.
.param done_at=12u stop=24u
.csparam stop={stop}
.csparam done_at={done_at}

vsupply vdd 0 pwl(0 0 2u {vdd})
itrim vdd itrim pwl(0 0 2u 2.5u)
rtrim itrim 0 10meg
ctrim itrim 0 100f

vdone_q done_source 0 pwl(0 0 {done_at} 0 {done_at+150p} {vdd})
rdone_q done_source done_q 200
xdrive_done_b done_q 0 0 vdd vdd doneb sky130_fd_sc_hd__inv_1
xdrive_done doneb 0 0 vdd vdd done sky130_fd_sc_hd__inv_1

* Low range: the nine groups off, their current and leakage to vss
xdut vdd 0 itrim done doneb rsense iout 0 0 vdd 0 vdd mb_mirror
vsense rsense 0 0.6
vout iout 0 0.6

.control
save i(vsense) i(vout) i(vsupply)
tran 10n $&stop
let done_s = done_at + 0*time
set wr_singlescale
set wr_vecnames
wrdata steer.txt done_s i(vsense) i(vout) i(vsupply)
.endc
.end
