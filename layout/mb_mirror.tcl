# mb_mirror layout: sense and output mirror (cells/mb_mirror.spice)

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
device copy    pfet_01v8_lvt {w 10 l 6.66 nf 10}
device cas     pfet_01v8_lvt {w 12 l 2 nf 2}
device pdiode  pfet_01v8_lvt {w 2.1 l 2 nf 4}
device kick    pfet_01v8_lvt {w 0.42 l 20 nf 1}
device pbias   pfet_01v8_lvt {w 0.5 l 16 nf 1}
device nbsrc   pfet_01v8_lvt {w 2 l 5 nf 1}
device mirror  nfet_01v8_lvt {w 4 l 2 nf 3}
device ndiode  nfet_01v8_lvt {w 4 l 2 nf 1}
device ncas    nfet_01v8_lvt {w 16 l 2 nf 1}
device psink   nfet_01v8_lvt {w 2 l 6 nf 1}
device nbias   nfet_01v8_lvt {w 0.42 l 20 nf 1}

load mb_mirror
snap internal

# Floorplan rows (um): copy rows at y 0 and 11.5, cascodes and the PMOS
# diode at 25.5, NMOS mirror at -11.8 and its cascode at -16.3.
set pitch 6.95
set rowL 0.0
set rowU 11.5
set yA 25.5
set xc 8.0
set yN1 -11.8
set yN2 -16.3

# copy array
place copy 0 $rowL
place copy 0 $rowU

# Each row is D A A B B B B A A D (sense row U) or D B B A A A A B B D (row L),
# in units of two fingers that share their drain strip.
foreach yc [list $rowL $rowU] {
    hwire m2 -36.0 36.0 $yc 0.3
    hwire m2 -20.85 20.85 [expr {$yc + 2.5}] 0.3
    hwire m2 -20.85 20.85 [expr {$yc - 2.5}] 0.3
    foreach i {0 1 3 5 7 9 10} {
        via1 [expr {($i - 5) * $pitch}] $yc
    }
    via1 -36.0 $yc
    via1 36.0 $yc
}

# sense drains on the upper tracks, output drains on the lower tracks
foreach {yc strips_sense strips_out} [list $rowU {2 8} {4 6} $rowL {4 6} {2 8}] {
    foreach i $strips_sense { via1 [expr {($i - 5) * $pitch}] [expr {$yc + 2.5}] }
    foreach i $strips_out   { via1 [expr {($i - 5) * $pitch}] [expr {$yc - 2.5}] }
}

# gate band between the rows
rect m1 -27.635 5.205 27.635 6.295
stack 0 5.75

# dummy gates to their outer strips
rect m1 -34.865 16.3 -34.3 16.935
rect m1 34.3 16.3 34.865 16.935
rect m1 -34.865 -5.435 -34.3 -4.8
rect m1 34.3 -5.435 34.865 -4.8

# drain straps to the cascodes
foreach x [list [expr {-$xc}] $xc] {
    vwire m3 $x -3.0 $yA 0.2
}
via2 [expr {-$xc}] [expr {$rowL + 2.5}]
via2 [expr {-$xc}] [expr {$rowU + 2.5}]
via2 $xc [expr {$rowL - 2.5}]
via2 $xc [expr {$rowU - 2.5}]

# cascodes
place cas [expr {-$xc}] $yA
place cas $xc $yA
foreach x [list [expr {-$xc}] $xc] {
    stack $x $yA
    via1 [expr {$x - 2.29}] [expr {$yA + 3.0}]
    via1 [expr {$x + 2.29}] [expr {$yA + 3.0}]
    hwire m2 [expr {$x - 2.45}] [expr {$x + 2.45}] [expr {$yA + 3.0}] 0.3
    rect m1 [expr {$x - 2.125}] [expr {$yA + 6.205}] [expr {$x + 2.125}] [expr {$yA + 6.44}]
    vwire m3 $x [expr {$yA + 2.8}] [expr {$yA + 8.3}] 0.2
}
via2 [expr {-$xc}] [expr {$yA + 3.0}]
# iout strap via
via2 $xc [expr {$yA + 3.0}]

# PMOS diode, two rows of four fingers facing a shared gate band
place pdiode 0 [expr {$yA - 1.8}]
place pdiode 0 [expr {$yA + 1.8}]
rect m1 -4.415 [expr {$yA - 0.545}] 4.415 [expr {$yA + 0.545}]
foreach x {-2.29 2.29} {
    rect m1 [expr {$x - 0.115}] [expr {$yA - 0.8}] [expr {$x + 0.115}] [expr {$yA + 0.8}]
}
stack 0 $yA
foreach y [list [expr {$yA - 1.8}] [expr {$yA + 1.8}]] {
    hwire m2 -4.74 4.74 $y 0.3
    foreach x {-4.58 0 4.58} { via1 $x $y }
}
foreach x {-4.58 4.58} {
    vwire m2 $x [expr {$yA - 1.8}] [expr {$yA + 1.8}] 0.2
    via2 $x [expr {$yA - 1.8}]
    vwire m3 $x $rowU [expr {$yA - 1.8}] 0.2
    via2 $x $rowU
}

# pgate spine
vwire m3 0 [expr {$yN2 - 1.345}] $yA 0.2

# cascode bias and kick stack, left of the cascodes
set xk -23.0
set yk1 [expr {$yA + 4.5}]
set yk2 [expr {$yA + 2.0}]
set yb [expr {$yA - 0.5}]
set ys [expr {$yA - 3.5}]
place kick $xk $yk1
place kick $xk $yk2
place pbias $xk $yb
place nbsrc -16.0 $ys

# pbias gates, diode drain and cascode gates
vwire m1 $xk [expr {$yb - 0.685}] [expr {$yA + 6.44}] 0.2
rect m1 -23.2 [expr {$yA + 6.2}] 10.125 [expr {$yA + 6.44}]
rect m1 -15.1 [expr {$yb - 0.2}] -14.74 [expr {$yb + 0.685}]
via1 -14.855 $yb
hwire m2 -38.5 -14.855 $yb 0.3
via2 -38.5 $yb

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
hwire m2 -37.5 -33.145 $yk2 0.3
via1 -13.355 $ys
hwire m2 -37.5 -13.355 $ys 0.3
via2 -37.5 $yk2
via2 -37.5 $ys

# pgate to the nbias source gate
set yg [expr {$ys - 2.2}]
via2 0 $yg
hwire m2 -16.0 0 $yg 0.3
via1 -16.0 $yg
vwire m1 -16.0 $yg [expr {$ys - 1.205}] 0.15

# n-well and its tap ring
rect nwell -36.6 -7.1 36.6 [expr {$yA + 8.1}]
ring -36.0 -6.5 36.0 [expr {$yA + 7.5}] nsd nsc

# Tap strip above the copy rows keeps every p-diffusion within the latch-up distance
ring -36.0 17.75 36.0 17.75 nsd nsc

# NMOS input mirror: D B B | A | B B D
# The diode A has a diffusion of its own, because its itrim drain can share
# a strip with neither a fold drain nor a vss source of the B units.
place mirror -5.38 $yN1
place ndiode 0 $yN1
place mirror 5.38 $yN1

rect m1 -6.36 [expr {$yN1 + 2.16}] 6.36 [expr {$yN1 + 2.9}]
rect m1 1.03 [expr {$yN1 + 1.8}] 1.26 [expr {$yN1 + 2.2}]
rect m1 -8.93 [expr {$yN1 - 2.39}] -8.5 [expr {$yN1 - 1.8}]
rect m1 8.5 [expr {$yN1 - 2.39}] 8.93 [expr {$yN1 - 1.8}]

hwire m2 -36.0 36.0 [expr {$yN1 + 0.8}] 0.3
foreach x {-10.855 -8.815 -6.525 -1.945 -1.145 1.945 6.525 8.815 -36.0 36.0} {
    via1 $x [expr {$yN1 + 0.8}]
}
hwire m2 -4.235 4.235 [expr {$yN1 - 0.8}] 0.3
foreach x {-4.235 4.235} {
    via1 $x [expr {$yN1 - 0.8}]
    vwire m2 $x [expr {$yN2 + 1.145}] [expr {$yN1 - 0.8}] 0.2
    via1 $x [expr {$yN2 + 1.145}]
}

# pbias sink beside the mirror, its gate on the itrim bar
place psink -14.0 $yN1
vwire m1 -14.0 [expr {$yN1 + 1.16}] [expr {$yN1 + 2.9}] 0.15
rect m1 -14.15 [expr {$yN1 + 2.6}] -6.0 [expr {$yN1 + 2.9}]
via1 -17.145 [expr {$yN1 - 0.8}]
hwire m2 -38.5 -17.145 [expr {$yN1 - 0.8}] 0.3
via2 -38.5 [expr {$yN1 - 0.8}]

# NMOS cascode on its side, drain to the pgate spine
place ncas 0 $yN2 90
stack 0 [expr {$yN2 - 1.145}]

# nbias diode, its drain on the cascode gate
place nbias -19.645 $yN2
rect m1 -9.615 [expr {$yN2 - 0.15}] -8.16 [expr {$yN2 + 0.15}]
rect m1 -10.0 [expr {$yN2 - 0.6}] -9.385 [expr {$yN2 + 0.6}]
via1 -9.75 $yN2
vwire m2 -9.75 [expr {$yN2 - 1.5}] $yN2 0.2
hwire m2 -37.5 -9.75 [expr {$yN2 - 1.5}] 0.3
via2 -37.5 [expr {$yN2 - 1.5}]
hwire m1 -36.0 -29.675 $yN2 0.15

# bias spines on the left edge
vwire m3 -37.5 [expr {$yN2 - 1.5}] $yk2 0.2
vwire m3 -38.5 [expr {$yN1 - 0.8}] $yb 0.2

# substrate tap ring
ring -36.0 -18.9 36.0 -8.0 psd psc

# ports
pin vdd m1 0 [expr {$yA + 7.5}]
pin vss m1 0 -18.9
pin itrim m1 0 [expr {$yN1 + 2.7}]
pin rsense m3 [expr {-$xc}] [expr {$yA + 8.0}]
pin iout m3 $xc [expr {$yA + 8.0}]

# inner nets
pin fold m2 0 [expr {$yN1 - 0.8}]
pin pgate m3 0 [expr {$yA - 4.0}]
pin nbias m3 -37.5 0
pin pbias m3 -38.5 0
pin sense_drain m3 [expr {-$xc}] [expr {$yA - 4.0}]
pin out_drain m3 $xc [expr {$yA - 4.0}]
pin kick m1 -12.4 [expr {$yA + 3.0}]

save mb_mirror
gds write mb_mirror
quit -noprompt
