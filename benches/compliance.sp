Maiden-bias output compliance at code 128, output swept from 0 V to VDD
.include ../cells/maiden_bias.spice
.param vio={vdd} range_level=0
.include held_parts.spice

vsupply vdd 0 {vdd}
vout iout 0 0.6

.csparam vlogic={vdd}

.control
* Newton does not converge from one point of this sweep to the next, so every point takes its own gmin
* stepping. The step is 10 mV to keep a corner near 2.5 minutes.
save i(vout)
dc vout 0 $&vlogic 10m

* Compliance from the last fall through 99% of the current at 0.6 V
meas dc iout_a find i(vout) at=0.6
let iout_ua = iout_a*1e6
let limit_a = 0.99*iout_a
meas dc compliance_v when i(vout)=$&limit_a fall=last

let iout_sweep_ua = i(vout)*1e6
set wr_singlescale
set wr_vecnames
wrdata compliance.txt iout_sweep_ua

* Output resistance from a sweep of its own, because meas keeps only seven digits of the current
set curve = $curplot
dc vout 0.55 0.65 0.1
let rout_mohm = 0.1/(i(vout)[0] - i(vout)[1])/1e6
set slope = $curplot
setplot $curve
let rout_mohm = {$slope}.rout_mohm
print iout_ua compliance_v rout_mohm
.endc
.end
