* Kit devices at fixed terminal voltages beside their bench copies, for the copies of mirror_fold.sp and the core
* resistor copy of the core benches. Each copy must give the vds, vdsat and current of the device it copies.
.include ../../benches/copies.spice

vdd vdd 0 1.8
vng ng 0 {vgate}
vnd nd 0 {vdrain}
xn nd ng 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_copy nd ng 0 fold_copy_n width=4 length=2
vpg pg 0 1.1
vpd pd 0 0.9
xp pd pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=6.66 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp_copy pd pg vdd vdd fold_copy_p width=10 length=6.66

* core resistor and its copy
vns ns 0 0.065
vres ns nres 0
xres nres 0 0 sky130_fd_pr__res_high_po_1p41 l=26.7
xcore_copy ns core_copy_top core_copy core_resistor_copy
vcore_copy core_copy_top core_copy 0

.control
op
let n_vds = @m.xn.msky130_fd_pr__nfet_01v8_lvt[vds]
let n_vdsat = @m.xn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let n_copy_vds = @m.xn_copy.xm.msky130_fd_pr__nfet_01v8_lvt[vds]
let n_copy_vdsat = @m.xn_copy.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let p_vds = @m.xp.msky130_fd_pr__pfet_01v8_lvt[vds]
let p_vdsat = @m.xp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let p_copy_vds = @m.xp_copy.xm.msky130_fd_pr__pfet_01v8_lvt[vds]
let p_copy_vdsat = @m.xp_copy.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let r_current = i(vres)
let r_copy_current = i(vcore_copy)
print n_vds n_vdsat n_copy_vds n_copy_vdsat p_vds p_vdsat p_copy_vds p_copy_vdsat r_current r_copy_current
.endc
