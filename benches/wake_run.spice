* Whole-circuit wake from a supply ramp of length ramp, written out for tools/figures.py
.include ../cells/maiden_bias.spice
.include wake_parts.spice

.param crossing={ramp*1.62/vdd}
.param stop={crossing+26u}
.csparam crossing={crossing}
.csparam stop={stop}
.csparam vlogic={vdd}

vsupply vdd 0 pwl(0 0 {ramp} {vdd})

* Gear integration. With the trapezoidal rule the output current after done can ring from one time step to the
* next by about 2%, which moved the ready time by 0.3 us at one crossing.
.option method=gear

* Core branch current, from a bench copy of the core resistor held at the voltage of xdut.xanalog.xcore.ns by a
* voltage-controlled source. The copy draws nothing from the core, and ns is a labelled net of the layout.
* Under mismatch the copy keeps its own draw, so core_ua is then nominal, while the start time is exact.
.include copies.spice
xcore_copy xdut.xanalog.xcore.ns core_copy_top core_copy core_resistor_copy
vcore_copy core_copy_top core_copy 0

.control
save time v(done) v(rsense) i(vout) i(vsupply) i(vcore_copy) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
tran 20n $&stop
let crossing_s = crossing + 0*time
let vlogic_v = vlogic + 0*time
set wr_singlescale
set wr_vecnames
wrdata wake.txt crossing_s vlogic_v i(vcore_copy) v(done) v(rsense) i(vout) i(vsupply) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
.endc
