Maiden-bias trim array as a load: its gate capacitance on vbp and vcp at code 128
* The array's bias lines are driven through voltage-controlled copies of the live core's vbp and vcp, so the
* operating point is the real one, and an AC run at 1 MHz reads the capacitance on each line.
vsup vdd 0 {vdd}
xcore vdd 0 vbp_core vcp_core vgn vgn mb_core
xstart vdd 0 vgn vbp_core mb_startup
ebp vbp_copy 0 vbp_core 0 1
ecp vcp_copy 0 vcp_core 0 1
vbp vbp_copy vbp dc 0 ac 1
vcp vcp_copy vcp dc 0 ac 0

.include trim_load.spice

.control
op
ac lin 1 1meg 1meg
let c_vbp_pf = 1e12 * abs(imag(i(vbp))) / (2 * pi * 1e6)
print c_vbp_pf
alter vbp acmag = 0
alter vcp acmag = 1
ac lin 1 1meg 1meg
let c_vcp_pf = 1e12 * abs(imag(i(vcp))) / (2 * pi * 1e6)
print c_vcp_pf
.endc
.end
