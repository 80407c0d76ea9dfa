Maiden-bias trim transfer with the code held: codes 128, 64 and 255 read at rsense
* done stays low, so the half-unit cell is dumped and the copy drives rsense, held here at 0.6 V. The code pins
* are driven through 200 Ohm and 2 pF, and each code is held for 6 us after the core has started.
.include ../cells/maiden_bias.spice

.param code64_at=14u code255_at=20u stop=26u
.csparam code64_at={code64_at}
.csparam code255_at={code255_at}
.csparam stop={stop}

vsupply vdd 0 pwl(0 0 20n {vdd})

* code pins: bit 7 for 128, bit 6 for 64, every bit for 255
vtop top_source 0 pwl(0 0 1u 0 {1u+150p} {vdd} {code64_at} {vdd} {code64_at+150p} 0 {code255_at} 0 {code255_at+150p} {vdd})
vmiddle middle_source 0 pwl(0 0 {code64_at} 0 {code64_at+150p} {vdd})
vbottom bottom_source 0 pwl(0 0 {code255_at} 0 {code255_at+150p} {vdd})
.subckt code_pin pin source
rpin source pin 200
cpin pin 0 2p
.ends code_pin
xbit7 code7_q top_source code_pin
xbit6 code6_q middle_source code_pin
xbit5 code5_q bottom_source code_pin
xbit4 code4_q bottom_source code_pin
xbit3 code3_q bottom_source code_pin
xbit2 code2_q bottom_source code_pin
xbit1 code1_q bottom_source code_pin
xbit0 code0_q bottom_source code_pin

* clock, comparator and done held low
vlow low 0 0
rclock low clk 200
rdone low done_q 200
renable low cmp_en 200

* reference, and both outputs held at 0.6 V
vreference vref 0 0.6
vsense rsense 0 0.6
vout iout 0 0.6

* Low range: range_q, lna_join_q and lna_on_q held low
xdut vdd 0 clk vref rsense iout cmp_en cmp done_q done
+ code0_q code1_q code2_q code3_q code4_q code5_q code6_q code7_q code0 code1 code2 code3 code4 code5 code6 code7
+ 0 0 0 maiden_bias_analog

.control
save i(vsense)
tran 10n $&stop
let code64_s = code64_at + 0*time
let code255_s = code255_at + 0*time
set wr_singlescale
set wr_vecnames
wrdata transfer.txt code64_s code255_s i(vsense)
.endc
.end
