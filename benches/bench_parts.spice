* Bench parts around the analog top level
* A deck that includes this defines vio (the level of the bench's logic pins) and clock_delay.

* Clock, 1 MHz with 2 ns edges, through its pin
vclock clock_source 0 pulse(0 {vio} {clock_delay} 2n 2n 498n 1u)
rclock clock_source clk 200
cclock clk 0 2p

* Reference, 0.6 V through its output resistance
vreference reference_source 0 0.6
rreference reference_source vref 50
creference vref 0 2p

* Precision resistor with the most capacitance allowed on rsense (pad, lead and resistor)
rprecision rsense 0 60k
cprecision rsense 0 3p

* Load of the output, held at 0.6 V
vout iout 0 0.6
