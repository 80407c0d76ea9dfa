* Bench parts around the whole circuit
* A deck that includes this defines crossing (the time VDD passes 1.62 V) and range_level (0 for 10 uA, 1 for
* 100 uA at iout).
.param vio={vdd}
* The rising edge comes 5 ns before the crossing, the latest phase for the wake synchroniser.
.param clock_delay={crossing-5n-floor((crossing-5n)/1u)*1u}
.include bench_parts.spice

* Wake through its pin
vwake wake_source 0 pwl(0 0 {crossing} 0 {crossing+2n} {vio})
rwake wake_source wake 200
cwake wake 0 2p

* Range through its pin, steady from the start
vrange range_source 0 {range_level*vio}
rrange range_source range 200
crange range 0 2p

xdut vdd 0 clk wake range vref rsense iout done code0 code1 code2 code3 code4 code5 code6 code7 maiden_bias
