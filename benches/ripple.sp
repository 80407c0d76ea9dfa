Maiden-bias output current per volt of supply ripple, code held, output held at 0.6 V
* code is the one that the search reaches at the corner. make datasheet reads it from the corner's wake_fast run
* and passes it with --at code=N. 128 is the code at tt.
* The trim logic's pins stay at DC. The trim drivers inside sit on vdd, so the code lines ripple as on chip.
.param code=128
.include ../cells/maiden_bias.spice
.param vio={vdd} range_level=0
.include held_code_parts.spice

vsupply vdd 0 dc {vdd} ac 1
vout iout 0 0.6

.control
save i(vout)

* Held current, which shows that the operating point is the live state
op
let iout_ua = i(vout)*1e6
set held = $curplot

* Output current per volt on vdd, 1 kHz to 10 MHz
ac dec 20 1k 10meg
let ripple_ua_v = mag(i(vout))*1e6
meas ac ripple_ua_v_1k find ripple_ua_v at=1k
meas ac ripple_ua_v_100k find ripple_ua_v at=100k
meas ac ripple_ua_v_1meg find ripple_ua_v at=1meg
* The last point falls a rounding short of 10 MHz, where meas finds no value.
let ripple_ua_v_10meg = ripple_ua_v[length(ripple_ua_v)-1]
set wr_singlescale
set wr_vecnames
wrdata ripple.txt ripple_ua_v
let iout_ua = {$held}.iout_ua
print iout_ua ripple_ua_v_10meg
.endc
.end
