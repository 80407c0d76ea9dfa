* Core block alone for the model fit, started by a bench copy of the start-up
* The copy is the start-up's equations built from its fitted values: the kick capacitor c_kick from an edge as
* fast as the supply ramp onto the start node's own c_start, with copies of the start-up's discharge and injector
* devices. The stack is left out, because its lag is tens of microseconds. The edge comes at 3 us, once the core
* has settled dead after the 20 ns supply ramp.
vsup vdd 0 pwl(0 0 20n {vdd})
xcore vdd 0 vbp vcp vgn vgn mb_core

* Trim array gates at code 128 (trim_gate_load), returned to vdd as the array's PMOS gates are
cload_vbp vbp vdd 27p
cload_vcp vcp vdd 1.5p

* Start-up copy
vkick kick 0 pwl(0 0 3u 0 3.02u {vdd})
ckick kick st_copy {c_kick}
cstart st_copy 0 {c_start}
xdischarge st_copy vgn 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ the size of the start-up discharge xmd
xinjector vbp st_copy 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the size of the start-up injector xmi

.include ../../benches/copies.spice
xcore_copy xcore.ns core_copy_top core_copy core_resistor_copy
vcore_copy core_copy_top core_copy 0

.option method=gear

.control
save i(vcore_copy) v(st_copy) i(vsup)
tran 5n 20u
set wr_singlescale
set wr_vecnames
wrdata core.txt i(vcore_copy) v(st_copy) i(vsup)
.endc
