* Comparator with the core as its bias, the sense input through 60 kOhm and 3 pF, and a gated 1 MHz clock
* A deck that includes this drives node nsense.

* supplies, comparator current through vidd
vsup vdd 0 {vdd}
vidd vdd vdd_dut 0

* tail bias from the core itself
xcore vdd 0 vbp vcp vgn vgn mb_core
xstartup vdd 0 vgn vbp mb_startup

* sense node
rsense nsense inp 60k
csense inp 0 3p

* reference
vref nref 0 0.6
rref nref inn 50

* Enable at 0.9 us, and the clock gated through the kit AND gate from 4.9 us, falling edges at k + 0.501 us.
* The search uses no decision before its settle wait ends, 5.5 cycles after cmp_en rises, and the comparator's
* tail node takes up to 1.8 us (ss_cold) to charge its capacitors after en rises, so the bench clocks the latch
* only once the comparator is as settled as the search needs it.
vclk nclk 0 PULSE(0 {vdd} 0 2n 2n 498n 1u)
rclk nclk clk_a 100
ven nen 0 PWL(0 0 0.9u 0 0.902u {vdd} 14.8u {vdd} 14.802u 0)
ren nen en 100
vgate ngate 0 PWL(0 0 4.9u 0 4.902u {vdd} 14.8u {vdd} 14.802u 0)
rgate ngate clock_enable 100
xand clk_a clock_enable 0 0 vdd vdd clk sky130_fd_sc_hd__and2_1

xdut vdd_dut 0 vbp vcp inp inn clk en cmp mb_comparator

* The StrongARM regenerates in tens of ps. With the default tolerances the time step can jump across that and
* land on the wrong decision, so the deck tightens reltol and uses gear.
.options method=gear reltol=1e-4
