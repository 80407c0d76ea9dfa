Maiden-bias untrimmed output, code 128 held from a 20 ns supply ramp
* The output before any search, which the trim must bring to 10 uA. The core is within 0.2% of its final
* current 3.4 to 3.8 us after the ramp at every corner, and the output is read over the last 2 us of the run.
.include ../cells/maiden_bias.spice
.param vio={vdd} range_level=0
.include held_parts.spice

vsupply vdd 0 pwl(0 0 20n {vdd})
vout iout 0 0.6

.control
save i(vout)
tran 10n 12u
meas tran iout_a avg i(vout) from=10u to=12u
let iout_ua = iout_a*1e6
print iout_ua
.endc
.end
