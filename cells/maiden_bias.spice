* Maiden-bias top level
* maiden_bias_analog holds every analog block and the trim drivers, with the trim logic's pins as ports, so that
* a bench can drive the code from sources. maiden_bias adds the co-simulated trim search.
.subckt maiden_bias_analog vdd vss clk vref rsense iout cmp_en cmp done_q done
+ code0_q code1_q code2_q code3_q code4_q code5_q code6_q code7_q code0 code1 code2 code3 code4 code5 code6 code7
+ range_q lna_join_q lna_on_q

* Generator
* vgnx is tied to vgn here, so that core_loop can break the loop between the two ports
xcore vdd vss vbp vcp vgn vgn mb_core
xstartup vdd vss vgn vbp mb_startup

* Trim, mirror and comparator
xtrim vdd vss vbp vcp itrim code0 code1 code2 code3 code4 code5 code6 code7
+ codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 done doneb mb_trim
xmirror vdd vss itrim done doneb rsense iout lna_range lna_join lna_joinb lna_on lna_onb mb_mirror
xcomparator vdd vss vbp vcp rsense vref clk_latch cmp_en cmp mb_comparator
xclock_gate clk cmp_en vss vss vdd vdd clk_latch sky130_fd_sc_hd__and2_1

* Trim drivers
xdrive_done_b done_q vss vss vdd vdd doneb sky130_fd_sc_hd__inv_1
xdrive_done doneb vss vss vdd vdd done sky130_fd_sc_hd__inv_1
xdrive_range_b range_q vss vss vdd vdd rangeb sky130_fd_sc_hd__inv_1
xdrive_range rangeb vss vss vdd vdd lna_range sky130_fd_sc_hd__inv_1
xdrive_join_b lna_join_q vss vss vdd vdd lna_joinb sky130_fd_sc_hd__inv_1
xdrive_join lna_joinb vss vss vdd vdd lna_join sky130_fd_sc_hd__inv_1
xdrive_on_b lna_on_q vss vss vdd vdd lna_onb sky130_fd_sc_hd__inv_1
xdrive_on lna_onb vss vss vdd vdd lna_on sky130_fd_sc_hd__inv_1
xdrive_b0 code0_q vss vss vdd vdd codeb0 sky130_fd_sc_hd__inv_1
xdrive_0 codeb0 vss vss vdd vdd code0 sky130_fd_sc_hd__inv_1
xdrive_b1 code1_q vss vss vdd vdd codeb1 sky130_fd_sc_hd__inv_1
xdrive_1 codeb1 vss vss vdd vdd code1 sky130_fd_sc_hd__inv_1
xdrive_b2 code2_q vss vss vdd vdd codeb2 sky130_fd_sc_hd__inv_1
xdrive_2 codeb2 vss vss vdd vdd code2 sky130_fd_sc_hd__inv_1
xdrive_b3 code3_q vss vss vdd vdd codeb3 sky130_fd_sc_hd__inv_1
xdrive_3 codeb3 vss vss vdd vdd code3 sky130_fd_sc_hd__inv_1
xdrive_b4 code4_q vss vss vdd vdd codeb4 sky130_fd_sc_hd__inv_1
xdrive_4 codeb4 vss vss vdd vdd code4 sky130_fd_sc_hd__inv_1
xdrive_b5 code5_q vss vss vdd vdd codeb5 sky130_fd_sc_hd__inv_1
xdrive_5 codeb5 vss vss vdd vdd code5 sky130_fd_sc_hd__inv_1
xdrive_b6 code6_q vss vss vdd vdd codeb6 sky130_fd_sc_hd__inv_1
xdrive_6 codeb6 vss vss vdd vdd code6 sky130_fd_sc_hd__inv_1
xdrive_b7 code7_q vss vss vdd vdd codeb7 sky130_fd_sc_hd__inv_1
xdrive_7 codeb7 vss vss vdd vdd code7 sky130_fd_sc_hd__inv_1

* Wire estimates between blocks
* Every analog block is drawn, so its own wiring comes from extraction. What stays here is the wiring between
* blocks and to the pads.
cwire_itrim itrim vss 300f
cwire_rsense rsense vss 250f
cwire_iout iout vss 150f
cwire_vref vref vss 100f
cwire_vbp vbp vss 100f
cwire_vcp vcp vss 100f
cwire_clk_latch clk_latch vss 10f
cwire_cmp_en cmp_en vss 20f
cwire_cmp cmp vss 20f
.ends maiden_bias_analog

.subckt maiden_bias vdd vss clk wake range vref rsense iout done code0 code1 code2 code3 code4 code5 code6 code7
xanalog vdd vss clk vref rsense iout cmp_en cmp done_q done
+ code0_q code1_q code2_q code3_q code4_q code5_q code6_q code7_q code0 code1 code2 code3 code4 code5 code6 code7
+ range_q lna_join_q lna_on_q maiden_bias_analog

* Trim search, co-simulated
* The bridges stand for the input and output pins of the synthesised logic: 50 ps to sample a pin and
* a 300 ps clock-to-output delay with 150 ps edges, close to sky130_fd_sc_hd flip-flops into one inverter.
asar_pins [wake cmp clk range] [wake_d cmp_d clk_d range_d] sar_input
asar [wake_d cmp_d clk_d range_d]
+ [cmp_en_d done_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d range_q_d lna_join_d lna_on_d] sar_logic
asar_outputs [cmp_en_d done_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d range_q_d lna_join_d lna_on_d]
+ [cmp_en done_q code7_q code6_q code5_q code4_q code3_q code2_q code1_q code0_q range_q lna_join_q lna_on_q] sar_output
.model sar_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model sar_logic d_cosim simulation="$ROOT/build/sar/mb_sar_cosim.so" delay=300p
.model sar_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=150p t_fall=150p
.ends maiden_bias
