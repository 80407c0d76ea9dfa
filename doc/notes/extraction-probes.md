# Device probes that extraction removes

**Seen.** `wake_run.spice` read the core current as the drain current of `xcore.xm1`, and `mirror_fold.sp` read
vds and vdsat of every mb_mirror device. With mb_core and mb_mirror drawn, the extracted netlists renumber their
devices, so those vectors do not exist and the met row `mirror_fold_headroom` would fail.

**Cause.** A probe of the form `@m.xdut.xcore.xm1...[id]` names a schematic instance. Only ports and labelled
nets keep their names after extraction.

**Fix.** Both measures now read labelled nets. The core current is the current through a bench copy of the core
resistor (sky130_fd_pr__res_high_po_1p41, 26.7 um) whose top is held at the voltage of `ns` by a
voltage-controlled source. The fold margin comes from bench copies of one finger of each device kind of the fold,
whose gate, drain and source are held at the voltages of `fold`, `pgate`, `nbias`, `pbias`, `sense_drain`,
`out_drain` and the ports. The copies draw nothing from the circuit. On the schematic the new measures give the
old figures (fold margin 275.4, 253.4 and 248.6 mV against 275.4, 253.2 and 248.5 mV from the device probes, the
small change coming from the wire estimates that the drawn blocks gave up). Under mismatch the resistor copy
keeps its own draw, so `core_ua` is then the nominal current for the sample's voltage, while `core_start_us`
depends only on the shape of the voltage and is exact.
