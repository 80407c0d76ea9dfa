Maiden-bias core alone from its live operating point, with the trim array gates as load
* The operating point of a self-biased core converges to its live state, which is what this bench wants: it
* measures the untrimmed current. Start-up from a supply ramp is shown by core_ramp with mb_startup.
vsup vdd 0 {vdd}
xcore vdd 0 vbp vcp vgn vgn mb_core
* trim array gates at code 128 (trim_gate_load), returned to vdd as the array's PMOS gates are
cload_vbp vbp vdd 27p
cload_vcp vcp vdd 1.5p

* Core branch current, from a bench copy of the core resistor held at the voltage of xcore.ns
.include copies.spice
xcore_copy xcore.ns core_copy_top core_copy core_resistor_copy
vcore_copy core_copy_top core_copy 0

.control
save i(vcore_copy) i(vsup)
tran 10n 10u
set wr_singlescale
set wr_vecnames
wrdata block.txt i(vcore_copy) i(vsup)
.endc
.end
