* beta-multiplier core with low-voltage cascodes
.subckt mb_core vdd vss vbp vcp vgn vgnx

* PMOS 1:1 mirror, diode side in the wide-NMOS branch
* 72/1 runs near weak inversion, so vbp stays near 0.48 V at ss_cold and a 1/16 trim unit carries I/512
xm3 pa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 m=4 mult=4
xm4 pb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 m=4 mult=4

* PMOS cascodes, same size as the mirror
xm3c vgn vcp pa vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 m=4 mult=4
xm4c vbp vcp pb vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 m=4 mult=4

* NMOS cascodes, wide for a low Vdsat under vbp
xm1c vgn vcn na vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2c vbp vcn nb vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* NMOS 1:4 pair
xm1 na vgn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit diode, moderate inversion at 10 uA
xm2 nb vgnx ns vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4 $ four units, K = 4
xr1 ns vss vss sky130_fd_pr__res_high_po_1p41 l=26.7 $ about 6.4 kOhm, 10 uA at tt with a 65 mV drop; 1.41 um is a width the kit draws

* vcn bias
xm5 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about I/13
xm6 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=16 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ long diode, about 0.1 V over Vdsat on xm1 and xm2 at ss_cold

* vcp bias
* The vcp sink xm8 hangs on vgn, so with vcp at vdd the core has a second dead state that the
* vbp injector alone cannot leave. xm9 hangs on vcn, which the injector does raise, and pulls vcp down.
xm7 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets xm3 and xm4 Vsd to about 0.2 V at ss_cold
xm8 vcp vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about I/20, low Vdsat below vcp
xm9 vcp vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, 0.3 to 0.5 uA once live

.ends mb_core
