* Bench parts around the analog top level with the trim code held at 128 after a search
* A deck that includes this defines vio (the level of the bench's logic pins) and range_level (0 for 10 uA, 1 for
* 100 uA at iout), feeds vdd and loads iout.

* One logic pin held at a level through its pin
.subckt held_pin pin level=0
vpin pin_source 0 {level}
rpin pin_source pin 200
cpin pin 0 2p
.ends held_pin

* Clock low and comparator off
xclock clk held_pin level=0
xenable cmp_en held_pin level=0

* Code 128 with done high, so the half-unit cell is in
xdone done_q held_pin level={vio}
xbit7 code7_q held_pin level={vio}
xbit6 code6_q held_pin level=0
xbit5 code5_q held_pin level=0
xbit4 code4_q held_pin level=0
xbit3 code3_q held_pin level=0
xbit2 code2_q held_pin level=0
xbit1 code1_q held_pin level=0
xbit0 code0_q held_pin level=0

* Range registers as the search leaves them, the nine groups joined and at iout in the high range
xrange range_q held_pin level={range_level*vio}
xjoin lna_join_q held_pin level={range_level*vio}
xlna_on lna_on_q held_pin level={range_level*vio}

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
