# mb_mirror layout: output mirror with steered cascodes (cells/mb_mirror.spice)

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
device array   pfet_01v8_lvt {w 10 l 6.66 nf 10}
device cas     pfet_01v8_lvt {w 12 l 2 nf 2}
device pswitch pfet_01v8 {w 1 l 0.5 nf 4}
device nswitch nfet_01v8 {w 1 l 0.5 nf 2}
device kick    pfet_01v8_lvt {w 0.42 l 20 nf 1}
device pbias   pfet_01v8_lvt {w 0.5 l 16 nf 1}
device nbsrc   pfet_01v8_lvt {w 2 l 5 nf 1}
device island  nfet_01v8_lvt {w 4 l 2 nf 4}
device ncas    nfet_01v8_lvt {w 16 l 2 nf 1}
device psink   nfet_01v8_lvt {w 2 l 6 nf 1}
device nbias   nfet_01v8_lvt {w 0.42 l 20 nf 1}

load mb_mirror
snap internal

# Floorplan rows (um): diode and copy rows at y 0 and 11.5, cascodes at 25.5,
# NMOS mirror at -11.8 and its cascode at -16.3. The steering switches sit in
# a column at x 16, the PMOS ones at 27.5 and the NMOS pair at -16.3.
set pitch 6.95
set rowL 0.0
set rowU 11.5
set yA 25.5
set xc 8.0
set yN1 -11.8
set yN2 -16.3
set xs 16.0
set ysw 27.5

# diode and copy array
place array 0 $rowL
place array 0 $rowU

# Each row is D A A B B B B A A D (row U) or D B B A A A A B B D (row L), with
# A the diode and B the copy, in units of two fingers that share their drain strip.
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

# diode drains on the upper tracks, copy drains on the lower tracks
foreach {yc strips_diode strips_copy} [list $rowU {2 8} {4 6} $rowL {4 6} {2 8}] {
    foreach i $strips_diode { via1 [expr {($i - 5) * $pitch}] [expr {$yc + 2.5}] }
    foreach i $strips_copy  { via1 [expr {($i - 5) * $pitch}] [expr {$yc - 2.5}] }
}

# gate band between the rows
rect m1 -27.635 5.205 27.635 6.295
stack 0 5.75

# dummy gates to their outer strips
rect m1 -34.865 16.3 -34.3 16.935
rect m1 34.3 16.3 34.865 16.935
rect m1 -34.865 -5.435 -34.3 -4.8
rect m1 34.3 -5.435 34.865 -4.8

# diode drains to the pgate spine
via2 0 [expr {$rowL + 2.5}]
via2 0 [expr {$rowU + 2.5}]

# copy drain straps to both cascodes
foreach x [list [expr {-$xc}] $xc] {
    vwire m3 $x -3.0 $yA 0.2
    via2 $x [expr {$rowL - 2.5}]
    via2 $x [expr {$rowU - 2.5}]
}

# cascodes, sense on the left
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

# pgate spine
vwire m3 0 [expr {$yN2 - 1.345}] 20.0 0.2

# Steering column: sense_gate, pbias and out_gate on m3 at xs - 0.79, xs and
# xs + 0.79, done and doneb at xs + 2.4 and xs + 3.2, from the PMOS switches
# down to the NMOS pair.
set xsg [expr {$xs - 0.79}]
set xog [expr {$xs + 0.79}]
set xdone [expr {$xs + 2.4}]
set xdoneb [expr {$xs + 3.2}]
set ygate [expr {$yA + 6.3225}]
vwire m3 $xsg $yN2 [expr {$yA + 6.8}] 0.2
vwire m3 $xs $yN2 $ysw 0.2
vwire m3 $xog $yN2 $ygate 0.2
vwire m3 $xdone [expr {$yN2 - 1.3}] [expr {$ysw - 1.4}] 0.2
vwire m3 $xdoneb [expr {$yN2 + 1.3}] [expr {$ysw + 1.4}] 0.2

# cascode gates to the column, sense_gate on m2 over the out_gate bar
via1 [expr {-$xc}] $ygate
vwire m2 [expr {-$xc}] $ygate [expr {$yA + 6.8}] 0.15
hwire m2 [expr {-$xc}] $xsg [expr {$yA + 6.8}] 0.15
via2 $xsg [expr {$yA + 6.8}]
rect m1 [expr {$xc + 2.125}] [expr {$yA + 6.205}] [expr {$xog + 0.16}] [expr {$yA + 6.44}]
stack $xog $ygate

# PMOS switches: vdd | sense_off | sense_gate | sense_pass_p | pbias | out_pass_p | out_gate | out_off | vdd
place pswitch $xs $ysw
foreach x [list $xsg $xs $xog] { stack $x $ysw }
hwire m1 [expr {$xs - 2.75}] [expr {$xs - 1.58}] $ysw 0.15
vwire m1 [expr {$xs - 2.6}] 17.75 [expr {$ysw + 0.15}] 0.15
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

# pbias gates and diode drain
vwire m1 $xk [expr {$yb - 0.685}] [expr {$yA + 6.44}] 0.2
rect m1 -15.1 [expr {$yb - 0.2}] -14.74 [expr {$yb + 0.685}]
via1 -14.855 $yb
hwire m2 -35.2 -14.855 $yb 0.3
via2 -35.2 $yb

# pbias to the steering column
vwire m2 -14.855 24.0 $yb 0.15
hwire m2 -14.855 $xs 24.0 0.15
via2 $xs 24.0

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

# n-well and its tap ring
rect nwell -36.6 -7.1 36.6 [expr {$yA + 8.1}]
ring -36.0 -6.5 36.0 [expr {$yA + 7.5}] nsd nsc

# Tap strip above the copy rows keeps every p-diffusion within the latch-up distance
ring -36.0 17.75 36.0 17.75 nsd nsc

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
rect m1 -21.15 [expr {$yN1 + 2.6}] 12.175 [expr {$yN1 + 2.9}]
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

# vss track
hwire m2 -36.0 36.0 [expr {$yN1 + 0.8}] 0.3
foreach x {-36.0 -17.855 -14.63 -12.34 -7.76 -5.47 -4.58 -2.29 5.47 7.76 12.34 14.63 36.0} {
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

# bias spines on the left edge
vwire m3 -34.3 [expr {$yN2 - 1.5}] $yk2 0.2
vwire m3 -35.2 [expr {$yN1 - 0.8}] $yb 0.2

# substrate tap ring
ring -36.0 -18.9 36.0 -8.0 psd psc

# ports
pin vdd m1 0 [expr {$yA + 7.5}]
pin vss m1 0 -18.9
pin itrim m1 -6.0 [expr {$yN1 + 2.75}]
pin done m3 $xdone -1.0
pin doneb m3 $xdoneb -4.0
pin rsense m3 [expr {-$xc}] [expr {$yA + 8.0}]
pin iout m3 $xc [expr {$yA + 8.0}]

# inner nets
rect m1 -0.115 [expr {$yN1 + 1.2}] 0.115 [expr {$yN1 + 1.8}]
pin ndiode_drain m1 0 [expr {$yN1 + 1.5}]
pin fold m2 0 [expr {$yN1 - 0.8}]
pin pgate m3 0 [expr {$yA - 8.0}]
pin nbias m3 -34.3 0
pin pbias m3 $xs 5.0
pin out_drain m3 $xc [expr {$yA - 4.0}]
pin sense_gate m3 $xsg 8.0
pin out_gate m3 $xog 2.0
pin kick m1 -12.4 [expr {$yA + 3.0}]

save mb_mirror
gds write mb_mirror
quit -noprompt
