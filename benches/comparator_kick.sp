Maiden-bias comparator: latch kickback at the sense node, decision hold and supply current

* sense node driven from 0.6 V plus the overdrive
* +2 mV for the decisions at 5.5 to 8.5 us, -2 mV at 9.5 to 12.5 us, +2 mV again at 13.5 and 14.5 us
vsense nsense 0 PWL(0 0.602 9u 0.602 9.002u 0.598 13u 0.598 13.002u 0.602)
.include comparator_parts.spice

.control
save v(vdd) v(inp) v(inn) v(clk) v(cmp) v(xdut.pam) v(xdut.pap) i(vidd)
tran 1n 17u 0 0.25n

let vd = v(inp) - v(inn)
let pd = v(xdut.pap) - v(xdut.pam)
set wr_singlescale
set wr_vecnames
wrdata kick.txt v(vdd) vd pd v(clk) v(cmp) i(vidd)
.endc

.end
