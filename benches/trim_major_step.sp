Maiden-bias trim array alone: the major step from code 127 to code 128
* The array hangs on a live core and start-up, as in the top level, and feeds itrim into 0.6 V through 1 kOhm.
* The code pins are driven through 200 Ohm and 2 pF, and done is held low, so the half unit goes to vss.
.include ../cells/mb_core.spice
.include ../cells/mb_startup.spice

.param switch_at=14u stop=20u
.csparam switch_at={switch_at}
.csparam stop={stop}

vsupply vdd 0 pwl(0 0 20n {vdd})
xcore vdd 0 vbp vcp vgn vgn mb_core
xstartup vdd 0 vgn vbp mb_startup

* code pins: 127 until switch_at, then 128
.subckt code_pin pin source
rpin source pin 200
cpin pin 0 2p
.ends code_pin
vlower lower_source 0 pwl(0 0 1u 0 {1u+150p} {vdd} {switch_at} {vdd} {switch_at+150p} 0)
vlowerb lower_b_source 0 pwl(0 {vdd} 1u {vdd} {1u+150p} 0 {switch_at} 0 {switch_at+150p} {vdd})
vupper upper_source 0 pwl(0 0 {switch_at} 0 {switch_at+150p} {vdd})
vupperb upper_b_source 0 pwl(0 {vdd} {switch_at} {vdd} {switch_at+150p} 0)
xbit7 code7 upper_source code_pin
xbit7b codeb7 upper_b_source code_pin
xbit6 code6 lower_source code_pin
xbit6b codeb6 lower_b_source code_pin
xbit5 code5 lower_source code_pin
xbit5b codeb5 lower_b_source code_pin
xbit4 code4 lower_source code_pin
xbit4b codeb4 lower_b_source code_pin
xbit3 code3 lower_source code_pin
xbit3b codeb3 lower_b_source code_pin
xbit2 code2 lower_source code_pin
xbit2b codeb2 lower_b_source code_pin
xbit1 code1 lower_source code_pin
xbit1b codeb1 lower_b_source code_pin
xbit0 code0 lower_source code_pin
xbit0b codeb0 lower_b_source code_pin
vlow low 0 0
vhigh high 0 {vdd}
xdone done low code_pin
xdoneb doneb high code_pin

xdut vdd 0 vbp vcp itrim code0 code1 code2 code3 code4 code5 code6 code7
+ codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 done doneb mb_trim

* itrim held near the operating voltage of the mirror's NMOS diode
rtrim itrim trim_sink 1k
vtrim trim_sink 0 0.6

.control
save i(vtrim)
tran 10n $&stop
let switch_s = switch_at + 0*time
let itrim_a = i(vtrim)
set wr_singlescale
set wr_vecnames
wrdata major.txt switch_s itrim_a
.endc
.end
