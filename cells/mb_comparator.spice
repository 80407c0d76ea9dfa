* mb_comparator: preamplifier, level-shifting followers, PMOS StrongARM latch and NOR set-reset latch
.subckt mb_comparator vdd vss vbp vcp inp inn clk en cmp

* enable inverter
xm_enb_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L=0.3, a 0.15 pfet leaks 40 nA at ff_hot
xm_enb_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static only

* preamp tail, 3/10 of the core mirror device (72/1 at 10 uA) gives 3 uA
xm_tail tail1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=21.6 l=1 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ same L as the core mirror so the ratio holds
xm_tcas tail2 vcp tail1 vdd sky130_fd_pr__pfet_01v8 w=21.6 l=1 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ same current density as the core cascode
xm_ten cs enb tail2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 40 mV drop at ss_cold, low off leakage

* preamp input pair
* Each side is four 15/1.75 fingers (105 um2) for 1.5 mV sigma. The wide, short shape keeps the pair near weak
* inversion for gm and headroom. The wells sit on cs to avoid body effect, which keeps the tail cascode out of
* triode with the inputs at 0.6 V at ss_cold.
xm_inp_a dm inp cs cs sky130_fd_pr__pfet_01v8_lvt w=15 l=1.75 m=4 mult=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 105 um2 for offset
xm_inn_a dp inn cs cs sky130_fd_pr__pfet_01v8_lvt w=15 l=1.75 m=4 mult=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 105 um2 for offset

* preamp cascodes
* Gates on vss hold the input drains below cs, so the latch kick on pam and pap does not reach the input gates
* through the large drain overlap of the pair. An lvt device in the pair's well tracks the pair's own Vsg over
* corners. At W/L 0.5 it left the pair only 75 to 90 mV at ff_hot, in triode, where a cascode's threshold
* mismatch moved the offset by a third of itself. At W/L 2 the pair keeps 0.27 to 0.39 V and the cascode 0.15 to
* 0.58 V over the corners.
xm_cas_m pam vss dm cs sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W/L 2, pair out of triode at ff_hot
xm_cas_p pap vss dp cs sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W/L 2, pair out of triode at ff_hot

* tail node capacitors
* The latch kicks pam and pap together at each falling clock edge, and the kick reaches cs through the cascodes
* and the pair's drain junctions, then the sense input through the pair's gates. The sense input sees 60 kOhm
* where vref sees 50 Ohm, so the kick stays on it alone. About 3.2 pF of nfet gate from cs to vss holds cs still.
xm_csc_a vss cs vss vss sky130_fd_pr__nfet_01v8 w=19 l=5 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ 95 um2, inverted at every corner (cs 0.85 to 1.3 V)
xm_csc_b vss cs vss vss sky130_fd_pr__nfet_01v8 w=19 l=5 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ 95 um2, mirrored beside the other follower

* preamp load
* Poly resistors of 200 kOhm (4 x 50 um at 0.35 um width) give a gain of 4 to 5.5. A larger load puts the
* pair and its cascodes into triode at ff_hot, where the tail runs at 4.3 uA, and the gain there falls to 3.
* They add little capacitance, so the output time constant stays well below that of the sense node.
xr_m1 pam rm1 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ quarter of the load
xr_m2 rm1 rm2 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ quarter of the load
xr_m3 rm2 rm3 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ quarter of the load
xr_m4 rm3 vss vss sky130_fd_pr__res_high_po w=0.35 l=50 $ quarter of the load
xr_p1 pap rp1 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ quarter of the load
xr_p2 rp1 rp2 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ quarter of the load
xr_p3 rp2 rp3 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ quarter of the load
xr_p4 rp3 vss vss sky130_fd_pr__res_high_po w=0.35 l=50 $ quarter of the load

* preamp output capacitors
* The latch drives about 20 fF of gate into each preamp output and swings it by more than a volt at both clock
* edges. Pfets in accumulation (gate on the output, well on vss) add about 200 fF so that the kick on pam and
* pap stays near 0.1 V, at the cost of a 60 ns output time constant.
xm_cap_m vss pam vss vss sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 49 um2, about 400 fF
xm_cap_p vss pap vss vss sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 49 um2, about 400 fF

* level-shifting followers
* The preamp outputs sit near 0.3 V, which gives the latch inputs over 1 V of overdrive and a latch offset of
* about 24 mV. Lvt followers in their own wells lift the latch gates by one Vsg. They must run in weak inversion,
* because at ss_cold the latch needs vdd - 0.75 V on its gates and gets only 0.58 V with a follower of W/L 1.25.
xm_fsrc_a fsa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=14.4 l=2 ad=4.176 as=4.176 pd=29.38 ps=29.38 $ 29 um2 for offset, about 0.7 uA at tt
xm_fen_a la enb fsa vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off with en low
xm_fol_a vss pam la la sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 160 um2 for offset, W/L 40 in weak inversion for a small Vsg
xm_fsrc_b fsb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=14.4 l=2 ad=4.176 as=4.176 pd=29.38 ps=29.38 $ 29 um2 for offset, about 0.7 uA at tt
xm_fen_b lb enb fsb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off with en low
xm_fol_b vss pap lb lb sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 160 um2 for offset, W/L 40 in weak inversion for a small Vsg

* StrongARM tail and inputs
xm_ltail ls clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide so ls reaches vdd quickly
xm_lin_a xa la ls vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 um2 for offset, lvt for Vsg headroom at ss_cold
xm_lin_b xb lb ls vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 um2 for offset, lvt for Vsg headroom at ss_cold

* StrongARM regeneration
* The losing side's cross pfet is off with all of vdd across it for as long as en is low, so it is made
* long enough to keep the leakage of the whole block under 1 nA at ff_hot.
xm_lcp_a oa ob xa vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um2 for offset, L=1 against off leakage
xm_lcp_b ob oa xb vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um2 for offset, L=1 against off leakage
xm_lcn_a oa ob vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um2 for offset, 30 ns to decide at ss_cold
xm_lcn_b ob oa vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um2 for offset, 30 ns to decide at ss_cold

* StrongARM integration capacitors
* Without them the cross-coupled pairs regenerate before the inputs have integrated, and at ff_hot the latch
* offset reached 32 mV. About 100 fF on xa and xb makes the input pair integrate first.
xc_xa xa vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF
xc_xb xb vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF

* StrongARM reset
xm_rst_oa oa clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 500 ns to reset
xm_rst_ob ob clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 500 ns to reset
xm_rst_xa xa clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 500 ns to reset
xm_rst_xb xb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 500 ns to reset

* output buffers
* Equal inverter pairs isolate the StrongARM from the set-reset latch. The NOR inputs load oa and ob
* differently depending on the stored state, which acts as a latch offset that remembers the last decision.
xm_ba1_p ia oa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched pair, L=0.3 against leakage
xm_ba1_n ia oa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, matched pair
xm_bb1_p ib ob vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched pair, L=0.3 against leakage
xm_bb1_n ib ob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, matched pair
xm_ba2_p sa ia vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L=0.3 against leakage
xm_ba2_n sa ia vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm_bb2_p sb ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L=0.3 against leakage
xm_bb2_n sb ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* NOR set-reset latch, q = NOR(sb, qb), qb = NOR(sa, q)
xm_nq_p1 nq1 sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, L=0.3 against off leakage
xm_nq_p2 q qb nq1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, L=0.3 against off leakage
xm_nq_n1 q sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm_nq_n2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm_nqb_p1 nqb1 sa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, L=0.3 against off leakage
xm_nqb_p2 qb q nqb1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, L=0.3 against off leakage
xm_nqb_n1 qb sa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm_nqb_n2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* output buffer, cmp = not qb = q
xm_out_p cmp qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the cmp wire, L=0.3 against leakage
xm_out_n cmp qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the cmp wire to the logic
.ends mb_comparator
