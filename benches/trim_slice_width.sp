Maiden-bias trim slice width: current per um of W against W, on the live core's vbp
* Probe devices hang on vbp and vdd as the array's slices do, with the drain held at 1.3 V (about the bit
* cascode's source). Run by hand for the choice of the slice width.
.include ../cells/mb_core.spice
.include ../cells/mb_startup.spice
vsup vdd 0 {vdd}
xcore vdd 0 vbp vcp vgn vgn mb_core
xstart vdd 0 vgn vbp mb_startup
cload_vbp vbp vdd 20p
vdrain drain 0 1.3

* one probe of width W and length L, its current read through its own source
.subckt width_probe vdd vbp drain w=1 l=16
vread vdd source 0
xprobe drain vbp source source sky130_fd_pr__pfet_01v8 w={w} l={l} ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends width_probe
xw1 vdd vbp drain width_probe w=1 l=16
xw2 vdd vbp drain width_probe w=2 l=16
xw4 vdd vbp drain width_probe w=4 l=16
xw8 vdd vbp drain width_probe w=8 l=16
xw16 vdd vbp drain width_probe w=16 l=16
xw20 vdd vbp drain width_probe w=20 l=10

.control
op
let per_um_w1_na = 1e9 * i(v.xw1.vread) / 1
let per_um_w2_na = 1e9 * i(v.xw2.vread) / 2
let per_um_w4_na = 1e9 * i(v.xw4.vread) / 4
let per_um_w8_na = 1e9 * i(v.xw8.vread) / 8
let per_um_w16_na = 1e9 * i(v.xw16.vread) / 16
let slice_na = 1e9 * i(v.xw20.vread)
let edge_ratio = per_um_w1_na / per_um_w16_na
print per_um_w1_na per_um_w2_na per_um_w4_na per_um_w8_na per_um_w16_na slice_na edge_ratio
.endc
.end
