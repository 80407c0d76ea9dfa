* Output mirror alone for the model fit, loaded as the top level loads it
* The input sits at i_trim from the trim run, steps up by 5% at 10 us and back at 30 us. done rises at 20 us
* through the kit inverters that drive it in the top level. Before done the copy feeds the sense node, with the
* 60 kOhm resistor and 3 pF, and after it the output, held at 0.6 V.
vsup vdd 0 {vdd}
iin vdd itrim pwl(0 {i_trim} 10u {i_trim} 10.01u {1.05*i_trim} 30u {1.05*i_trim} 30.01u {i_trim})

vdone_q done_source 0 pwl(0 0 20u 0 20.00015u {vdd})
rdone_q done_source done_q 200
xdrive_done_b done_q 0 0 vdd vdd doneb sky130_fd_sc_hd__inv_1
xdrive_done doneb 0 0 vdd vdd done sky130_fd_sc_hd__inv_1

* Low range
xmirror vdd 0 itrim done doneb rsense iout 0 0 vdd 0 vdd mb_mirror
rsense rsense 0 60k
csense rsense 0 3p
vout iout 0 0.6

* The comparator, clocked at 1 MHz until done, and the top level's wire estimates add about 0.5 pF to the sense
* node. Without them the model's sense node settles faster than the transistors' in a one-cycle trial.
xcore vdd 0 vbp vcp vgn vgn mb_core
xcomparator vdd 0 vbp vcp rsense vref clk_latch cmp_en cmp mb_comparator
xclock_gate clk cmp_en 0 0 vdd vdd clk_latch sky130_fd_sc_hd__and2_1
vclk clk 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
vcmp_en cmp_en 0 pwl(0 {vdd} 20u {vdd} 20.00015u 0)
vref vref 0 0.6
cwire_itrim itrim 0 300f
cwire_rsense rsense 0 250f
cwire_iout iout 0 150f

.control
save v(rsense) i(vout)
tran 5n 40u
set wr_singlescale
set wr_vecnames
wrdata mirror.txt v(rsense) i(vout)
.endc
