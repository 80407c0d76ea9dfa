* Comparator with the core as its bias, sense input through 60 kOhm and 3 pF, bisected against vref
vsup vdd 0 {vdd}

* bias from the core itself
xcore vdd 0 vbp vcp vgn vgn mb_core
xstartup vdd 0 vgn vbp mb_startup

* sense input through 60 kOhm and 3 pF, moved by the search
vsense nsense 0 0.6
rsense nsense inp 60k
csense inp 0 3p

* reference
vref nref 0 0.6
rref nref inn 50

* Clock through the kit AND gate. It starts high, so the latch sits in reset at the operating point, and falls
* once at 0.5 us.
vclk nclk 0 pulse({vdd} 0 0.5u 2n 2n 10u 20u)
rclk nclk clk_a 100
xand clk_a vdd 0 0 vdd vdd clk sky130_fd_sc_hd__and2_1

xdut vdd 0 vbp vcp inp inn clk vdd cmp mb_comparator

* gear and a tight reltol, because the StrongARM regenerates in tens of ps
.options method=gear reltol=1e-4
.csparam vlogic={vdd}
.csparam vref_level=0.6

.include offset_search.spice
