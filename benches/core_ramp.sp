Maiden-bias core and start-up on a 2 ms supply ramp, trim array gates as load
vsup vdd 0 pwl(0 0 2m {vdd} 2.2m {vdd})
vst vdd vdd_st 0

xcore vdd 0 vbp vcp vgn vgn mb_core
xstart vdd_st 0 vgn vbp mb_startup

* Trim array gates at code 128, 24.6 to 26.9 pF on vbp and 1.31 to 1.44 pF on vcp over the corners (trim_gate_load,
* on the drawn array).
* Capacitors stand for the array here so that the run holds only drawn blocks and is judged on their extracted
* layout, as the start-up rows ask. The array draws no direct current from either line. The capacitors return
* to vdd, where the array's PMOS sources are: returned to vss, their charging pulls vbp down and starts the
* core with no injector at all.
cload_vbp vbp vdd 27p
cload_vcp vcp vdd 1.5p

* Core branch current, from a bench copy of the core resistor held at the voltage of xcore.ns by a
* voltage-controlled source. The copy draws nothing from the core, and ns is a labelled net of the layout.
.include copies.spice
xcore_copy xcore.ns core_copy_top core_copy core_resistor_copy
vcore_copy core_copy_top core_copy 0

* Gear integration, because trapezoidal integration rings by about 2% from step to step on the branch currents
.option method=gear

.control
save i(vcore_copy) i(vst)
tran 2u 2.2m 0 2u
set wr_singlescale
set wr_vecnames
wrdata ramp.txt i(vcore_copy) i(vst)
.endc
.end
