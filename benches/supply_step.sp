Maiden-bias supply steps with the code held: calibrated at 1.62 V, then 1.98 V and back, each step in 10 ns
* The kick capacitor of the start-up couples each supply step into st. The output must come back within 2% of
* the level it settles at, 2 us after each step.
.include ../cells/maiden_bias.spice
.include wake_parts.spice

* This bench sets its own supply, so the bench parts swing at the calibration supply.
.param vio=1.62
.param range_level=0
.param crossing=20n
.param step_up=30u step_down=38u stop=46u
.csparam step_up={step_up}
.csparam step_down={step_down}
.csparam stop={stop}
.csparam vlogic=1.62

vsupply vdd 0 pwl(0 0 20n 1.62 {step_up} 1.62 {step_up+10n} 1.98 {step_down} 1.98 {step_down+10n} 1.62 {stop} 1.62)

* Gear integration, because trapezoidal integration rings from step to step on the output current
.option method=gear

.control
save time v(done) i(vout)
tran 10n $&stop
let vlogic_v = vlogic + 0*time
let step_up_s = step_up + 0*time
let step_down_s = step_down + 0*time
set wr_singlescale
set wr_vecnames
wrdata supply_step.txt vlogic_v step_up_s step_down_s v(done) i(vout)
.endc
.end
