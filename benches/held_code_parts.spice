* Bench parts around the analog top level with the trim code held at .param code and done high
* A deck that includes this defines code (0 to 255), vio and range_level (0 for 10 uA, 1 for 100 uA at iout),
* feeds vdd and loads iout.

* One logic pin held at a level through its pin
.subckt held_code_pin pin level=0
vpin pin_source 0 {level}
rpin pin_source pin 200
cpin pin 0 2p
.ends held_code_pin

* Clock low and comparator off
xclock clk held_code_pin level=0
xenable cmp_en held_code_pin level=0

* Code bits with done high, so the half-unit cell is in
xdone done_q held_code_pin level={vio}
xbit7 code7_q held_code_pin level={vio*(floor(code/128)-2*floor(code/256))}
xbit6 code6_q held_code_pin level={vio*(floor(code/64)-2*floor(code/128))}
xbit5 code5_q held_code_pin level={vio*(floor(code/32)-2*floor(code/64))}
xbit4 code4_q held_code_pin level={vio*(floor(code/16)-2*floor(code/32))}
xbit3 code3_q held_code_pin level={vio*(floor(code/8)-2*floor(code/16))}
xbit2 code2_q held_code_pin level={vio*(floor(code/4)-2*floor(code/8))}
xbit1 code1_q held_code_pin level={vio*(floor(code/2)-2*floor(code/4))}
xbit0 code0_q held_code_pin level={vio*(floor(code)-2*floor(code/2))}

* Range registers as the search leaves them, the nine groups joined and at iout in the high range
xrange range_q held_code_pin level={range_level*vio}
xjoin lna_join_q held_code_pin level={range_level*vio}
xlna_on lna_on_q held_code_pin level={range_level*vio}

* Reference, 0.6 V through its output resistance
vreference reference_source 0 0.6
rreference reference_source vref 50
creference vref 0 2p

* Precision resistor with the most capacitance allowed on rsense (pad, lead and resistor)
rprecision rsense 0 60k
cprecision rsense 0 3p

xdut vdd 0 clk vref rsense iout cmp_en cmp done_q done
+ code0_q code1_q code2_q code3_q code4_q code5_q code6_q code7_q code0 code1 code2 code3 code4 code5 code6 code7
+ range_q lna_join_q lna_on_q maiden_bias_analog
