# mb_comparator layout: preamp, followers, StrongARM latch and set-reset latch (cells/mb_comparator.spice)

# Coordinates are in um, with the axis of symmetry at x = 0. Horizontal wires are metal2,
# vertical joins metal3, the MIM top plates leave on metal4.

drc off
snap internal

proc on_grid {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    lassign [list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]] x0 y0 x1 y1
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    paint $layer
}

proc hwire {layer x0 x1 y h} { rect $layer $x0 [expr {$y - $h}] $x1 [expr {$y + $h}] }
proc vwire {layer x y0 y1 h} { rect $layer [expr {$x - $h}] $y0 [expr {$x + $h}] $y1 }

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.24}] [expr {$y - 0.24}] [expr {$x + 0.24}] [expr {$y + 0.24}]
    rect m4 [expr {$x - 0.24}] [expr {$y - 0.24}] [expr {$x + 0.24}] [expr {$y + 0.24}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc mark {name layer x y} {
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $name center $layer
}

# Tap ring on the centre line x0 y0 x1 y1: tap, licon, li and metal1, 0.29 wide,
# with the cuts 0.3 short of the corners. An n ring brings its own n-well.
proc ring {x0 y0 x1 y1 kind} {
    if {$kind == "n"} {
        set tap nsd
        set cut nsc
        rect nwell [expr {$x0 - 0.325}] [expr {$y0 - 0.325}] [expr {$x1 + 0.325}] [expr {$y1 + 0.325}]
    } else {
        set tap psd
        set cut psc
    }
    foreach layer [list $tap li metal1] {
        rect $layer [expr {$x0 - 0.145}] [expr {$y0 - 0.145}] [expr {$x1 + 0.145}] [expr {$y0 + 0.145}]
        rect $layer [expr {$x0 - 0.145}] [expr {$y1 - 0.145}] [expr {$x1 + 0.145}] [expr {$y1 + 0.145}]
        rect $layer [expr {$x0 - 0.145}] [expr {$y0 - 0.145}] [expr {$x0 + 0.145}] [expr {$y1 + 0.145}]
        rect $layer [expr {$x1 - 0.145}] [expr {$y0 - 0.145}] [expr {$x1 + 0.145}] [expr {$y1 + 0.145}]
    }
    foreach layer [list $cut mcon] {
        rect $layer [expr {$x0 + 0.3}] [expr {$y0 - 0.085}] [expr {$x1 - 0.3}] [expr {$y0 + 0.085}]
        rect $layer [expr {$x0 + 0.3}] [expr {$y1 - 0.085}] [expr {$x1 - 0.3}] [expr {$y1 + 0.085}]
        rect $layer [expr {$x0 - 0.085}] [expr {$y0 + 0.3}] [expr {$x0 + 0.085}] [expr {$y1 - 0.3}]
        rect $layer [expr {$x1 - 0.085}] [expr {$y0 + 0.3}] [expr {$x1 + 0.085}] [expr {$y1 - 0.3}]
    }
}

# Straight n-tap strip along y
proc ntap {x0 x1 y} {
    foreach layer {nsd li metal1} { hwire $layer $x0 $x1 $y 0.145 }
    foreach layer {nsc mcon} { hwire $layer [expr {$x0 + 0.3}] [expr {$x1 - 0.3}] $y 0.085 }
}

#----------------------------------------------------------------
# Devices
#----------------------------------------------------------------

# Every kit device goes into its own cell and is placed by the centre of its diffusion.
# With one gate contact only, the generator's channel sits off the cell origin: 0.18 um
# below it for a pfet with a top contact, 0.155 um above it for an nfet with a bottom one.
set parts mb_comparator_parts
array set dev {}
proc mos {name kind w l nf xc yc pads} {
    global parts dev
    switch $pads {
        top  { set flags {topc 1 botc 0}; set shift 0.18 }
        bot  { set flags {topc 0 botc 1}; set shift -0.155 }
        both { set flags {topc 1 botc 1}; set shift 0.0 }
    }
    if {[string match *pfet* $kind]} {
        set pad_gap 0.32
    } else {
        set pad_gap 0.275
    }
    load mb_comparator_$name
    sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] \
        [list w $w l $l nf $nf guard 0] $flags]
    load $parts
    box values 0 0 0 0
    getcell mb_comparator_$name child 0 0 parent [on_grid $xc]um [on_grid [expr {$yc + $shift}]]um
    set dev($name) [dict create xc $xc yc $yc w $w l $l nf $nf \
        top [expr {$yc + $w / 2.0}] bot [expr {$yc - $w / 2.0}] \
        ptop [expr {$yc + $w / 2.0 + $pad_gap}] pbot [expr {$yc - $w / 2.0 - $pad_gap}] \
        pad [expr {max(0.145, ($l - 0.04) / 2.0)}]]
}

proc get {name key} { global dev; return [dict get $dev($name) $key] }
proc sx {name j} {
    expr {[get $name xc] + ($j - [get $name nf] / 2.0) * ([get $name l] + 0.29)}
}
proc gx {name i} {
    expr {[get $name xc] + ($i - ([get $name nf] - 1) / 2.0) * ([get $name l] + 0.29)}
}

# Strip and gate stubs in metal1, ending on a via1 unless told otherwise
proc strip_down {name j y {via 1}} {
    set x [sx $name $j]
    vwire m1 $x [expr {$y - 0.1}] [get $name bot] 0.115
    if {$via} { via1 $x $y }
}
proc strip_up {name j y {via 1}} {
    set x [sx $name $j]
    vwire m1 $x [get $name top] [expr {$y + 0.1}] 0.115
    if {$via} { via1 $x $y }
}
proc gate_up {name i y} {
    set x [gx $name $i]
    vwire m1 $x [get $name ptop] $y 0.115
    via1 $x $y
}
proc gate_down {name i y} {
    set x [gx $name $i]
    vwire m1 $x $y [get $name pbot] 0.115
    via1 $x $y
}
proc strip_stack {name j y} { stack [sx $name $j] $y }

load $parts

#----------------------------------------------------------------
# Floorplan (um)
#----------------------------------------------------------------

# Outer substrate ring
set ring_x 28.0
set ring_top 66.2

# Load resistor strips, bottom to top
set res_y0 1.2
set res_pitch 0.83

# Input pair rows (BAAB below ABBA) and cascodes in the cs well
set y_row2 19.35
set y_row1 35.65
set y_cas 45.0
set cs_y0 10.3
set cs_y1 46.95
set cs_x 7.0

# Side columns, left side given; the right is its mirror
set x_fol -14.17
set y_fol 36.15
set x_cap -13.17
set y_cap 19.08
set x_fsrc -24.225
set x_fen -20.95
set y_src 19.03

# Top band: tap, PMOS row, gate channel, NMOS row
set y_ptap 48.925
set y_prow 51.4
set y_nrow 60.9

# Metal3 columns of the side columns (left side; mirrored on the right)
set t_vss 8.3
set t_inp 7.6
set t_pam 19.2
set t_la 20.0
set t_enb 21.8
set t_vbp 23.08
set t_vdd 24.5

# Full-width metal2 lines between the middle and the top band
set y_enb_line 47.3
set y_vbp_line 47.9

#----------------------------------------------------------------
# Load resistors: D M P P M M P P M D, 50 um strips, M chain starting on the left, P on the right
#----------------------------------------------------------------
load mb_comparator_res
sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
    {l 50 nx 10 guard 0}]
load $parts
box values 0 0 0 0
set res_yc [expr {$res_y0 + 4.5 * $res_pitch}]
getcell mb_comparator_res 270 child 0 0 parent 0um [on_grid $res_yc]um
proc res_y {k} { global res_y0 res_pitch; return [expr {$res_y0 + $k * $res_pitch}] }

set head_in 24.945
set head_out 27.05

# joins of neighbouring strips at the left end: P1-P2, M2-M3, P3-P4 and M4 to the dummy
foreach {a b} {2 3 4 5 6 7 8 9} {
    vwire m1 -26.0 [expr {[res_y $a] - 0.125}] [expr {[res_y $b] + 0.125}] 0.125
}

# jumpers at the right end: M1-M2 and M3-M4 on the outer line, P2-P3 on the inner one
foreach {a b x} {1 4 26.6 5 8 26.6 3 6 25.9} {
    via1 $x [res_y $a]
    via1 $x [res_y $b]
    vwire m2 $x [res_y $a] [res_y $b] 0.16
}

# vss ends to the ring: both dummies, and P4 on the right
foreach {k side} {0 -1 0 1 9 -1 9 1 7 1} {
    hwire m1 [expr {$side * $head_out}] [expr {$side * $ring_x}] [res_y $k] 0.125
}

# chain starts, pam on the left and pap on the right
foreach {side k} {-1 1 1 2} {
    set x [expr {$side * 25.4}]
    via1 $x [res_y $k]
    hwire m2 $x [expr {$side * $t_pam}] [res_y $k] 0.15
    via2 [expr {$side * $t_pam}] [res_y $k]
}

#----------------------------------------------------------------
# Input pair: rows of six fingers, D A B B A D over D B A A B D, A = xm_inp_a, B = xm_inn_a.
# The end dummies take the net of their outer strip, dm in the upper row and dp in the lower.
#----------------------------------------------------------------
mos row1 pfet_01v8_lvt 15 1.75 6 0 $y_row1 both
mos row2 pfet_01v8_lvt 15 1.75 6 0 $y_row2 both
set row1_strips {dm dm cs dp cs dm dm}
set row2_strips {dp dp cs dm cs dp dp}

# source and drain levels over each row
foreach row {row1 row2} nets [list $row1_strips $row2_strips] {
    set yc [get $row yc]
    array set level [list dm [expr {$yc + 3.0}] cs $yc dp [expr {$yc - 3.0}]]
    for {set j 0} {$j <= 6} {incr j} { via1 [sx $row $j] $level([lindex $nets $j]) }
    hwire m2 -6.28 6.28 $level(dm) 0.15
    hwire m2 -6.28 6.28 $level(dp) 0.15
    hwire m2 [expr {-$cs_x}] $cs_x $level(cs) 0.15
    via1 [expr {-$cs_x}] $level(cs)
    via1 $cs_x $level(cs)
    via2 -1.855 $level(dm)
    via2 1.855 $level(dp)
    via2 0 $level(cs)
}

# gates: the upper row is contacted on top, the lower row below
set y_inp1 [get row1 ptop]
set y_inn1 [expr {$y_inp1 + 0.73}]
set y_inp2 [get row2 pbot]
set y_inn2 [expr {$y_inp2 - 0.73}]
foreach i {1 4} { via1 [gx row1 $i] $y_inp1 }
foreach i {2 3} { gate_up row1 $i $y_inn1 }
foreach i {2 3} { via1 [gx row2 $i] $y_inp2 }
foreach i {1 4} { gate_down row2 $i $y_inn2 }
hwire m2 [expr {-$t_inp}] [gx row1 4] $y_inp1 0.15
hwire m2 [gx row1 2] $t_inp $y_inn1 0.15
hwire m2 [expr {-$t_inp}] [gx row2 3] $y_inp2 0.15
hwire m2 [gx row2 1] $t_inp $y_inn2 0.15
foreach y [list $y_inp1 $y_inp2] { via2 [expr {-$t_inp}] $y }
foreach y [list $y_inn1 $y_inn2] { via2 $t_inp $y }
vwire m3 [expr {-$t_inp}] -0.145 $y_inp1 0.15
vwire m3 $t_inp -0.145 $y_inn1 0.15

# dummy gates to their outer strips
foreach side {-1 1} {
    set xs [expr {$side * 6.12}]
    set xp [expr {$side * 5.955}]
    rect m1 [expr {$xs + $side * 0.115}] [expr {[get row1 top] - 0.3}] [expr {$xp - $side * 0.1}] [expr {$y_inp1 + 0.115}]
    rect m1 [expr {$xs + $side * 0.115}] [expr {$y_inp2 - 0.115}] [expr {$xp - $side * 0.1}] [expr {[get row2 bot] + 0.3}]
}

# cascodes, drains outward, sources on the dm and dp columns
mos cas_m pfet_01v8_lvt 2 2 1 -3.0 $y_cas top
mos cas_p pfet_01v8_lvt 2 2 1 3.0 $y_cas top
stack -1.855 $y_cas
stack 1.855 $y_cas
vwire m3 -1.855 [expr {$y_row2 + 3.0}] $y_cas 0.15
vwire m3 1.855 [expr {$y_row1 - 3.0 - 16.3}] $y_cas 0.15

# cascode gates on vss, through one bar over both
set y_cas_gate [get cas_m ptop]
hwire m1 -3.98 3.98 $y_cas_gate 0.115
via1 0 $y_cas_gate
hwire m2 [expr {-$t_vss}] $t_vss $y_cas_gate 0.15
via2 [expr {-$t_vss}] $y_cas_gate
via2 $t_vss $y_cas_gate

# cs column from the pair to the tail switch
vwire m3 0 $y_row2 49.9 0.15

# pam and pap out to the side columns
foreach side {-1 1} {
    set x [expr {$side * 4.145}]
    via1 $x $y_cas
    hwire m2 $x [expr {$side * $t_pam}] $y_cas 0.15
    via2 [expr {$side * $t_pam}] $y_cas
    vwire m3 [expr {$side * $t_pam}] [res_y [expr {$side < 0 ? 1 : 2}]] $y_cas 0.15
}

ring [expr {-$cs_x}] $cs_y0 $cs_x $cs_y1 n

#----------------------------------------------------------------
# Side columns, mirrored: follower, output capacitor, follower source and enable
#----------------------------------------------------------------
foreach side {-1 1} suffix {a b} half {m p} {
    set xf [expr {$side * -$x_fol}]
    set xc [expr {$side * -$x_cap}]
    set xs [expr {$side * -$x_fsrc}]
    set xe [expr {$side * -$x_fen}]
    set pam [expr {$side * $t_pam}]
    set la [expr {$side * $t_la}]
    set enb [expr {$side * $t_enb}]
    set vbp [expr {$side * $t_vbp}]
    set vss [expr {$side * $t_vss}]
    set vdd [expr {$side * $t_vdd}]

    # follower, strips vss la vss la vss, in its own well on la
    mos fol_$suffix pfet_01v8_lvt 20 2 4 $xf $y_fol both
    set y_la [expr {$y_fol + 5.0}]
    set y_vs [expr {$y_fol - 5.0}]
    foreach j {1 3} { via1 [sx fol_$suffix $j] $y_la }
    foreach j {0 2 4} { via1 [sx fol_$suffix $j] $y_vs }
    set ring_in [expr {$xf + $side * 5.2}]
    set ring_out [expr {$xf - $side * 5.2}]
    hwire m2 $la $ring_out $y_la 0.15
    via1 $ring_in $y_la
    via1 $ring_out $y_la
    via2 $la $y_la
    hwire m2 [sx fol_$suffix [expr {$side < 0 ? 0 : 4}]] $vss $y_vs 0.15
    via2 $vss $y_vs
    set ptop [get fol_$suffix ptop]
    hwire m1 [expr {[gx fol_$suffix 0] - 0.98}] [expr {[gx fol_$suffix 3] + 0.98}] $ptop 0.115
    set xg [gx fol_$suffix [expr {$side < 0 ? 2 : 1}]]
    via1 $xg $ptop
    vwire m2 $xg $y_cas $ptop 0.16
    ring [expr {$xf - 5.2}] [expr {$y_fol - 10.8}] [expr {$xf + 5.2}] [expr {$y_fol + 10.8}] n

    # accumulation capacitor, gate on the preamp output, well and diffusion on vss
    mos cap_$half pfet_01v8 7 7 1 $xc $y_cap both
    foreach j {0 1} {
        set x [sx cap_$half $j]
        set edge [expr {$x < $xc ? $xc - 4.25 : $xc + 4.25}]
        hwire m1 $x $edge $y_cap 0.2
    }
    via1 $xc [get cap_$half ptop]
    hwire m2 $xc $pam [get cap_$half ptop] 0.15
    via2 $pam [get cap_$half ptop]
    set cap_in [expr {$xc + $side * 4.25}]
    via1 $cap_in $y_cap
    hwire m2 $cap_in $vss $y_cap 0.15
    via2 $vss $y_cap
    ring [expr {$xc - 4.25}] [expr {$y_cap - 4.3}] [expr {$xc + 4.25}] [expr {$y_cap + 4.3}] n

    # follower current source and enable switch in a vdd well; strips fsa vdd fsa and fsa la
    mos fsrc_$suffix pfet_01v8 7.2 2 2 $xs $y_src both
    mos fen_$suffix pfet_01v8 2 0.5 1 $xe $y_src both
    set y_fsa [expr {$y_src - 0.53}]
    set fsa [lsort -real [list [sx fsrc_$suffix 0] [sx fsrc_$suffix 2] [sx fen_$suffix [expr {$side < 0 ? 0 : 1}]]]]
    foreach x $fsa { via1 $x $y_fsa }
    hwire m2 [lindex $fsa 0] [lindex $fsa end] $y_fsa 0.15
    set x_drain [sx fen_$suffix [expr {$side < 0 ? 1 : 0}]]
    via1 $x_drain $y_src
    hwire m2 $x_drain $la $y_src 0.15
    via2 $la $y_src
    set src_out [expr {$side < 0 ? -27.075 : 27.075}]
    set src_in [expr {$side < 0 ? -19.4 : 19.4}]
    via1 $xs [expr {$y_src + 2.47}]
    hwire m2 $xs $src_out [expr {$y_src + 2.47}] 0.15
    via1 $src_out [expr {$y_src + 2.47}]
    set ptop [get fsrc_$suffix ptop]
    hwire m1 [expr {[gx fsrc_$suffix 0] - 0.98}] [expr {[gx fsrc_$suffix 1] + 0.98}] $ptop 0.115
    stack $vbp $ptop
    via1 $xe [get fen_$suffix ptop]
    hwire m2 $xe $enb [get fen_$suffix ptop] 0.15
    via2 $enb [get fen_$suffix ptop]
    ring [expr {min($src_out, $src_in)}] [expr {$y_src - 4.4}] [expr {max($src_out, $src_in)}] [expr {$y_src + 4.4}] n
    stack $vdd [expr {$y_src + 4.4}]
    vwire m3 $vdd [expr {$y_src + 4.4}] $y_ptap 0.15
    stack $vdd $y_ptap

    # side columns of metal3
    vwire m3 $vss 0 $y_cas_gate 0.15
    stack $vss 0
    vwire m3 $la $y_src [expr {$side < 0 ? 57.7 : 57.7}] 0.15
    vwire m3 $enb [get fen_$suffix ptop] [expr {$side < 0 ? 65.4 : $y_enb_line}] 0.15
    via2 $enb $y_enb_line
    vwire m3 $vbp $ptop [expr {$side < 0 ? $ring_top + 0.145 : $y_vbp_line}] 0.15
    via2 $vbp $y_vbp_line
}
hwire m2 [expr {-$t_enb}] $t_enb $y_enb_line 0.15
hwire m2 [expr {-$t_vbp}] $t_vbp $y_vbp_line 0.15

#----------------------------------------------------------------
# MIM capacitors over the followers, bottom plates on vss, top plates up to xa and xb on metal4
#----------------------------------------------------------------
load mb_comparator_mim
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 7 l 7}]
load $parts
box values 0 0 0 0
set y_mim 41.0
getcell mb_comparator_mim child 0 0 parent -13.4um [on_grid $y_mim]um
getcell mb_comparator_mim h child 0 0 parent 13.4um [on_grid $y_mim]um
set y_m4 54.8
foreach side {-1 1} {
    hwire m3 [expr {$side * 8.97}] [expr {$side * $t_vss}] $y_mim 0.3
    vwire m4 [expr {$side * 14.7}] [expr {$y_mim + 3.0}] [expr {$y_m4 + 0.25}] 0.25
    hwire m4 [expr {$side * 14.7}] [expr {$side * 1.12}] $y_m4 0.25
    via3 [expr {$side * 1.12}] $y_m4
}

#----------------------------------------------------------------
# Top band, PMOS row: strips go down to the tap and the channel below, gates up
#----------------------------------------------------------------
set ny $y_nrow
set pb $y_prow
proc prow {name kind w l nf xc} {
    global pb
    mos $name $kind $w $l $nf $xc [expr {$pb + $w / 2.0}] top
}
proc nrow {name w l xc} {
    global ny
    mos $name nfet_01v8 $w $l 1 $xc [expr {$ny + $w / 2.0}] bot
}

prow enb_p   pfet_01v8 0.84 0.3 1 -23.745
prow tailcas pfet_01v8 5.4 1 8 -17.6
prow ten     pfet_01v8 4 0.5 1 -11.455
prow ba_p    pfet_01v8 0.84 0.3 2 -9.78
prow lcp_a   pfet_01v8 4 1 1 -7.855
prow lin_a   pfet_01v8_lvt 4 1 4 -3.54
prow ltail   pfet_01v8 4 0.15 1 0
prow lin_b   pfet_01v8_lvt 4 1 4 3.54
prow lcp_b   pfet_01v8 4 1 1 7.855
prow bb_p    pfet_01v8 0.84 0.3 2 9.78
prow nq_p    pfet_01v8 0.84 0.3 2 11.7
prow nqb_p   pfet_01v8 0.84 0.3 2 13.6
prow out_p   pfet_01v8 0.84 0.3 1 15.2

nrow enb_n 0.42 0.15 -23.745
nrow ba1_n 0.42 0.15 -10.6
nrow ba2_n 0.42 0.15 -9.41
nrow lcn_a 4 1 -7.855
nrow rst_oa 0.42 0.15 -2.2
nrow rst_xa 0.42 0.15 -0.9
nrow rst_xb 0.42 0.15 0.9
nrow rst_ob 0.42 0.15 2.2
nrow lcn_b 4 1 7.855
nrow bb2_n 0.42 0.15 9.41
nrow bb1_n 0.42 0.15 10.6
nrow nq_n1 0.42 0.15 17.0
nrow nq_n2 0.42 0.15 18.1
nrow nqb_n1 0.42 0.15 19.2
nrow nqb_n2 0.42 0.15 20.3
nrow out_n 0.42 0.15 21.4

# well and tap
rect nwell -25.0 48.6 25.0 57.6
ntap -24.8 24.8 $y_ptap

# channel below the PMOS row
set p_cs 49.9
set p_mid 50.4
set p_top 50.9
foreach {name j} {enb_p 0 tailcas 1 tailcas 3 ba_p 1 ltail 1 bb_p 1 nq_p 0 nqb_p 0 out_p 0} {
    strip_down $name $j [expr {$y_ptap + 0.1}] 0
}
foreach j {0 2 4 6 8} { strip_down tailcas $j $p_top }
foreach j {5 7} { strip_down tailcas $j $p_mid }
strip_down ten 0 $p_mid
strip_down ten 1 $p_cs
strip_down enb_p 1 $p_cs
foreach j {1 3} { strip_down lin_a $j $p_top; strip_down lin_b $j $p_top }
strip_down ltail 0 $p_top
foreach j {0 2 4} { strip_down lin_a $j $p_mid; strip_down lin_b $j $p_mid }
strip_down lcp_a 1 $p_mid
strip_down lcp_b 0 $p_mid
hwire m2 [sx tailcas 0] [sx tailcas 8] $p_top 0.15
hwire m2 [sx tailcas 5] [sx ten 0] $p_mid 0.15
hwire m2 [sx ten 1] 0 $p_cs 0.15
via2 0 $p_cs
hwire m2 [sx enb_p 1] [expr {-$t_enb}] $p_cs 0.15
via2 [expr {-$t_enb}] $p_cs
hwire m2 [sx lin_a 1] [sx lin_b 3] $p_top 0.15
hwire m2 [sx lcp_a 1] [sx lin_a 4] $p_mid 0.15
hwire m2 [sx lin_b 0] [sx lcp_b 0] $p_mid 0.15
via2 -1.12 $p_mid
via2 1.12 $p_mid

# single-strip nets leave on metal3 straight from the strip
set ys [expr {$pb + 0.42}]
foreach {name j x} [list ba_p 0 -10.375 ba_p 2 -9.19 bb_p 0 9.19 bb_p 2 10.375 \
        nq_p 2 12.29 nqb_p 2 14.19 out_p 1 15.495] {
    stack [sx $name $j] $ys
}
strip_stack lcp_a 0 54.0
strip_stack lcp_b 1 54.0

# NMOS row: strips up to the ring and the channel above
set n_top 65.4
set n_q 61.8
set n_qb 62.3
set n_cmp 62.8
foreach {name j} {enb_n 0 ba1_n 0 ba2_n 0 lcn_a 1 rst_oa 1 rst_xa 1 rst_xb 0 rst_ob 0 lcn_b 0 \
        bb2_n 1 bb1_n 1 nq_n1 0 nq_n2 1 nqb_n1 0 nqb_n2 1 out_n 0} {
    strip_up $name $j [expr {$ring_top - 0.1}] 0
}
strip_up enb_n 1 $n_top
strip_up rst_oa 0 $n_top
strip_up rst_ob 1 $n_top
hwire m2 [sx enb_n 1] [expr {-$t_enb}] $n_top 0.15
via2 [expr {-$t_enb}] $n_top
hwire m2 [sx lcn_a 0] [sx rst_oa 0] $n_top 0.15
hwire m2 [sx rst_ob 1] [sx lcn_b 1] $n_top 0.15
via2 [sx lcn_a 0] $n_top
via2 [sx lcn_b 1] $n_top
set yn [expr {$ny + 0.21}]
foreach {name j} {ba1_n 1 ba2_n 1 rst_xa 0 rst_xb 1 bb2_n 0 bb1_n 0} { strip_stack $name $j $yn }
strip_stack lcn_a 0 [expr {$ny + 2.0}]
strip_stack lcn_b 1 [expr {$ny + 2.0}]
foreach {name j y} [list nq_n1 1 $n_q nq_n2 0 $n_q nqb_n1 1 $n_qb nqb_n2 0 $n_qb out_n 1 $n_cmp] {
    strip_up $name $j $y
}
hwire m2 12.29 [sx nq_n2 0] $n_q 0.15
hwire m2 14.19 [sx nqb_n2 0] $n_qb 0.15
hwire m2 15.495 [sx out_n 1] $n_cmp 0.15
via2 12.29 $n_q
via2 14.19 $n_qb
via2 15.495 $n_cmp

# Gate channel between the rows. Tracks at 56.2 and 56.7 stay right of the tail devices,
# whose gate contacts sit higher. The clock track lies under la and lb, two tracks from oa
# and ob, and the long sa track is kept off ob, because either coupling shifts the offset.
array set track {ia 56.2 ib 56.2 q 56.2 sb 56.7 clk 56.7 la 57.7 lb 57.7 enb 58.2
    oa 58.7 en 58.7 ob 59.2 qb 59.7 sa 60.2}
set gates {
    ba_p 0 oa    ba_p 1 ia    lcp_a 0 ob   ltail 0 clk
    lcp_b 0 oa   bb_p 0 ib    bb_p 1 ob    nq_p 0 sb    nq_p 1 qb
    nqb_p 0 sa   nqb_p 1 q    out_p 0 qb   ten 0 enb
}
foreach {name i net} $gates { gate_up $name $i $track($net) }
foreach i {0 1 2 3} { gate_up lin_a $i $track(la); gate_up lin_b $i $track(lb) }
set ngates {
    ba1_n oa   ba2_n ia   lcn_a ob   rst_oa clk  rst_xa clk  rst_xb clk  rst_ob clk
    lcn_b oa   bb2_n ib   bb1_n ob   nq_n1 sb    nq_n2 qb    nqb_n1 sa   nqb_n2 q    out_n qb
}
foreach {name net} $ngates { gate_down $name 0 $track($net) }

# en: both gates in one column, out to the left edge
vwire m1 -23.745 [get enb_p ptop] [get enb_n pbot] 0.115
via1 -23.745 $track(en)
hwire m2 [expr {-$ring_x - 0.145}] -23.745 $track(en) 0.15

# tail and cascode gates, contacted on their own pads
set y_tg [get tailcas ptop]
hwire m1 [expr {[gx tailcas 0] - 0.48}] [expr {[gx tailcas 3] + 0.48}] $y_tg 0.115
hwire m1 [expr {[gx tailcas 4] - 0.48}] [expr {[gx tailcas 7] + 0.48}] $y_tg 0.115
via1 [gx tailcas 3] $y_tg
via1 [gx tailcas 4] $y_tg
hwire m2 [expr {-$t_vbp}] [gx tailcas 3] $y_tg 0.15
via2 [expr {-$t_vbp}] $y_tg
set t_vcp -15.0
hwire m2 [gx tailcas 4] $t_vcp $y_tg 0.15
via2 $t_vcp $y_tg
vwire m3 $t_vcp $y_tg [expr {$ring_top + 0.145}] 0.15

# gate tracks
foreach {net x0 x1} [list \
        ia -10.375 [gx ba2_n 0]  ib [gx bb2_n 0] 10.375  q 12.29 [gx nqb_n2 0] \
        sb 9.19 [gx nq_n1 0]  la [expr {-$t_la}] [gx lin_a 3]  lb [gx lin_b 0] $t_la \
        enb [expr {-$t_enb}] [gx ten 0]  clk [gx rst_oa 0] [gx rst_ob 0] \
        oa [gx ba1_n 0] [gx lcp_b 0]  ob [gx lcp_a 0] [gx bb1_n 0] \
        sa -9.19 [gx nqb_n1 0]  qb [gx nq_p 1] [gx out_n 0]] {
    hwire m2 [expr {$x0 - 0.16}] [expr {$x1 + 0.16}] $track($net) 0.15
}
foreach {net x} [list ia -10.375 ib 10.375 q 12.29 sb 9.19 la [expr {-$t_la}] lb $t_la \
        enb [expr {-$t_enb}] clk 0 oa -8.5 ob 8.5 sa -9.19 qb 14.19] {
    via2 $x $track($net)
}

# metal3 joins across the rows
vwire m3 0 $track(clk) [expr {$ring_top + 0.145}] 0.15
foreach {x y0 y1} [list -10.375 $ys $yn  10.375 $ys $yn  -9.19 $ys $yn  9.19 $ys $yn \
        -8.5 54.0 $n_top  8.5 54.0 $n_top  -1.12 $p_mid $yn  1.12 $p_mid $yn \
        12.29 $ys $n_q  14.19 $ys $n_qb  15.495 $ys [expr {$ring_top + 0.145}]] {
    vwire m3 $x $y0 $y1 0.15
}

# substrate ring around the block
ring [expr {-$ring_x}] 0 $ring_x $ring_top p

# Tail node capacitors in the free substrate beside the follower wells, gates on cs, channels on vss.
# cs reaches them on metal4 below the capacitor straps.
set x_csc 23.79
set y_csc 35.0
foreach side {-1 1} suffix {a b} {
    set xc [expr {$side * $x_csc}]
    mos csc_$suffix nfet_01v8 19 5 1 $xc $y_csc bot
    set y_top [expr {[get csc_$suffix top] + 0.5}]
    strip_up csc_$suffix 0 $y_top 0
    strip_up csc_$suffix 1 $y_top 0
    hwire m1 [expr {$side * ($ring_x - 0.1)}] [sx csc_$suffix [expr {$side < 0 ? 1 : 0}]] $y_top 0.115
    set y_gate [get csc_$suffix pbot]
    via1 $xc $y_gate
    via2 $xc $y_gate
    via3 $xc $y_gate
    vwire m3 $xc [expr {$y_gate - 0.35}] [expr {$y_gate + 0.35}] 0.2
    hwire m4 $xc 0 $y_gate 0.2
}
via3 0 [expr {[get csc_a pbot]}]

#----------------------------------------------------------------
# Flatten and label
#----------------------------------------------------------------
flatten mb_comparator
load mb_comparator

mark vdd metal1 -24.7 $y_ptap
mark vss metal1 [expr {-$ring_x}] 0
mark vbp metal3 [expr {-$t_vbp}] $ring_top
mark vcp metal3 $t_vcp $ring_top
mark clk metal3 0 $ring_top
mark cmp metal3 15.495 $ring_top
mark en metal2 [expr {-$ring_x}] $track(en)
mark inp metal3 [expr {-$t_inp}] 0
mark inn metal3 $t_inp 0

select top cell
units microns
puts "mb_comparator bounding box (um): [box values]"

cd build/layout
foreach view [glob -nocomplain mb_comparator*.mag] { file delete $view }
save mb_comparator
gds write mb_comparator
quit -noprompt
