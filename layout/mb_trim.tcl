# mb_trim layout: binary-weighted PMOS trim array (cells/mb_trim.spice)

# Coordinates are in um. The source array is painted, the cascodes and switches come
# from the kit's generators. Horizontal wires are metal2, vertical joins metal3.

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

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc mark {name layer x y} {
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $name center $layer
}

# Contact strip on diffusion or poly: cut area x0 y0 x1 y1, with li, mcon and metal1
# grown along its length as the generator draws them
proc contact {type x0 y0 x1 y1} {
    if {($x1 - $x0) >= ($y1 - $y0)} {
        lassign {0.08 0 0.06 0.03} lx ly mx my
    } else {
        lassign {0 0.08 0.03 0.06} lx ly mx my
    }
    rect $type $x0 $y0 $x1 $y1
    rect li [expr {$x0 - $lx}] [expr {$y0 - $ly}] [expr {$x1 + $lx}] [expr {$y1 + $ly}]
    rect mcon $x0 $y0 $x1 $y1
    rect m1 [expr {$x0 - $mx}] [expr {$y0 - $my}] [expr {$x1 + $mx}] [expr {$y1 + $my}]
}

# contact row across a slice x0..x1 at height y
proc diff_contact {x0 x1 y} {
    contact pdc [expr {$x0 + 0.06}] [expr {$y - 0.085}] [expr {$x1 - 0.06}] [expr {$y + 0.085}]
}

# Tap ring on the centre line x0 y0 x1 y1, tap, li and metal1 0.29 wide
proc ring {x0 y0 x1 y1} {
    foreach layer {nsd li m1} {
        rect $layer [expr {$x0 - 0.145}] [expr {$y0 - 0.145}] [expr {$x1 + 0.145}] [expr {$y0 + 0.145}]
        rect $layer [expr {$x0 - 0.145}] [expr {$y1 - 0.145}] [expr {$x1 + 0.145}] [expr {$y1 + 0.145}]
        rect $layer [expr {$x0 - 0.145}] [expr {$y0 - 0.145}] [expr {$x0 + 0.145}] [expr {$y1 + 0.145}]
        rect $layer [expr {$x1 - 0.145}] [expr {$y0 - 0.145}] [expr {$x1 + 0.145}] [expr {$y1 + 0.145}]
    }
    foreach layer {nsc mcon} {
        rect $layer [expr {$x0 + 0.3}] [expr {$y0 - 0.085}] [expr {$x1 - 0.3}] [expr {$y0 + 0.085}]
        rect $layer [expr {$x0 + 0.3}] [expr {$y1 - 0.085}] [expr {$x1 - 0.3}] [expr {$y1 + 0.085}]
        rect $layer [expr {$x0 - 0.085}] [expr {$y0 + 0.3}] [expr {$x0 + 0.085}] [expr {$y1 - 0.3}]
        rect $layer [expr {$x1 - 0.085}] [expr {$y0 + 0.3}] [expr {$x1 + 0.085}] [expr {$y1 - 0.3}]
    }
}

# Tap strips with tap, licon and li only, so that metal1 may cross them. Their li
# runs on to the ring.
proc htap {x0 x1 y} {
    rect nsd $x0 [expr {$y - 0.3}] $x1 [expr {$y + 0.3}]
    rect nsc [expr {$x0 + 0.3}] [expr {$y - 0.085}] [expr {$x1 - 0.3}] [expr {$y + 0.085}]
    rect li $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
}

proc vtap {x y0 y1} {
    rect nsd [expr {$x - 0.145}] $y0 [expr {$x + 0.145}] $y1
    rect nsc [expr {$x - 0.085}] [expr {$y0 + 0.3}] [expr {$x + 0.085}] [expr {$y1 - 0.3}]
    rect li [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
}

# Kit devices, each in its own cell placed by its centre. With only a bottom gate
# contact the generator's channel sits 0.18 um above the cell origin.
set parts mb_trim_parts
proc device {name params x y} {
    global parts
    load mb_trim_$name
    sky130::sky130_fd_pr__pfet_01v8_draw [dict merge [sky130::sky130_fd_pr__pfet_01v8_defaults] \
        $params {guard 0 topc 0 botc 1}]
    load $parts
    box values 0 0 0 0
    getcell mb_trim_$name child 0 0 parent [on_grid $x]um [on_grid [expr {$y - 0.18}]]um
}

load $parts

#----------------------------------------------------------------
# Source array
#----------------------------------------------------------------

# Slice columns: end dummy, eight 20 um slices, end dummy
set pitch 20.6
set slice_x0 {}
for {set i 0} {$i < 8} {incr i} { lappend slice_x0 [expr {6.6 + $i * $pitch}] }
set dummy_x0 {4.0 171.4}
set plate_x0 2.5
set plate_x1 174.4
set vbp_x 1.5

set slice_map {
    {7 6 7 5 7 6 7 6}
    {7 5 7 3 4 7 6 7}
    {7 6 7 4 l 7 5 7}
    {6 7 6 7 5 7 6 7}
}

# Row pairs, bottom to top: drain, plate, shared source, plate, drain
#   name      diff_y0 diff_y1 lower_plate     source upper_plate     lower_drain upper_drain
set pairs {
    lower  6.4  27.58  {6.69 16.69}   16.99  {17.29 27.29}   6.545  27.435
    upper  32.7 53.88  {32.99 42.99}  43.29  {43.59 53.59}   32.845 53.735
}

# Bit line tracks in each channel
array set line_y {
    bottom,7 5.7  bottom,6 5.0  bottom,5 4.3
    middle,7 28.4 middle,6 29.1 middle,5 29.8 middle,4 30.5 middle,3 31.2 middle,l 31.9
    top,7 54.6    top,6 55.3    top,5 56.0
}
array set track_x {7 175.0 6 175.8 5 176.6 4 177.4 3 178.2 l 179.0}

foreach {name y0 y1 lower source upper lower_drain upper_drain} $pairs {
    foreach x0 [concat $slice_x0 $dummy_x0] {
        set x1 [expr {$x0 + ($x0 in $dummy_x0 ? 2.0 : 20.0)}]
        rect pdiff $x0 $y0 $x1 $y1
        diff_contact $x0 $x1 $lower_drain
        diff_contact $x0 $x1 $source
        diff_contact $x0 $x1 $upper_drain
    }

    # vbp plates, contacted at both ends
    foreach plate [list $lower $upper] {
        lassign $plate py0 py1
        rect poly $plate_x0 $py0 $plate_x1 $py1
        set ym [expr {($py0 + $py1) / 2.0}]
        foreach {xp x_tie} {2.735 5.0 174.05 172.4} {
            contact pc [expr {$xp - 0.085}] [expr {$py0 + 0.3}] [expr {$xp + 0.085}] [expr {$py1 - 0.3}]
            hwire m1 [expr {min($xp, $x_tie) - 0.115}] [expr {max($xp, $x_tie) + 0.115}] $ym 0.15
        }
        hwire m1 [expr {$vbp_x - 0.16}] 2.735 $ym 0.15
        via1 $vbp_x $ym
    }

    # vdd source strip, clear of the end dummies
    hwire m1 6.3 171.1 $source 0.15

    # End dummies have drain, source and gate on vbp, so that LVS drops them.
    # A dummy with only its drain and source tied is kept as a device.
    foreach x0 $dummy_x0 {
        vwire m1 [expr {$x0 + 1.0}] [expr {$lower_drain - 0.1}] [expr {$upper_drain + 0.1}] 0.115
    }
}

# vbp track
vwire m2 $vbp_x 11.69 48.59 0.2

# The end dummies block the source strips from the ring, so a riser takes vdd up
set vdd_x 170.3
vwire m3 $vdd_x 0 60.4 0.2
foreach y {0 16.99 43.29 60.4} { stack $vdd_x $y }

# Drain stubs into the channels. Rows 1 and 2 share the middle channel, so their
# stubs sit at a quarter and three quarters of the slice.
set row_drains {
    0 53.735 top    10.0
    1 32.845 middle  5.0
    2 27.435 middle 15.0
    3 6.545  bottom 10.0
}
array set line_start {}
foreach {row y_drain channel offset} $row_drains {
    set bits [lindex $slice_map $row]
    for {set i 0} {$i < 8} {incr i} {
        set bit [lindex $bits $i]
        set x [expr {[lindex $slice_x0 $i] + $offset}]
        set y $line_y($channel,$bit)
        vwire m1 $x [expr {min($y, $y_drain)}] [expr {max($y, $y_drain)}] 0.115
        via1 $x $y
        set key $channel,$bit
        if {![info exists line_start($key)] || $x < $line_start($key)} { set line_start($key) $x }
    }
}
foreach key [array names line_start] {
    lassign [split $key ,] channel bit
    hwire m2 [expr {$line_start($key) - 0.16}] [expr {$track_x($bit) + 0.2}] $line_y($key) 0.15
    via2 $track_x($bit) $line_y($key)
}

# Tap strip along the middle channel. With the ring it keeps every slice within
# the 15 um latch-up distance of an n-tap.
htap 0 180.0 30.15

# Dummy rows, 2 um plates, every terminal on vdd
foreach {y0 plate_y0 plate_y1 y1} {0.9 1.19 3.19 3.48  56.7 56.99 58.99 59.28} {
    foreach x0 $slice_x0 {
        set x1 [expr {$x0 + 20.0}]
        rect pdiff $x0 $y0 $x1 $y1
        diff_contact $x0 $x1 [expr {$y0 + 0.145}]
        diff_contact $x0 $x1 [expr {$y1 - 0.145}]
    }
    set x_end [expr {[lindex $slice_x0 end] + 20.0}]
    rect poly $plate_x0 $plate_y0 [expr {$x_end + 0.2}] $plate_y1
    contact pc 2.65 [expr {$plate_y0 + 0.3}] 2.82 [expr {$plate_y1 - 0.3}]
    hwire m1 0 2.85 [expr {($plate_y0 + $plate_y1) / 2.0}] 0.15
    hwire m1 0 $x_end [expr {$y0 + 0.145}] 0.115
    hwire m1 0 $x_end [expr {$y1 - 0.145}] 0.115
}

#----------------------------------------------------------------
# Cascodes and steering switches
#----------------------------------------------------------------

# Kit devices in rows with their tops at a common height and gate contacts below.
# Neighbours in a chain share their end strip, chains are split by a gap or a tap.
# Each gate is carried down to its own line, and the lines run to the right edge.
proc place_row {row x top devices} {
    global strip stub
    set prev ""
    foreach item $devices {
        lassign $item name w l nf gate line nets
        if {$name eq "gap"} { set x [expr {$x + 0.4}]; set prev ""; continue }
        if {$name eq "tap"} {
            vtap [expr {$x + 0.45}] 23.8 60.255
            set x [expr {$x + 0.9}]
            set prev ""
            continue
        }
        if {$prev ne ""} { set x [expr {$x - 0.29}] }
        set width [expr {$nf * ($l + 0.29) + 0.29}]
        set xc [expr {$x + $width / 2.0}]
        device $name [list w $w l $l nf $nf] $xc [expr {$top - $w / 2.0}]
        for {set j 0} {$j <= $nf} {incr j} {
            set xs [expr {$xc + ($j - $nf / 2.0) * ($l + 0.29)}]
            set key $row,[lindex $nets $j]
            if {![info exists strip($key)] || $xs ni $strip($key)} { lappend strip($key) $xs }
        }
        set g0 [expr {$xc - ($nf - 1) / 2.0 * ($l + 0.29) - $l / 2.0 + 0.04}]
        set g1 [expr {$xc + ($nf - 1) / 2.0 * ($l + 0.29) + $l / 2.0 - 0.04}]
        set bar [expr {$top - $w - 0.32}]
        hwire m1 $g0 $g1 $bar 0.115
        vwire m1 $xc $line $bar 0.115
        via1 $xc $line
        lappend stub($gate,$line) $xc
        set x [expr {$x + $width}]
        set prev $name
    }
    return $x
}

# m2 level across the strips of a net, with extra points to reach
proc level {row net y {extra {}} {riser {}}} {
    global strip
    set xs $strip($row,$net)
    foreach xs_strip $xs {
        if {$riser ne ""} { vwire m1 $xs_strip $riser $y 0.115 }
        via1 $xs_strip $y
    }
    set all [lsort -real [concat $xs $extra]]
    hwire m2 [expr {[lindex $all 0] - 0.2}] [expr {[lindex $all end] + 0.2}] $y 0.15
}

#   name  w    l  nf gate    line  strips
set top_row {
    {c7   32   4  4  vcp     26.7  {c7 s7 c7 s7 c7}}
    {on7  32   1  4  codeb7  26.2  {c7 itrim c7 itrim c7}}
    {off7 32   1  4  code7   25.7  {c7 vss c7 vss c7}}
    {tap}
    {c6   32   4  2  vcp     26.7  {c6 s6 c6}}
    {on6  32   1  2  codeb6  25.2  {c6 itrim c6}}
    {off6 32   1  2  code6   24.7  {c6 vss c6}}
    {gap}
    {c5   32   4  1  vcp     26.7  {s5 c5}}
}
set lower_row {
    {c4   16   4  1  vcp     6.2   {s4 c4}}
    {on4  16   1  1  codeb4  5.7   {c4 itrim}}
    {gap}
    {off4 16   1  1  code4   5.2   {c4 vss}}
    {gap}
    {c3   8    4  1  vcp     6.2   {s3 c3}}
    {on3  8    1  1  codeb3  4.7   {c3 itrim}}
    {gap}
    {off3 8    1  1  code3   4.2   {c3 vss}}
}
set small_row {
    {on2  4    1  1  codeb2  6.7   {itrim c2}}
    {off2 4    1  1  code2   7.2   {c2 vss}}
    {gap}
    {on1  2    1  1  codeb1  7.7   {itrim c1}}
    {off1 2    1  1  code1   8.2   {c1 vss}}
    {gap}
    {on0  1    1  1  codeb0  8.7   {itrim c0}}
    {off0 1    1  1  code0   9.2   {c0 vss}}
    {gap}
    {onh  0.5  1  1  doneb   9.7   {itrim ch}}
    {offh 0.5  1  1  done    10.2  {ch vss}}
    {dump 0.5  1  1  vss     10.7  {vss cd}}
}

# The w 32 cascodes and switches take the full height above, bits 4 to 0 and the
# split sit below them. Switches 5 lie flat along the bottom edge.
set x_start 180.45
set top_end [place_row top $x_start 59.7 $top_row]
set lower_end [place_row lower $x_start 23.2 $lower_row]
place_row small [expr {$lower_end + 0.55}] 12.0 $small_row

set ring_x1 [expr {$top_end + 0.45}]
set ring_y1 60.4
set vcp_x [expr {$lower_end + 29.0}]
set vss_x [expr {$vcp_x - 0.95}]
set itrim_x [expr {$vcp_x - 1.8}]
set c5_x [expr {$ring_x1 - 1.58}]

# n-tap between the two rows
htap $x_start $ring_x1 24.1
vtap 180.0 23.8 60.255

# Switches 5 painted flat: strips vss, c5 and itrim, bottom to top, gates contacted at the right
set flat_x1 [expr {$ring_x1 - 1.28}]
set flat_x0 [expr {$flat_x1 - 32.0}]
array set flat_y {vss 0.75 c5 2.04 itrim 3.33}
rect pdiff $flat_x0 [expr {$flat_y(vss) - 0.145}] $flat_x1 [expr {$flat_y(itrim) + 0.145}]
foreach net {vss c5 itrim} { diff_contact $flat_x0 $flat_x1 $flat_y($net) }
foreach {net yf} [list code5 [expr {$flat_y(vss) + 0.645}] codeb5 [expr {$flat_y(c5) + 0.645}]] {
    rect poly [expr {$flat_x0 - 0.13}] [expr {$yf - 0.5}] [expr {$flat_x1 + 0.6}] [expr {$yf + 0.5}]
    contact pc [expr {$flat_x1 + 0.35}] [expr {$yf - 0.2}] [expr {$flat_x1 + 0.52}] [expr {$yf + 0.2}]
    rect m1 [expr {$flat_x1 + 0.32}] [expr {$yf - 0.26}] [expr {$flat_x1 + 0.96}] [expr {$yf + 0.26}]
    via1 [expr {$flat_x1 + 0.8}] $yf
    set stub($net,$yf) [expr {$flat_x1 + 0.8}]
}
stack $vss_x $flat_y(vss)
stack $c5_x $flat_y(c5)
stack $itrim_x $flat_y(itrim)

# top row levels, the source levels continue the top channel lines
level top s7 54.6 $track_x(7)
level top s6 55.3 $track_x(6)
level top s5 56.0 $track_x(5)
level top c7 56.7
level top c6 56.7
level top c5 56.7 $c5_x
level top itrim 57.4 $itrim_x
level top vss 58.1 $vss_x
via2 $c5_x 56.7
via2 $itrim_x 57.4
via2 $vss_x 58.1

# lower row levels
level lower s4 21.0 $track_x(4)
level lower s3 20.4 $track_x(3)
via2 $track_x(4) 21.0
via2 $track_x(3) 20.4
level lower c4 21.6
level lower c3 21.6
level lower itrim 22.2 $itrim_x
level lower vss 22.7 $vss_x
via2 $itrim_x 22.2
via2 $vss_x 22.7

# small switch levels, their strips carried up in metal1
foreach net {c2 c1 c0 ch cd} {
    set xd [lindex $strip(small,$net) 0]
    vwire m1 $xd 11.9 12.45 0.115
    stack $xd 12.45
    set c_drop($net) $xd
}
level small itrim 13.0 $itrim_x 11.9
level small vss 13.55 $vss_x 11.9
via2 $itrim_x 13.0
via2 $vss_x 13.55

# gate lines, each from its first stub to the right edge
foreach key [array names stub] {
    lassign [split $key ,] net y
    set xs [lsort -real $stub($key)]
    set x1 [expr {$ring_x1 + 0.3}]
    if {$net eq "vcp"} { set x1 [expr {$vcp_x + 0.2}] }
    if {$net eq "vss"} { set x1 [expr {$vss_x + 0.2}] }
    hwire m2 [expr {[lindex $xs 0] - 0.16}] $x1 $y 0.15
}
via2 $vcp_x 26.7
via2 $vcp_x 6.2
via2 $vss_x 10.7

# itrim, vss, c5 and vcp risers
vwire m3 $itrim_x $flat_y(itrim) 57.4 0.2
vwire m3 $vss_x $flat_y(vss) 58.1 0.2
vwire m3 $c5_x $flat_y(c5) 56.7 0.2
vwire m3 $vcp_x 6.2 26.7 0.2

#----------------------------------------------------------------
# Split of the centre slice: 16 cascodes under one vcp plate, a dummy at each end
#----------------------------------------------------------------

# The end dummies are tied to vcp at the plate contacts, so that LVS drops them
set split_nets {dummy c2 c1 c2 c0 c2 c1 c2 ch cd c2 c1 c2 c0 c2 c1 c2 dummy}
array set split_line {c2 19.5 c1 20.0 c0 20.5 ch 21.0 cd 21.5}
set split_source 14.4
set split_plate {14.545 18.545}
set split_drain 18.69
set split_x0 [expr {$vcp_x - 27.5}]

for {set k 0} {$k < 18} {incr k} {
    set x0 [expr {$split_x0 + $k * 1.5}]
    set x1 [expr {$x0 + 1.0}]
    set xm [expr {$x0 + 0.5}]
    rect pdiff $x0 [expr {$split_source - 0.145}] $x1 [expr {$split_drain + 0.145}]
    diff_contact $x0 $x1 $split_source
    diff_contact $x0 $x1 $split_drain
    set net [lindex $split_nets $k]
    if {$net eq "dummy"} {
        vwire m1 $xm $split_source $split_drain 0.115
        hwire m1 [expr {$k == 0 ? $split_x0 - 0.915 : $xm}] [expr {$k == 0 ? $xm : $vcp_x + 0.115}] \
            [expr {($split_source + $split_drain) / 2.0}] 0.15
    } else {
        vwire m1 $xm $split_drain $split_line($net) 0.115
        via1 $xm $split_line($net)
        lappend split_span($net) $xm
    }
}
lassign $split_plate py0 py1
rect poly [expr {$split_x0 - 1.1}] $py0 [expr {$vcp_x + 0.3}] $py1
contact pc [expr {$vcp_x - 0.085}] [expr {$py0 + 0.3}] [expr {$vcp_x + 0.085}] [expr {$py1 - 0.3}]
contact pc [expr {$split_x0 - 0.885}] [expr {$py0 + 0.3}] [expr {$split_x0 - 0.715}] [expr {$py1 - 0.3}]
stack $vcp_x [expr {($py0 + $py1) / 2.0}]

# sl source strip, fed from its bit track
hwire m1 [expr {$split_x0 + 1.5}] [expr {$split_x0 + 25.0}] $split_source 0.115
hwire m2 [expr {$track_x(l) - 0.2}] [expr {$split_x0 + 2.16}] $split_source 0.15
via2 $track_x(l) $split_source
via1 [expr {$split_x0 + 2.0}] $split_source

# split drains down to their switches
foreach net {c2 c1 c0 ch cd} {
    set xd $c_drop($net)
    set xs [lsort -real [concat $split_span($net) $xd]]
    hwire m2 [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] $split_line($net) 0.15
    via2 $xd $split_line($net)
    vwire m3 $xd 12.45 $split_line($net) 0.2
}

# bit tracks
foreach bit {7 6 5} {
    vwire m3 $track_x($bit) $line_y(bottom,$bit) $line_y(top,$bit) 0.2
}
vwire m3 $track_x(4) 21.0 $line_y(middle,4) 0.2
vwire m3 $track_x(3) 20.4 $line_y(middle,3) 0.2
vwire m3 $track_x(l) $split_source $line_y(middle,l) 0.2

#----------------------------------------------------------------
# Well and tap ring
#----------------------------------------------------------------
rect nwell -0.325 -0.325 [expr {$ring_x1 + 0.325}] [expr {$ring_y1 + 0.325}]
ring 0 0 $ring_x1 $ring_y1

#----------------------------------------------------------------
# Flatten and label
#----------------------------------------------------------------
flatten mb_trim
load mb_trim

mark vdd m1 0 0
mark vbp m2 $vbp_x 30.0
mark vcp m2 [expr {$vcp_x - 1.0}] 6.2
mark vss m2 [expr {$vss_x - 1.0}] 10.7
mark itrim m2 [expr {[lindex $strip(top,itrim) 0] + 0.5}] 57.4
foreach key [array names stub] {
    lassign [split $key ,] net y
    if {$net ni {vcp vss}} { mark $net m2 $ring_x1 $y }
}

select top cell
units microns
puts "mb_trim bounding box (um): [box values]"

cd build/layout
foreach view [glob -nocomplain mb_trim*.mag] { file delete $view }
save mb_trim
gds write mb_trim
quit -noprompt
