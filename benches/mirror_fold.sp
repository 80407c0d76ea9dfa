Maiden-bias mirror fold headroom and copy ratio at 2.5 uA trim current

vsupply vdd 0 pwl(0 0 2u {vdd})
itrim 0 itrim pwl(0 0 2u 2.5u)
xdut vdd 0 itrim rsense iout mb_mirror

* sense load and held output
rload rsense 0 60k
cpad rsense 0 3p
vout iout 0 0.6

* Device copies for the fold margin
* Each device kind of the fold has a bench copy of one finger, whose gate, drain and source are held at the
* voltages of the labelled nets of mb_mirror by voltage-controlled sources. The copies draw nothing from the
* mirror, so their vds and vdsat are those of the drawn fingers, also on the extracted netlist.
.include copies.spice
xndiode itrim itrim 0 fold_copy_n width=4 length=2
xnmirror xdut.fold itrim 0 fold_copy_n width=4 length=2
xncas xdut.pgate xdut.nbias xdut.fold fold_copy_n width=16 length=2
xpdiode xdut.pgate xdut.pgate vdd vdd fold_copy_p width=2.1 length=2
xsense xdut.sense_drain xdut.pgate vdd vdd fold_copy_p width=10 length=6.66
xout xdut.out_drain xdut.pgate vdd vdd fold_copy_p width=10 length=6.66
xsensecas rsense xdut.pbias xdut.sense_drain vdd fold_copy_p width=12 length=2
xoutcas iout xdut.pbias xdut.out_drain vdd fold_copy_p width=12 length=2

.control
set nfets = ( xndiode xnmirror xncas )
set pfets = ( xpdiode xsense xout xsensecas xoutcas )
set devices = ( )
foreach dev $nfets
  set devices = ( $devices @m.{$dev}.xm.msky130_fd_pr__nfet_01v8_lvt[vds] @m.{$dev}.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat] )
end
foreach dev $pfets
  set devices = ( $devices @m.{$dev}.xm.msky130_fd_pr__pfet_01v8_lvt[vds] @m.{$dev}.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat] )
end
save v(rsense) i(vout) i(vsupply) $devices
tran 10n 20u
set wr_singlescale
set wr_vecnames
wrdata fold.txt v(rsense) i(vout) i(vsupply) $devices
.endc
.end
