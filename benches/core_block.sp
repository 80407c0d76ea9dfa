Maiden-bias core alone from its live operating point, with the trim array gates as load
* The operating point of a self-biased core converges to its live state, which is what this bench wants: it
* measures the untrimmed current. Start-up from a supply ramp is shown by core_ramp with mb_startup.
vsup vdd 0 {vdd}
xcore vdd 0 vbp vcp vgn vgn mb_core
* trim array gates at code 128 (trim_gate_load)
cload_vbp vbp 0 20p
cload_vcp vcp 0 1.5p

* Core branch current, from a bench copy of the core resistor held at the voltage of xcore.ns
ecore_copy core_copy_top 0 xcore.ns 0 1
vcore_copy core_copy_top core_copy 0
xcore_copy core_copy 0 0 sky130_fd_pr__res_high_po_1p41 l=26.7

.control
save i(vcore_copy) i(vsup)
tran 10n 10u
set wr_singlescale
set wr_vecnames
wrdata block.txt i(vcore_copy) i(vsup)
.endc
.end
