# mb_trim layout: binary-weighted PMOS trim array (cells/mb_trim.spice)

# Coordinates are in um. The source array is painted, the cascodes and switches come
# from the kit's generators. Horizontal wires are metal2, vertical joins metal3.

drc off
snap internal

proc on_grid {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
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
    rect li [expr {$x - 0.085}] 0 [expr {$x + 0.085}] $y1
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

# One row with the tops of the strips at row_top and gate contacts below. The strips
# are carried up in metal1 to the wiring levels above the row.
set row_top 45.4
array set level {vss 45.9 itrim 46.6 c 47.3 s3 48.0 s4 48.7 s5 49.4 s6 50.1 s7 50.8 sl 51.5}

# Gate lines enter from the right under the row
set gate_lines {vcp vss codeb7 code7 codeb6 code6 codeb5 code5 codeb4 code4 codeb3 code3
    codeb2 code2 codeb1 code1 codeb0 code0 doneb done}
set y 12.4
foreach net $gate_lines {
    set gate_y($net) $y
    set y [expr {$y - 0.6}]
}

# Tap rows are n-tap strips between the groups, for the latch-up distance.
#   name   group w   l  nf gate    strips
set row {
    tap    7   0   0  0  -       {}
    c7     7   32  4  4  vcp     {s7 c7 s7 c7 s7}
    on7    7   32  1  4  codeb7  {c7 itrim c7 itrim c7}
    off7   7   32  1  4  code7   {c7 vss c7 vss c7}
    tap    6   0   0  0  -       {}
    c6     6   32  4  2  vcp     {s6 c6 s6}
    on6    6   32  1  2  codeb6  {c6 itrim c6}
    off6   6   32  1  2  code6   {c6 vss c6}
    tap    5   0   0  0  -       {}
    c5     5   32  4  1  vcp     {s5 c5}
    on5    5   32  1  1  codeb5  {c5 itrim}
    off5   5   32  1  1  code5   {c5 vss}
    c4     4   16  4  1  vcp     {s4 c4}
    on4    4   16  1  1  codeb4  {c4 itrim}
    off4   4   16  1  1  code4   {c4 vss}
    c3     3   8   4  1  vcp     {s3 c3}
    on3    3   8   1  1  codeb3  {c3 itrim}
    off3   3   8   1  1  code3   {c3 vss}
    tap    2   0   0  0  -       {}
    on2    2   4   1  1  codeb2  {c2 itrim}
    off2   2   4   1  1  code2   {c2 vss}
    on1    1   2   1  1  codeb1  {c1 itrim}
    off1   1   2   1  1  code1   {c1 vss}
    on0    0   1   1  1  codeb0  {c0 itrim}
    off0   0   1   1  1  code0   {c0 vss}
    onh    h   0.5 1  1  doneb   {ch itrim}
    offh   h   0.5 1  1  done    {ch vss}
    dump   d   0.5 1  1  vss     {cd vss}
}

set x 179.4
set group_prev 7
array set span {}
foreach {name group w l nf gate strips} $row {
    if {$name eq "tap"} {
        vtap [expr {$x + 0.6}] [expr {$row_top - 32.5}] [expr {$row_top + 0.2}]
        set x [expr {$x + 1.2}]
        set group_prev $group
        continue
    }
    if {$group ne $group_prev} { set x [expr {$x + 0.5}] }
    set group_prev $group
    set width [expr {$nf * ($l + 0.29) + 0.29}]
    set xc [expr {$x + $width / 2.0}]
    set yc [expr {$row_top - $w / 2.0}]
    device $name [list w $w l $l nf $nf] $xc $yc

    # strips up to their levels
    for {set j 0} {$j <= $nf} {incr j} {
        set net [lindex $strips $j]
        set xs [expr {$xc + ($j - $nf / 2.0) * ($l + 0.29)}]
        set key [expr {[string index $net 0] eq "c" ? "c" : $net}]
        vwire m1 $xs [expr {$row_top - 0.1}] $level($key) 0.115
        via1 $xs $level($key)
        lappend span($net) $xs
    }

    # gate bar and its stub to the gate line
    set g0 [expr {$xc - ($nf - 1) / 2.0 * ($l + 0.29) - $l / 2.0 + 0.04}]
    set g1 [expr {$xc + ($nf - 1) / 2.0 * ($l + 0.29) + $l / 2.0 - 0.04}]
    set bar [expr {$row_top - $w - 0.32}]
    hwire m1 $g0 $g1 $bar 0.115
    vwire m1 $xc $gate_y($gate) $bar 0.115
    via1 $xc $gate_y($gate)
    lappend gate_span($gate) $xc
    if {$name eq "on$group" || $name eq "dump"} { set c_drop($group) [lindex $span(c$group) 0] }
    set x [expr {$x + $width + 0.5}]
}
set row_end [expr {$x - 0.5}]
set vss_x [expr {$row_end + 0.8}]
set vcp_x [expr {$row_end + 1.6}]
set ring_x1 [expr {$vcp_x + 1.2}]
set ring_y1 60.4

# local cascode drain nodes
foreach group {7 6 5 4 3 2 1 0 h d} {
    set xs [lsort -real $span(c$group)]
    hwire m2 [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}] $level(c) 0.15
}

# source lines from the bit tracks
foreach bit {7 6 5 4 3} {
    set xs [lsort -real $span(s$bit)]
    hwire m2 [expr {$track_x($bit) - 0.2}] [expr {[lindex $xs end] + 0.16}] $level(s$bit) 0.15
    via2 $track_x($bit) $level(s$bit)
}

# itrim and vss levels, vss also down to its gate line for the dump gate
set xs [lsort -real $span(itrim)]
hwire m2 [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}] $level(itrim) 0.15
set xs [lsort -real $span(vss)]
hwire m2 [expr {[lindex $xs 0] - 0.16}] [expr {$vss_x + 0.2}] $level(vss) 0.15
via2 $vss_x $level(vss)
via2 $vss_x $gate_y(vss)
vwire m3 $vss_x $gate_y(vss) $level(vss) 0.2

# gate lines, each from its first stub to the right edge
foreach net $gate_lines {
    set xs [lsort -real $gate_span($net)]
    set x1 [expr {$ring_x1 + 0.3}]
    if {$net eq "vcp"} { set x1 [expr {$vcp_x + 0.2}] }
    if {$net eq "vss"} { set x1 [expr {$vss_x + 0.2}] }
    hwire m2 [expr {[lindex $xs 0] - 0.16}] $x1 $gate_y($net) 0.15
}
via2 $vcp_x $gate_y(vcp)

#----------------------------------------------------------------
# Split of the centre slice: 16 cascodes under one vcp plate, a dummy at each end
#----------------------------------------------------------------

# The end dummies are tied to vcp at the plate contacts, so that LVS drops them
set split_nets {dummy c2 c1 c2 c0 c2 c1 c2 ch cd c2 c1 c2 c0 c2 c1 c2 dummy}
array set split_line {c2 56.6 c1 57.3 c0 58.0 ch 58.7 cd 59.4}
set split_source 51.5
set split_plate {51.645 55.645}
set split_drain 55.79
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
set ym [expr {($py0 + $py1) / 2.0}]
stack $vcp_x $ym
vwire m3 $vcp_x $gate_y(vcp) $ym 0.2

# sl source strip, fed from its bit track
hwire m1 [expr {$split_x0 + 1.5}] [expr {$split_x0 + 25.0}] $split_source 0.115
hwire m2 [expr {$track_x(l) - 0.2}] [expr {$split_x0 + 2.16}] $split_source 0.15
via2 $track_x(l) $split_source
via1 [expr {$split_x0 + 2.0}] $split_source

# split drains down to their switches
foreach net {c2 c1 c0 ch cd} {
    set group [string index $net 1]
    set xd $c_drop($group)
    set xs [lsort -real [concat $split_span($net) $xd]]
    hwire m2 [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] $split_line($net) 0.15
    via2 $xd $split_line($net)
    via2 $xd $level(c)
    vwire m3 $xd $level(c) $split_line($net) 0.2
}

# bit tracks
foreach bit {7 6 5} {
    vwire m3 $track_x($bit) $line_y(bottom,$bit) $line_y(top,$bit) 0.2
}
foreach bit {4 3} {
    vwire m3 $track_x($bit) $line_y(middle,$bit) $level(s$bit) 0.2
}
vwire m3 $track_x(l) $line_y(middle,l) $split_source 0.2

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
mark vcp m2 [expr {$vcp_x - 1.0}] $gate_y(vcp)
mark vss m2 [expr {$vss_x - 1.0}] $gate_y(vss)
mark itrim m2 [expr {[lindex [lsort -real $span(itrim)] 0] + 0.5}] $level(itrim)
foreach net [lrange $gate_lines 2 end] {
    mark $net m2 $ring_x1 $gate_y($net)
}

select top cell
units microns
puts "mb_trim bounding box (um): [box values]"

cd build/layout
foreach view [glob -nocomplain mb_trim*.mag] { file delete $view }
save mb_trim
gds write mb_trim
quit -noprompt
