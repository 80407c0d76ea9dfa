Maiden-bias mirror fold headroom at 2.5 uA trim current, output steered to iout

vsupply vdd 0 pwl(0 0 2u {vdd})
itrim 0 itrim pwl(0 0 2u 2.5u)

* done high through its drivers, so the copy drives iout
vdone_q done_source 0 pwl(0 0 1u 0 1.001u {vdd})
rdone_q done_source done_q 200
xdrive_done_b done_q 0 0 vdd vdd doneb sky130_fd_sc_hd__inv_1
xdrive_done doneb 0 0 vdd vdd done sky130_fd_sc_hd__inv_1

* Low range: the nine groups off, their current and leakage to vss
xdut vdd 0 itrim done doneb rsense iout 0 0 vdd 0 vdd mb_mirror

* sense load and held output
rload rsense 0 60k
cpad rsense 0 3p
vout iout 0 0.6

* Device copies for the fold margin
* Each device kind of the signal path has a bench copy of one finger, whose gate, drain and source are held at
* the voltages of the labelled nets of mb_mirror by voltage-controlled sources. The copies draw nothing from the
* mirror, so their vds and vdsat are those of the drawn fingers, also on the extracted netlist. The NMOS diode's
* own cascode is left out: at the top of the trim range it may enter triode, which costs transfer linearity
* alone, and trim_transfer_linearity judges that.
.include copies.spice
xndiode xdut.ndiode_drain itrim 0 fold_copy_n width=4 length=2
xnmirror xdut.fold itrim 0 fold_copy_n width=4 length=2
xncas xdut.pgate xdut.nbias xdut.fold fold_copy_n width=16 length=2
xpdiode xdut.pgate xdut.pgate vdd vdd fold_copy_p width=10 length=6.66
xout xdut.out_drain xdut.pgate vdd vdd fold_copy_p width=10 length=6.66
xoutcas iout xdut.out_gate xdut.out_drain vdd fold_copy_p width=12 length=2

.control
set nfets = ( xndiode xnmirror xncas )
set pfets = ( xpdiode xout xoutcas )
set devices = ( )
foreach dev $nfets
  set devices = ( $devices @m.{$dev}.xm.msky130_fd_pr__nfet_01v8_lvt[vds] @m.{$dev}.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] )
end
foreach dev $pfets
  set devices = ( $devices @m.{$dev}.xm.msky130_fd_pr__pfet_01v8_lvt[vds] @m.{$dev}.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat] )
end
save i(vout) i(vsupply) $devices
tran 10n 20u
set wr_singlescale
set wr_vecnames
wrdata fold.txt i(vout) i(vsupply) $devices
.endc
.end
