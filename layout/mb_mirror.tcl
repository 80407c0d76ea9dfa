# mb_mirror layout: output mirror with steered cascodes and nine switched groups (cells/mb_mirror.spice)

drc off
snap internal
cd build/layout

# Start from empty cells, since load would read a previous run's views
foreach view [glob -nocomplain mb_mirror.mag mb_mirror_*.mag] { file delete $view }

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# horizontal and vertical wires of half width h
proc hwire {layer x1 x2 y h} { rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}] }
proc vwire {layer x y1 y2 h} { rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2 }

proc pin {name layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
}

# Tap ring on the centre line x1 y1 x2 y2, with li and m1 over its full length
proc ring {x1 y1 x2 y2 tap cont} {
    foreach {layer h} [list $tap 0.205 $cont 0.085 li 0.17 mcon 0.085 m1 0.17] {
        rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]
        rect $layer [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
        rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]
        rect $layer [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    }
}

# N-tap strip on li alone, so that the gate bands can cross it on m1
proc strip {x1 x2 y} {
    foreach {layer h} {nsd 0.205 nsc 0.085 li 0.17} {
        rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
    }
}

# One kit device in its own cell, centred on the cell origin
proc device {name type params} {
    load mb_mirror_$name
    sky130::sky130_fd_pr__${type}_draw [dict merge [sky130::sky130_fd_pr__${type}_defaults] $params {guard 0}]
    save mb_mirror_$name
}

proc place {name x y {orient 0}} {
    getcell mb_mirror_$name $orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

# device cells
device array    pfet_01v8_lvt {w 10 l 6.66 nf 10}
device cas      pfet_01v8_lvt {w 12 l 2 nf 2}
device groupcas pfet_01v8_lvt {w 12 l 2 nf 18}
device source   pfet_01v8_lvt {w 5 l 0.35 nf 4}
device joinp    pfet_01v8_lvt {w 5 l 2 nf 4}
device joinn    nfet_01v8_lvt {w 5 l 0.5 nf 4}
device pullup   pfet_01v8 {w 1 l 0.5 nf 1}
device pswitch  pfet_01v8 {w 1 l 0.5 nf 4}
device nswitch  nfet_01v8 {w 1 l 0.5 nf 2}
device kick     pfet_01v8_lvt {w 0.42 l 20 nf 1}
device pbias    pfet_01v8_lvt {w 0.5 l 16 nf 1}
device nbsrc    pfet_01v8_lvt {w 2 l 5 nf 1}
device island   nfet_01v8_lvt {w 4 l 2 nf 4}
device ncas     nfet_01v8_lvt {w 16 l 2 nf 1}
device psink    nfet_01v8_lvt {w 2 l 6 nf 1}
device nbias    nfet_01v8_lvt {w 0.42 l 20 nf 1}

load mb_mirror
snap internal

# Floorplan rows (um), bottom to top: NMOS side at -11.8 and -16.3 in its own
# p-tap ring, then one n-well holding the two cascode rows at 0.9 and 15.3
# and the matched array from 28.3 up in rows 11.6 apart. Only the array's own
# nets cross the array.
set yN1 -11.8
set yN2 -16.3
set yP1 0.9
set yS1 8.1
set yP2 15.3
set yS2 22.5
set yRow1 28.3
set rowPitch 11.6
set pitch 6.95

# Matched array, top row first. One letter a finger: d the diode (xpdiode),
# c the calibrated copy (xout), 1 to 9 the groups xlna1 to xlna9, x a dummy.
# The two fingers of a unit share a drain strip. Each device is made of units
# that pair up point-symmetrically about the array centre.
set table {
    "x 11 22 33 44 x"
    "x 55 66 77 88 x"
    "x 99 11 22 33 x"
    "x 44 55 66 77 x"
    "x 88 dd cc 99 x"
    "x dd cc cc dd x"
    "x 99 cc dd 88 x"
    "x 77 66 55 44 x"
    "x 33 22 11 99 x"
    "x 88 77 66 55 x"
    "x 44 33 22 11 x"
}

proc gate_net {letter} {
    if {$letter eq "x"} { return vdd }
    if {$letter eq "d" || $letter eq "c"} { return pgate }
    return plna
}

proc drain_net {letter} {
    switch -- $letter {
        x { return vdd }
        d { return pgate }
        c { return out_drain }
        default { return lna_drain }
    }
}

# rows from the bottom, one letter a finger
set rows [llength $table]
set fingers {}
foreach line [lreverse $table] {
    set row [split [string map {" " ""} $line] ""]
    if {[llength $row] != 10 || [lindex $row 0] ne "x" || [lindex $row end] ne "x"} {
        error "array row '$line' needs ten fingers with a dummy at each end"
    }
    foreach k {1 3 5 7} {
        if {[lindex $row $k] ne [lindex $row [expr {$k + 1}]]} {
            error "array row '$line' splits a unit between two devices"
        }
    }
    lappend fingers $row
}

# centroid check
set yCentre [expr {$yRow1 + ($rows - 1) * $rowPitch / 2.0}]
set sums [dict create]
for {set r 0} {$r < $rows} {incr r} {
    for {set i 0} {$i < 10} {incr i} {
        set letter [lindex $fingers $r $i]
        if {$letter eq "x"} continue
        dict update sums $letter entry {
            if {![info exists entry]} { set entry {0 0.0 0.0} }
            lassign $entry n sx sy
            set entry [list [incr n] [expr {$sx + ($i - 4.5) * $pitch}] [expr {$sy + $yRow1 + $r * $rowPitch}]]
        }
    }
}
dict for {letter entry} $sums {
    lassign $entry n sx sy
    if {abs($sx / $n) > 0.001 || abs($sy / $n - $yCentre) > 0.001} {
        error "device $letter is off the array centre"
    }
}

# m2 track offsets in a row and m3 trunks through the array
set track [dict create vdd 0.0 lna_drain 2.5 out_drain -2.5 pgate -4.0]
set trunk [dict create pgate 0.0 out_drain 12.9 lna_drain -9.5 plna 27.5]
set reach [dict create pgate 0.0 out_drain 0.0 lna_drain 0.0 plna 0.0]

proc strip_x {i} { return [expr {($i - 5) * $::pitch}] }

for {set r 0} {$r < $rows} {incr r} {
    set y [expr {$yRow1 + $r * $rowPitch}]
    set row [lindex $fingers $r]
    place array 0 $y

    # drains by net, sources and outer strips on vdd
    set strips [dict create vdd [list [strip_x 0] [strip_x 10]]]
    foreach i {1 3 5 7 9} { dict lappend strips vdd [strip_x $i] }
    foreach k {1 2 3 4} {
        dict lappend strips [drain_net [lindex $row [expr {2 * $k}]]] [strip_x [expr {2 * $k}]]
    }
    dict for {net xs} $strips {
        set yt [expr {$y + [dict get $track $net]}]
        foreach x $xs { via1 $x $yt }
        if {$net eq "vdd"} {
            hwire m2 -36.0 36.0 $yt 0.3
            via1 -36.0 $yt
            via1 36.0 $yt
        } else {
            set xt [dict get $trunk $net]
            lappend xs $xt
            hwire m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.19}] [expr {[tcl::mathfunc::max {*}$xs] + 0.19}] $yt 0.3
            via2 $xt $yt
            dict set reach $net [expr {max([dict get $reach $net], $yt)}]
        }
    }

    # dummy gates to the nearest source strip
    for {set i 0} {$i < 10} {incr i} {
        if {[lindex $row $i] ne "x"} continue
        if {$i % 2} {
            set xs [strip_x $i]
            rect m1 [expr {$xs - 0.025}] [expr {$y + 4.8}] [expr {$xs + 0.45}] [expr {$y + 5.435}]
        } else {
            set xs [strip_x [expr {$i + 1}]]
            rect m1 [expr {$xs - 0.45}] [expr {$y + 4.8}] [expr {$xs + 0.025}] [expr {$y + 5.435}]
        }
    }
}

# Gate bands between the rows. A band carries pgate where both of its rows hold
# diode or copy fingers and plna elsewhere, and a tab joins it to the gate bar
# of every finger on its net. A finger has a gate bar at each end, so one band
# of its net above or below it is enough.
set served [lrepeat $rows [lrepeat 10 0]]
for {set r 0} {$r < $rows - 1} {incr r} {
    set y [expr {$yRow1 + $r * $rowPitch}]
    set lower [lindex $fingers $r]
    set upper [lindex $fingers [expr {$r + 1}]]
    if {[lsearch -regexp $lower {[dc]}] >= 0 && [lsearch -regexp $upper {[dc]}] >= 0} {
        set net pgate
    } else {
        set net plna
    }
    strip -36.0 36.0 [expr {$y + 5.8}]
    rect m1 -28.0 [expr {$y + 5.575}] 28.0 [expr {$y + 6.025}]
    stack [dict get $trunk $net] [expr {$y + 5.8}]
    dict set reach $net [expr {max([dict get $reach $net], $y + 5.8)}]
    for {set i 1} {$i < 9} {incr i} {
        set x1 [expr {[strip_x $i] + 0.165}]
        set x2 [expr {[strip_x [expr {$i + 1}]] - 0.165}]
        if {[gate_net [lindex $lower $i]] eq $net} {
            rect m1 $x1 [expr {$y + 5.205}] $x2 [expr {$y + 5.6}]
            lset served $r $i 1
        }
        if {[gate_net [lindex $upper $i]] eq $net} {
            rect m1 $x1 [expr {$y + 6.0}] $x2 [expr {$y + 6.395}]
            lset served [expr {$r + 1}] $i 1
        }
    }
}
for {set r 0} {$r < $rows} {incr r} {
    for {set i 0} {$i < 10} {incr i} {
        if {[lindex $fingers $r $i] ne "x" && ![lindex $served $r $i]} {
            error "finger $i of array row $r has no gate band on its net"
        }
    }
}
set yTop [expr {$yRow1 + ($rows - 1) * $rowPitch + 5.8}]

# Trunks down to the cascode rows, pgate on to the NMOS cascode
vwire m3 0 [expr {$yN2 - 1.345}] [expr {[dict get $reach pgate] + 0.19}] 0.2
vwire m3 12.9 [expr {$yP1 - 0.19}] [expr {[dict get $reach out_drain] + 0.19}] 0.2
vwire m3 -9.5 [expr {$yP2 - 3.25 + 1.2 - 0.19}] [expr {[dict get $reach lna_drain] + 0.19}] 0.5
vwire m3 27.5 [expr {$yN1 + 0.4 - 0.19}] [expr {[dict get $reach plna] + 0.19}] 0.2

# n-well, its tap ring and the strips between the cascode rows
rect nwell -36.6 -7.1 36.6 [expr {$yTop + 0.6}]
ring -36.0 -6.5 36.0 $yTop nsd nsc
ring -36.0 $yS1 36.0 $yS1 nsd nsc
ring -36.0 $yS2 36.0 $yS2 nsd nsc

# Upper cascode row: bias stack, source switches and the groups' output cascode
set xk -23.0
set yk1 [expr {$yP2 + 4.5}]
set yk2 [expr {$yP2 + 2.0}]
set yb [expr {$yP2 - 0.5}]
set ys [expr {$yP2 - 3.5}]
place kick $xk $yk1
place kick $xk $yk2
place pbias $xk $yb
place nbsrc -16.0 $ys

# pbias gates and diode drain, its line on to the steering column at x 21
vwire m1 $xk [expr {$yb - 0.685}] [expr {$yP2 + 6.44}] 0.2
rect m1 -15.1 [expr {$yb - 0.2}] -14.74 [expr {$yb + 0.685}]
via1 -14.855 $yb
hwire m2 -35.2 21.0 $yb 0.3
via2 -35.2 $yb

# kick node between the two long devices
hwire m1 -12.97 -12.25 $yk1 0.15
hwire m1 -12.97 -12.25 $yk2 0.15
vwire m1 -12.4 [expr {$yk2 - 0.15}] [expr {$yk1 + 0.15}] 0.15

# supply strips to the ring
hwire m1 -36.0 -33.03 $yk1 0.15
hwire m1 -36.0 -31.03 $yb 0.15
hwire m1 -36.0 -18.53 $ys 0.15

# nbias from the kick stack and the nbias source
via1 -33.145 $yk2
hwire m2 -34.3 -33.145 $yk2 0.3
via1 -13.355 $ys
hwire m2 -34.3 -13.355 $ys 0.3
via2 -34.3 $yk2
via2 -34.3 $ys

# pgate to the nbias source gate
set yg [expr {$ys - 2.2}]
via2 0 $yg
hwire m2 -16.0 0 $yg 0.3
via1 -16.0 $yg
vwire m1 -16.0 $yg [expr {$ys - 1.205}] 0.15

# pbias_lna diode under the stack, its drain down to the twin's gate bar
set xbl -25.5
set ybl [expr {$yS1 + 1.2}]
place pbias $xbl $ybl
rect m1 [expr {$xbl + 7.9}] [expr {$ybl - 0.2}] [expr {$xbl + 8.26}] [expr {$ybl + 0.685}]
hwire m1 -36.0 [expr {$xbl - 8.03}] $ybl 0.15
via1 [expr {$xbl + 8.145}] $ybl
vwire m2 [expr {$xbl + 8.145}] [expr {$yP1 + 6.32}] $ybl 0.16
via1 [expr {$xbl + 8.145}] [expr {$yP1 + 6.32}]

# Source switches, lna_on above lna_park. Each has lna_drain on strips 0, 2
# and 4, 1.2 above its centre, and its output on strips 1 and 3, 1.2 below.
set xsw -9.5
set yon [expr {$yP2 + 3.25}]
set ypark [expr {$yP2 - 3.25}]
place source $xsw $yon
place source $xsw $ypark
foreach yc [list $yon $ypark] {
    foreach dx {-1.28 0 1.28} { via1 [expr {$xsw + $dx}] [expr {$yc + 1.2}] }
    foreach dx {-0.64 0.64} { via1 [expr {$xsw + $dx}] [expr {$yc - 1.2}] }
    hwire m2 [expr {$xsw - 1.44}] [expr {$xsw + 1.44}] [expr {$yc + 1.2}] 0.3
    via2 [expr {$xsw - 0.3}] [expr {$yc + 1.2}]
    via2 [expr {$xsw + 0.3}] [expr {$yc + 1.2}]
}

# gate straps on both ends, as a lone bar of this short gate is under the m1 area rule
foreach yc [list $yon $ypark] {
    rect m1 [expr {$xsw - 1.115}] [expr {$yc + 2.705}] [expr {$xsw + 1.115}] [expr {$yc + 2.935}]
    rect m1 [expr {$xsw - 1.115}] [expr {$yc - 2.935}] [expr {$xsw + 1.115}] [expr {$yc - 2.705}]
}

# Vias of an 18-finger cascode at x: its source strips (odd) to the bar at
# ysource, its drain strips (even) to the bar at ydrain
proc strap_groupcas {x ysource ydrain} {
    for {set j 0} {$j <= 18} {incr j} {
        set xj [expr {$x + ($j - 9) * 2.29}]
        if {$j % 2} { via1 $xj $ysource } else { via1 $xj $ydrain }
    }
}

# Groups' output cascode: lna_out on the odd strips, iout on the even ones
set xgc 14.4
set ylo [expr {$yon - 1.2}]
set yio [expr {$yP2 - 2.5}]
place groupcas $xgc $yP2
strap_groupcas $xgc $ylo $yio
hwire m2 [expr {$xsw - 0.8}] [expr {$xgc + 18.48}] $ylo 0.3
hwire m2 [expr {$xgc - 20.77}] [expr {$xgc + 20.77}] $yio 0.3

# its gates on pbias_lna along the top bars, from the twin's bar below
rect m1 -7.16 [expr {$yP2 + 6.205}] [expr {$xgc + 20.445}] [expr {$yP2 + 6.435}]
stack -7.0 [expr {$yP1 + 6.32}]
vwire m3 -7.0 [expr {$yP1 + 6.32}] [expr {$yP2 + 6.32}] 0.2
stack -7.0 [expr {$yP2 + 6.32}]

# Lower cascode row: the groups' twin to vss, the steering cascodes and switches
set xtw -14.2
set ytw [expr {$yP1 + 3.0}]
set yvss [expr {$yP1 - 3.0}]
place groupcas $xtw $yP1
strap_groupcas $xtw $ytw $yvss
hwire m2 [expr {$xtw - 18.48}] [expr {$xtw + 18.48}] $ytw 0.3
hwire m2 [expr {$xtw - 20.77}] [expr {$xtw + 20.77}] $yvss 0.3

# lna_twin from the park switch
vwire m3 $xsw [expr {$ytw - 0.19}] [expr {$ypark - 1.01}] 0.5
foreach yc [list $ytw [expr {$ypark - 1.2}]] {
    via2 [expr {$xsw - 0.3}] $yc
    via2 [expr {$xsw + 0.3}] $yc
}
hwire m2 [expr {$xsw - 0.8}] [expr {$xsw + 0.8}] [expr {$ypark - 1.2}] 0.3

# twin drains to the p-tap ring
vwire m3 -20.0 -8.19 [expr {$yvss + 0.19}] 0.5
foreach x {-20.3 -19.7} {
    via2 $x $yvss
    stack $x -8.0
}

# twin gates, the pbias_lna bar
rect m1 [expr {$xtw - 20.445}] [expr {$yP1 + 6.205}] [expr {$xtw + 20.445}] [expr {$yP1 + 6.435}]

# Steering cascodes, output at xo and sense at xsn. The copy's drain reaches
# both sources on m2 along the row centre.
set xo 10.2
set xsn 15.6
set yd [expr {$yP1 + 3.0}]
place cas $xo $yP1
place cas $xsn $yP1
via1 $xo $yP1
via1 $xsn $yP1
hwire m2 $xo $xsn $yP1 0.15
via2 12.9 $yP1
foreach x [list $xo $xsn] {
    via1 [expr {$x - 2.29}] $yd
    via1 [expr {$x + 2.29}] $yd
    hwire m2 [expr {$x - 2.45}] [expr {$x + 2.45}] $yd 0.3
    rect m1 [expr {$x - 2.125}] [expr {$yP1 + 6.205}] [expr {$x + 2.125}] [expr {$yP1 + 6.435}]
}
via2 $xsn $yd
vwire m3 $xsn [expr {$yd - 0.19}] [expr {$yd + 2.0}] 0.2
# iout strap via
via2 $xo $yd
vwire m3 $xo [expr {$yd - 0.19}] [expr {$yio + 0.19}] 0.2
via2 $xo $yio

# Steering column: sense_gate, pbias and out_gate on m3 at xs - 0.79, xs and
# xs + 0.79, done and doneb at xs + 2.4 and xs + 3.2, from the NMOS pair up to
# the PMOS switches. pbias arrives on m2 from its diode.
set xs 21.0
set ysw [expr {$yP1 + 3.5}]
set xsg [expr {$xs - 0.79}]
set xog [expr {$xs + 0.79}]
set xdone [expr {$xs + 2.4}]
set xdoneb [expr {$xs + 3.2}]
set ysg [expr {$yP1 + 6.32}]
set yog [expr {$yP1 + 5.7}]
vwire m3 $xsg $yN2 [expr {$ysg + 0.19}] 0.2
vwire m3 $xs $yN2 [expr {$yb + 0.19}] 0.2
vwire m3 $xog $yN2 [expr {$yog + 0.19}] 0.2
vwire m3 $xdone [expr {$yN2 - 1.3}] [expr {$ysw - 1.4}] 0.2
vwire m3 $xdoneb [expr {$yN2 + 1.3}] [expr {$ysw + 1.4}] 0.2
via2 $xs $yb

# cascode gates to the column: sense_gate on m2 at the bar, out_gate on m2 below it
via1 [expr {$xsn + 1.9}] $ysg
hwire m2 [expr {$xsn + 1.9}] $xsg $ysg 0.15
via2 $xsg $ysg
set xf [expr {$xo + 1.145}]
via1 $xf $yog
rect m1 [expr {$xf - 0.16}] $yog [expr {$xf + 0.16}] [expr {$yP1 + 6.3}]
hwire m2 $xf $xog $yog 0.15
via2 $xog $yog

# PMOS switches: vdd | sense_off | sense_gate | sense_pass_p | pbias | out_pass_p | out_gate | out_off | vdd
place pswitch $xs $ysw
foreach x [list $xsg $xs $xog] { stack $x $ysw }
hwire m1 [expr {$xs - 2.75}] [expr {$xs - 1.58}] $ysw 0.15
vwire m1 [expr {$xs - 2.6}] [expr {$ysw - 0.15}] $yS1 0.15
hwire m1 [expr {$xs + 1.58}] 36.0 $ysw 0.15

# doneb comb over the top pads of sense_off and out_pass_p
foreach dx {-1.185 0.395} {
    vwire m1 [expr {$xs + $dx}] [expr {$ysw + 0.8}] [expr {$ysw + 1.55}] 0.115
}
hwire m1 [expr {$xs - 1.3}] [expr {$xdoneb + 0.16}] [expr {$ysw + 1.4}] 0.15
stack $xdoneb [expr {$ysw + 1.4}]

# done comb under the bottom pads of sense_pass_p and out_off
foreach dx {-0.395 1.185} {
    vwire m1 [expr {$xs + $dx}] [expr {$ysw - 1.55}] [expr {$ysw - 0.8}] 0.115
}
hwire m1 [expr {$xs - 0.51}] [expr {$xdone + 0.16}] [expr {$ysw - 1.4}] 0.15
stack $xdone [expr {$ysw - 1.4}]

# plna pull-up, vdd on its right strip
set xpu 32.5
set ypu [expr {$yP1 + 5.1}]
place pullup $xpu $ypu
hwire m1 [expr {$xpu + 0.395}] 36.0 $ypu 0.15
via1 [expr {$xpu - 0.395}] $ypu
hwire m2 27.5 [expr {$xpu - 0.395}] $ypu 0.15
via2 27.5 $ypu
rect m1 [expr {$xpu - 0.23}] [expr {$ypu + 0.705}] [expr {$xpu + 0.23}] [expr {$ypu + 0.935}]

# Join switch, plna on strips 0, 2 and 4 and pgate on 1 and 3 of each half.
# pgate comes from the spine between the two wells and drops on m3 at 31.
set xj 29.2
set yjp [expr {$yP1 - 3.3}]
set yjn -12.6
place joinp $xj $yjp
foreach dx {-4.58 0 4.58} { via1 [expr {$xj + $dx}] [expr {$yjp + 1.2}] }
foreach dx {-2.29 2.29} { via1 [expr {$xj + $dx}] [expr {$yjp - 1.2}] }
hwire m2 [expr {$xj - 4.74}] [expr {$xj + 4.74}] [expr {$yjp + 1.2}] 0.3
hwire m2 [expr {$xj - 2.45}] [expr {$xj + 2.45}] [expr {$yjp - 1.2}] 0.3
via2 27.5 [expr {$yjp + 1.2}]
via2 31.0 [expr {$yjp - 1.2}]
rect m1 [expr {$xj - 4.415}] [expr {$yjp + 2.705}] [expr {$xj + 4.415}] [expr {$yjp + 2.935}]

set xjn 30.0
place joinn $xjn $yjn
foreach dx {-1.58 0 1.58} { via1 [expr {$xjn + $dx}] [expr {$yjn + 1.2}] }
foreach dx {-0.79 0.79} { via1 [expr {$xjn + $dx}] [expr {$yjn - 1.2}] }
hwire m2 27.31 [expr {$xjn + 1.74}] [expr {$yjn + 1.2}] 0.3
hwire m2 [expr {$xjn - 0.95}] 31.19 [expr {$yjn - 1.2}] 0.3
via2 27.5 [expr {$yjn + 1.2}]
via2 31.0 [expr {$yjn - 1.2}]
rect m1 [expr {$xjn - 1.415}] [expr {$yjn + 2.66}] [expr {$xjn + 1.415}] [expr {$yjn + 2.89}]

set ypg -7.25
via2 0 $ypg
hwire m2 0 31.19 $ypg 0.3
via2 31.0 $ypg
vwire m3 31.0 [expr {$yjn - 1.39}] [expr {$yjp - 1.01}] 0.2

# NMOS input mirror: D B B D | D A C D | D B B D
# Every island has a dummy at each end and two fingers on a shared drain, so
# the diode A with its cascode C sees the same neighbours as each unit B.
set xi 10.05
place island [expr {-$xi}] $yN1
place island 0 $yN1
place island $xi $yN1

# dummy gates to their outer strips, vss in the side islands and itrim in the middle one
foreach x0 [list [expr {-$xi}] 0 $xi] {
    rect m1 [expr {$x0 - 4.695}] [expr {$yN1 - 2.39}] [expr {$x0 - 4.265}] [expr {$yN1 - 1.8}]
    rect m1 [expr {$x0 + 4.265}] [expr {$yN1 - 2.39}] [expr {$x0 + 4.695}] [expr {$yN1 - 1.8}]
}

# itrim bar on the top pads of the diode and the units, clear of the cascode's pad
rect m1 -30.15 [expr {$yN1 + 2.6}] 12.175 [expr {$yN1 + 2.9}]
foreach x0 [list [expr {-$xi}] $xi] {
    rect m1 [expr {$x0 - 2.125}] [expr {$yN1 + 2.16}] [expr {$x0 + 2.125}] [expr {$yN1 + 2.9}]
}
rect m1 -2.125 [expr {$yN1 + 2.16}] -0.165 [expr {$yN1 + 2.9}]

# diode cascode drain to itrim
via1 2.29 $yN1
via1 4.58 $yN1
hwire m2 2.29 4.58 $yN1 0.16
via2 3.435 $yN1
vwire m3 3.435 $yN1 [expr {$yN1 + 2.75}] 0.2
stack 3.435 [expr {$yN1 + 2.75}]

# diode cascode gate to nbias, under the row
vwire m1 1.145 [expr {$yN1 - 2.95}] [expr {$yN1 - 2.2}] 0.115
hwire m1 -9.9 1.26 [expr {$yN1 - 2.8}] 0.15
vwire m1 -9.75 $yN2 [expr {$yN1 - 2.8}] 0.15

# vss track, ending short of the join switch
hwire m2 -36.0 16.0 [expr {$yN1 + 0.8}] 0.3
foreach x {-36.0 -17.855 -14.63 -12.34 -7.76 -5.47 -4.58 -2.29 5.47 7.76 12.34 14.63} {
    via1 $x [expr {$yN1 + 0.8}]
}

# fold from the unit drains to the cascode source
hwire m2 [expr {-$xi}] $xi [expr {$yN1 - 0.8}] 0.3
foreach x [list [expr {-$xi}] $xi] { via1 $x [expr {$yN1 - 0.8}] }
foreach x {-5.025 5.025} {
    vwire m2 $x [expr {$yN2 + 1.145}] [expr {$yN1 - 0.8}] 0.2
    via1 $x [expr {$yN2 + 1.145}]
}

# pbias sink beside the mirror, its gate on the itrim bar
place psink -21.0 $yN1
vwire m1 -21.0 [expr {$yN1 + 1.16}] [expr {$yN1 + 2.9}] 0.15
via1 -24.145 [expr {$yN1 - 0.8}]
hwire m2 -35.2 -24.145 [expr {$yN1 - 0.8}] 0.3
via2 -35.2 [expr {$yN1 - 0.8}]

# pbias_lna sink left of it, drain up to the twin's gate bar
set xsl -30.0
place psink $xsl $yN1
vwire m1 $xsl [expr {$yN1 + 1.16}] [expr {$yN1 + 2.9}] 0.15
via1 [expr {$xsl - 3.145}] [expr {$yN1 + 0.8}]
stack [expr {$xsl + 3.145}] $yN1
vwire m3 [expr {$xsl + 3.145}] $yN1 [expr {$yP1 + 6.32}] 0.2
stack [expr {$xsl + 3.145}] [expr {$yP1 + 6.32}]

# NMOS cascode on its side, drain to the pgate spine
place ncas 0 $yN2 90
stack 0 [expr {$yN2 - 1.145}]

# nbias diode, its drain on the cascode gate
place nbias -19.645 $yN2
rect m1 -9.615 [expr {$yN2 - 0.15}] -8.16 [expr {$yN2 + 0.15}]
rect m1 -10.0 [expr {$yN2 - 0.6}] -9.385 [expr {$yN2 + 0.6}]
via1 -9.75 $yN2
vwire m2 -9.75 [expr {$yN2 - 1.5}] $yN2 0.2
hwire m2 -34.3 -9.75 [expr {$yN2 - 1.5}] 0.3
via2 -34.3 [expr {$yN2 - 1.5}]
hwire m1 -36.0 -29.675 $yN2 0.15

# NMOS pass pair: sense_gate | sense_pass_n | pbias | out_pass_n | out_gate
place nswitch $xs $yN2
foreach x [list $xsg $xs $xog] { stack $x $yN2 }
vwire m1 [expr {$xs - 0.395}] [expr {$yN2 + 0.75}] [expr {$yN2 + 1.3}] 0.115
via1 [expr {$xs - 0.395}] [expr {$yN2 + 1.3}]
hwire m2 [expr {$xs - 0.395}] $xdoneb [expr {$yN2 + 1.3}] 0.15
via2 $xdoneb [expr {$yN2 + 1.3}]
vwire m1 [expr {$xs + 0.395}] [expr {$yN2 - 1.3}] [expr {$yN2 - 0.75}] 0.115
via1 [expr {$xs + 0.395}] [expr {$yN2 - 1.3}]
hwire m2 [expr {$xs + 0.395}] $xdone [expr {$yN2 - 1.3}] 0.15
via2 $xdone [expr {$yN2 - 1.3}]

# bias spines on the left edge
vwire m3 -34.3 [expr {$yN2 - 1.5}] $yk2 0.2
vwire m3 -35.2 [expr {$yN1 - 0.8}] $yb 0.2

# substrate tap ring
ring -36.0 -18.9 36.0 -8.0 psd psc

# ports
pin vdd m1 0 $yTop
pin vss m1 0 -18.9
pin itrim m1 -6.0 [expr {$yN1 + 2.75}]
pin done m3 $xdone -3.0
pin doneb m3 $xdoneb -2.0
pin rsense m3 $xsn [expr {$yd + 1.8}]
pin iout m3 $xo [expr {$yd + 4.0}]
pin lna_range m1 $xpu [expr {$ypu + 0.82}]
pin lna_join m1 $xjn [expr {$yjn + 2.775}]
pin lna_joinb m1 $xj [expr {$yjp + 2.82}]
pin lna_on m1 $xsw [expr {$ypark - 2.82}]
pin lna_onb m1 $xsw [expr {$yon + 2.82}]

# inner nets
rect m1 -0.115 [expr {$yN1 + 1.2}] 0.115 [expr {$yN1 + 1.8}]
pin ndiode_drain m1 0 [expr {$yN1 + 1.5}]
pin fold m2 0 [expr {$yN1 - 0.8}]
pin pgate m3 0 [expr {$yP2 - 4.0}]
pin nbias m3 -34.3 0
pin pbias m3 $xs -4.0
pin pbias_lna m3 -7.0 $yS1
pin out_drain m3 12.9 [expr {$yS2 - 1.0}]
pin sense_gate m3 $xsg -4.0
pin out_gate m3 $xog -4.0
pin kick m1 -12.4 [expr {$yP2 + 3.0}]
pin plna m3 27.5 [expr {$yS2 - 1.0}]
pin lna_drain m3 $xsw [expr {$yS2 - 1.0}]
pin lna_out m2 [expr {$xgc + 4.0}] $ylo
pin lna_twin m3 $xsw [expr {$ytw + 2.0}]

save mb_mirror
gds write mb_mirror
quit -noprompt
