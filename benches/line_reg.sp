Maiden-bias line regulation, calibrated at 1.8 V, then 1.62 V and 1.98 V with the code held
.include ../cells/maiden_bias.spice
.include wake_parts.spice

* This bench sets its own supply, so the bench parts swing at the calibration supply.
.param vio=1.8
.param range_level=0
.param crossing={20n*1.62/1.8}
.csparam vlogic=1.8

vsupply vdd 0 pwl(0 0 20n 1.8 32u 1.8 33u 1.62 39u 1.62 40u 1.98 46u 1.98)

.control
save time v(done) i(vout)
tran 10n 46u
let vlogic_v = vlogic + 0*time
set wr_singlescale
set wr_vecnames
wrdata line.txt vlogic_v v(done) i(vout)
.endc
.end
