# mb_startup layout: start-up pull-up stack with its kick capacitor, discharge and injector

set segment_length 20
set segments 31

# Rows 0.42 um wide, 0.30 um apart, so the li and metal1 on the contacts keep their spacing
set row_pitch 0.72

set cell mb_startup
set out build/layout

# Helpers (all sizes in um)
proc rect {layer x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

proc pin {name layer x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    label $name c $layer
}

# Stacked vias from metal a to metal b (1 to 4) centred on x, y, with square pads on every metal between
proc via_stack {x y a b} {
    set pad {0 0.4 0.45 0.5 0.5}
    set cut {0 via1 via2 via3}
    set size {0 0.26 0.28 0.32}
    for {set m $a} {$m <= $b} {incr m} {
        set h [expr {[lindex $pad $m] / 2.0}]
        rect m$m [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    for {set m $a} {$m < $b} {incr m} {
        set h [expr {[lindex $size $m] / 2.0}]
        rect [lindex $cut $m] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

proc place {device x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $device child 0 0
}

# Tap ring through the contact centre lines x0, x1, y0, y1
proc ring {kind x0 y0 x1 y1 vias} {
    if {$kind eq "n"} {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    } else {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    }
    box values [format %.3fum [expr {($x0 + $x1) / 2.0}]] [format %.3fum [expr {($y0 + $y1) / 2.0}]] \
        [format %.3fum [expr {($x0 + $x1) / 2.0}]] [format %.3fum [expr {($y0 + $y1) / 2.0}]]
    sky130::guard_ring [expr {$x1 - $x0}] [expr {$y1 - $y0}] \
        [dict merge $sky130::ruleset $types {full_metal 1} $vias]
}

# Device cells, each drawn centred on its own origin
load ${cell}_segment
box values 0 0 0 0
sky130::sky130_fd_pr__pfet_01v8_draw [dict merge [sky130::sky130_fd_pr__pfet_01v8_defaults] \
    [list w 0.42 l $segment_length nf 1 guard 0 topc 0 botc 0]]
load ${cell}_discharge
box values 0 0 0 0
sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
    {w 2.5 l 2 nf 1 guard 0 topc 1 botc 0}]
load ${cell}_injector
box values 0 0 0 0
sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
    {w 2 l 1 nf 1 guard 0 topc 1 botc 0}]


# Kick capacitor, mirrored so that its bottom plate contact strip is on the left, away from st
load ${cell}_kick
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 7 l 7}]
box values -5um -5um 5um 5um
select area
sideways

load ${cell}_draft
box values 0 0 0 0

# Floorplan
# The generator centres a device with only a top gate contact on its bounding box,
# so its channel sits 0.155 um below the cell origin.
set shift 0.155
set half [expr {$segment_length / 2.0}]
set top [expr {($segments - 1) * $row_pitch}]
set nx0 [expr {-($half + 0.715)}]
set nx1 [expr {$half + 0.715}]
set ny0 -1.115
set ny1 [expr {$top + 0.685}]
set mx [expr {$half + 2.65}]
set my [expr {$top - 0.9}]
set iy [expr {$my - 3.1}]
set px0 [expr {$nx0 - 0.69}]
set px1 [expr {$mx + 1.715}]
# The substrate ring reaches below the injector however short the stack
set py0 [expr {min($ny0 - 0.69, $iy - 2.0)}]
set py1 [expr {$ny1 + 0.69}]

# Capacitor centre. The mirrored cell has its 7 um capm from -2.77 to 4.23 about the centre. The metal3 of the
# st landing at sx is not the bottom plate, so it must stay 1.34 um from capm (capm.11), and the vdd via2 on
# the well ring 0.1 um (capm.8).
set sx [expr {$mx - 1.23}]
set cx [expr {$sx - 0.25 - 1.34 - 4.23}]
set cy [expr {$ny1 - 0.38 - 3.5}]

# Substrate ring first, since it fills its inside with p-well
ring p $px0 $py0 $px1 $py1 {viagb 100}

# Well ring and n-well on vdd
ring n $nx0 $ny0 $nx1 $ny1 {viagl 100 viagt 90}

# Pull-up stack, one row per segment
for {set row 0} {$row < $segments} {incr row} {
    place ${cell}_segment 0 [expr {$row * $row_pitch}]
}

# Gates merged into one poly plate, tied to vss at its foot
rect poly -$half -0.77 $half [expr {$top + 0.34}]
rect pc -0.5 -0.685 0.5 -0.515
rect li -0.58 -0.685 0.58 -0.515
rect viali -0.3 -0.685 0.3 -0.515
rect m1 -0.36 -0.745 0.36 -0.455
rect m1 -0.36 $py0 0.36 -0.455

# Serpentine: neighbouring rows join on alternate sides
# With an odd count the last row ends on the right, where st leaves.
for {set row 0} {$row < $segments - 1} {incr row} {
    set y0 [expr {$row * $row_pitch - 0.21}]
    set y1 [expr {($row + 1) * $row_pitch + 0.21}]
    if {$row % 2 == 0} {
        rect m1 [expr {$half + 0.03}] $y0 [expr {$half + 0.26}] $y1
    } else {
        rect m1 [expr {-$half - 0.26}] $y0 [expr {-$half - 0.03}] $y1
    }
}

# First row to the well ring (vdd)
rect li [expr {$nx0 - 0.085}] -0.085 [expr {-$half - 0.06}] 0.085

# Discharge above the injector, beside the stack
place ${cell}_discharge $mx [expr {$my + $shift}]
place ${cell}_injector $mx [expr {$iy + $shift}]

# st: stack top, discharge drain, injector gate
rect m1 [expr {$half + 0.03}] [expr {$top - 0.115}] [expr {$mx - 1.03}] [expr {$top + 0.115}]
rect m1 [expr {$mx - 1.26}] [expr {$iy + 1.16}] [expr {$mx - 1.03}] [expr {$my - 1.0}]
rect m1 [expr {$mx - 1.26}] [expr {$iy + 1.16}] [expr {$mx - 0.48}] [expr {$iy + 1.39}]

# Sources to the substrate ring
rect li [expr {$mx + 1.06}] [expr {$my - 0.085}] $px1 [expr {$my + 0.085}]
rect li [expr {$mx + 0.56}] [expr {$iy - 0.085}] $px1 [expr {$iy + 0.085}]

# Kick capacitor over the top of the stack, its plates on metal3 and metal4 clear of the stack wiring
place ${cell}_kick $cx $cy

# Bottom plate up over the top of the well ring, down to its metal1 (vdd)
rect m3 [expr {$cx - 4.43}] [expr {$cy + 3.5}] [expr {$cx + 2.0}] [expr {$ny1 + 0.3}]
foreach x {-3.6 -1.6 0.4} {
    via_stack [expr {$cx + $x}] $ny1 1 3
}

# Top plate out to the right, onto st beyond the capacitor's metal3
rect m4 [expr {$cx + 3.9}] [expr {$top - 0.3}] [expr {$sx + 0.2}] [expr {$top + 0.3}]
via_stack $sx $top 1 4

# Labels
pin vdd metal1 [expr {$nx0 - 0.085}] -0.2 [expr {$nx0 + 0.085}] 0.2
pin vss metal1 -0.2 [expr {$py0 - 0.085}] 0.2 [expr {$py0 + 0.085}]
pin vgn metal1 [expr {$mx - 0.5}] [expr {$my + 1.45}] [expr {$mx + 0.5}] [expr {$my + 1.6}]
pin vbp metal1 [expr {$mx - 0.76}] [expr {$iy - 0.5}] [expr {$mx - 0.53}] [expr {$iy + 0.5}]
pin st metal1 [expr {$half + 0.5}] [expr {$top - 0.1}] [expr {$half + 1.0}] [expr {$top + 0.1}]

# Flat copy as the top cell
flatten $cell
load $cell
cellname filepath $cell $out
save
gds write $out/$cell.gds
quit -noprompt
