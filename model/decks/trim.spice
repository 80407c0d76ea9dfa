* Trim array with the core as its bias, for the model fit
* Code 128 with done low until 10 us, then done high for the half-unit cell. itrim is held at 0.5 V, the level
* that the mirror's input holds it at.
vsup vdd 0 {vdd}
xcore vdd 0 vbp vcp vgn vgn mb_core
xtrim vdd 0 vbp vcp itrim 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd 0 done doneb mb_trim
vdone done 0 pwl(0 0 10u 0 10.01u {vdd})
vdoneb doneb 0 pwl(0 {vdd} 10u {vdd} 10.01u 0)
vitrim itrim 0 0.5

.include ../../benches/copies.spice
xcore_copy xcore.ns core_copy_top core_copy core_resistor_copy
vcore_copy core_copy_top core_copy 0

.control
save i(vcore_copy) i(vitrim)
tran 10n 20u
set wr_singlescale
set wr_vecnames
wrdata trim.txt i(vcore_copy) i(vitrim)
.endc
