# mb_core layout: beta-multiplier core, drawn from the kit's device generators.
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/mb_core.tcl

# Coordinates are in um. Horizontal wires are metal2, vertical tracks metal3,
# device-local wiring and the tap rings metal1.

proc on_grid {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    paint $layer
}

proc via1 {x y} {
    rect metal1 [sub $x 0.16] [sub $y 0.16] [add $x 0.16] [add $y 0.16]
    rect metal2 [sub $x 0.16] [sub $y 0.16] [add $x 0.16] [add $y 0.16]
    rect via1 [sub $x 0.13] [sub $y 0.13] [add $x 0.13] [add $y 0.13]
}

proc via2 {x y} {
    rect metal2 [sub $x 0.2] [sub $y 0.2] [add $x 0.2] [add $y 0.2]
    rect metal3 [sub $x 0.2] [sub $y 0.2] [add $x 0.2] [add $y 0.2]
    rect via2 [sub $x 0.14] [sub $y 0.14] [add $x 0.14] [add $y 0.14]
}

proc add {a b} { return [expr {$a + $b}] }
proc sub {a b} { return [expr {$a - $b}] }

# metal2 wire along y through the given x positions, with a via1 at each
proc bus {y xs {width 0.4}} {
    set xs [lsort -real $xs]
    set half [expr {$width / 2.0}]
    rect metal2 [sub [lindex $xs 0] 0.2] [sub $y $half] [add [lindex $xs end] 0.2] [add $y $half]
}

proc track {x y0 y1} {
    rect metal3 [sub $x 0.15] [sub $y0 0.2] [add $x 0.15] [add $y1 0.2]
}

proc mark {name layer x y} {
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $name center $layer
}

# Tap ring on the centre line x0 y0 x1 y1: tap, licon, li, mcon and metal1,
# all 0.29 wide; cuts stop 0.3 short of the corners so that rings may share sides.
proc ring {x0 y0 x1 y1 kind} {
    if {$kind == "n"} {
        set tap nsd
        set cut nsc
        rect nwell [sub $x0 0.325] [sub $y0 0.325] [add $x1 0.325] [add $y1 0.325]
    } else {
        set tap psd
        set cut psc
    }
    foreach layer [list $tap li metal1] {
        rect $layer [sub $x0 0.145] [sub $y0 0.145] [add $x1 0.145] [add $y0 0.145]
        rect $layer [sub $x0 0.145] [sub $y1 0.145] [add $x1 0.145] [add $y1 0.145]
        rect $layer [sub $x0 0.145] [sub $y0 0.145] [add $x0 0.145] [add $y1 0.145]
        rect $layer [sub $x1 0.145] [sub $y0 0.145] [add $x1 0.145] [add $y1 0.145]
    }
    foreach layer [list $cut mcon] {
        rect $layer [add $x0 0.3] [sub $y0 0.085] [sub $x1 0.3] [add $y0 0.085]
        rect $layer [add $x0 0.3] [sub $y1 0.085] [sub $x1 0.3] [add $y1 0.085]
        rect $layer [sub $x0 0.085] [add $y0 0.3] [add $x0 0.085] [sub $y1 0.3]
        rect $layer [sub $x1 0.085] [add $y0 0.3] [add $x1 0.085] [sub $y1 0.3]
    }
}

# Device placement
# The generators always draw at the origin, so every device goes into its own
# cell and is placed by its centre. The assembly is flattened at the end.
set parts mb_core_parts
proc device {name kind params x y} {
    global parts
    load $name
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params]
    load $parts
    box values 0 0 0 0
    getcell $name child 0 0 parent [on_grid $x]um [on_grid $y]um
}

# MOS geometry, from the generator's drawing rules: source/drain strips at a
# pitch of L + 0.29, gate contacts 0.275 (nfet) or 0.32 (pfet) beyond the diffusion.
proc strip {c nf l j} { return [expr {$c + ($j - $nf / 2.0) * ($l + 0.29)}] }
proc gate {c nf l i} { return [expr {$c + ($i - ($nf - 1) / 2.0) * ($l + 0.29)}] }

# Tie a dummy gate to its outer strip; side is -1 for a strip left of the gate
proc dummy_tie {g l side yc w pad} {
    set s [expr {$g + $side * ($l / 2.0 + 0.145)}]
    set inner [expr {$g - $side * ($l / 2.0 - 0.12)}]
    set top [expr {$yc + $w / 2.0}]
    set x0 [expr {min($s - $side * 0.115, $inner)}]
    set x1 [expr {max($s - $side * 0.115, $inner)}]
    rect metal1 $x0 [sub $top 0.2] $x1 [add $pad 0.115]
}

load $parts
set pfet sky130_fd_pr__pfet_01v8
set nfet sky130_fd_pr__nfet_01v8

# Floorplan
set xm 10.05
set xm_pair 11.195
set yn2 0.0
set yn1 11.9
set yp2 28.85
set yp1 48.85
set ring_n2 5.95
set ring_p 10.0

# Tracks
set t_pa -9.2
set t_na -8.4
set t_vgn -7.6
set t_nb 8.4
set t_pb 9.2
set t_vbp 10.85
set t_vcn 11.65
set t_vcp 12.45

#----------------------------------------------------------------
# PMOS mirror xm3 (A) / xm4 (B): D A A B B B B A A D in one diffusion,
# so every strip between two fingers is shared.
#----------------------------------------------------------------
set l 1.0
set w 18.0
set nf 10
device p1_row $pfet {w 18 l 1 nf 10 guard 0} 0 $yp1
set pad [expr {$yp1 + $w / 2.0 + 0.32}]
set p1_nets {vdd vdd pa vdd pb vdd pb vdd pa vdd vdd}
set y_pa1 [sub $yp1 6.0]
set y_pb1 [sub $yp1 4.5]
set y_vdd1 [add $yp1 3.0]
set xs(pa) [list $t_pa]
set xs(pb) [list $t_pb]
set xs(vdd) [list [sub 0 $xm] $xm]
for {set j 0} {$j <= $nf} {incr j} {
    set net [lindex $p1_nets $j]
    set x [strip 0 $nf $l $j]
    lappend xs($net) $x
    via1 $x [set y_${net}1]
}
bus $y_pa1 $xs(pa)
bus $y_pb1 $xs(pb)
bus $y_vdd1 $xs(vdd)
via1 [sub 0 $xm] $y_vdd1
via1 $xm $y_vdd1
via2 $t_pa $y_pa1
via2 $t_pb $y_pb1

# gate bar on the top contacts of the eight active fingers
rect metal1 [sub [gate 0 $nf $l 1] 0.48] [sub $pad 0.115] [add [gate 0 $nf $l 8] 0.48] [add $pad 0.115]
set x [gate 0 $nf $l 8]
via1 $x $pad
rect metal2 [sub $x 0.16] [sub $pad 0.16] [add $t_vbp 0.2] [add $pad 0.16]
via2 $t_vbp $pad
dummy_tie [gate 0 $nf $l 0] $l -1 $yp1 $w $pad
dummy_tie [gate 0 $nf $l 9] $l 1 $yp1 $w $pad

#----------------------------------------------------------------
# PMOS cascodes xm3c (A) / xm4c (B): D AA BB BB AA D, one island per pair
# because the two devices share no source or drain net.
#----------------------------------------------------------------
set p2_islands {
    -7.405 1 {vdd vdd}    dummy
    -4.83  2 {pa vgn pa}  vcp
    -1.61  2 {pb vbp pb}  vcp
     1.61  2 {pb vbp pb}  vcp
     4.83  2 {pa vgn pa}  vcp
     7.405 1 {vdd vdd}    dummy
}
set pad [expr {$yp2 + $w / 2.0 + 0.32}]
set bus_y(pa) [sub $yp2 6.0]
set bus_y(pb) [sub $yp2 4.5]
set bus_y(vgn) [sub $yp2 3.0]
set bus_y(vbp) [sub $yp2 1.5]
array unset xs
set xs(pa) [list $t_pa]
set xs(pb) [list $t_pb]
set xs(vgn) [list $t_vgn]
set xs(vbp) [list $t_vbp]
set index 0
foreach {c n nets role} $p2_islands {
    device p2_island$index $pfet [list w 18 l 1 nf $n guard 0] $c $yp2
    incr index
    if {$role == "dummy"} {
        set side [expr {$c < 0 ? -1 : 1}]
        dummy_tie $c $l $side $yp2 $w $pad
        set edge [expr {$side * ($xm - 0.1)}]
        rect metal1 [expr {min($edge, $c - $side * 0.76)}] [add $yp2 1.8] \
            [expr {max($edge, $c - $side * 0.76)}] [add $yp2 2.2]
        continue
    }
    for {set j 0} {$j <= $n} {incr j} {
        set net [lindex $nets $j]
        set x [strip $c $n $l $j]
        lappend xs($net) $x
        via1 $x $bus_y($net)
    }
}
foreach net {pa pb vgn vbp} {
    bus $bus_y($net) $xs($net)
}
via2 $t_pa $bus_y(pa)
via2 $t_pb $bus_y(pb)
via2 $t_vgn $bus_y(vgn)
via2 $t_vbp $bus_y(vbp)
rect metal1 [sub [gate -4.83 2 $l 0] 0.48] [sub $pad 0.115] [add [gate 4.83 2 $l 1] 0.48] [add $pad 0.115]
set x [gate 4.83 2 $l 1]
via1 $x $pad
rect metal2 [sub $x 0.16] [sub $pad 0.16] [add $t_vcp 0.2] [add $pad 0.16]
via2 $t_vcp $pad

#----------------------------------------------------------------
# NMOS cascodes xm1c (A) / xm2c (B): D A B D, and xm8 in the spare width
#----------------------------------------------------------------
set w 10.0
set n1_islands {
    -2.895 {vss vss} dummy
    -0.965 {vgn na}  vcn
     0.965 {nb vbp}  vcn
     2.895 {vss vss} dummy
}
set pad [expr {$yn1 + $w / 2.0 + 0.275}]
array unset bus_y
set bus_y(vss) [sub $yn1 4.5]
set bus_y(nb) [sub $yn1 3.5]
set bus_y(na) [sub $yn1 2.5]
set bus_y(vbp) [add $yn1 2.5]
set bus_y(vgn) [add $yn1 3.5]
array unset xs
set xs(vss) [list [sub 0 $xm] $xm]
set xs(nb) [list $t_nb]
set xs(na) [list $t_na]
set xs(vbp) [list $t_vbp]
set xs(vgn) [list $t_vgn]
set index 0
foreach {c nets role} $n1_islands {
    device n1_island$index $nfet {w 10 l 1 nf 1 guard 0} $c $yn1
    incr index
    for {set j 0} {$j <= 1} {incr j} {
        set net [lindex $nets $j]
        set x [strip $c 1 $l $j]
        lappend xs($net) $x
        via1 $x $bus_y($net)
    }
    if {$role == "dummy"} {
        dummy_tie $c $l [expr {$c < 0 ? -1 : 1}] $yn1 $w $pad
    }
}
foreach net {vss nb na vbp vgn} {
    bus $bus_y($net) $xs($net)
}
via1 [sub 0 $xm] $bus_y(vss)
via1 $xm $bus_y(vss)
via2 $t_nb $bus_y(nb)
via2 $t_na $bus_y(na)
via2 $t_vbp $bus_y(vbp)
via2 $t_vgn $bus_y(vgn)
rect metal1 [sub -0.965 0.48] [sub $pad 0.115] [add 0.965 0.48] [add $pad 0.115]
via1 0.965 $pad
rect metal2 0.805 [sub $pad 0.16] [add $t_vcn 0.2] [add $pad 0.16]
via2 $t_vcn $pad

# xm8, vcp sink on vgn
set x8 -7.16
device xm8 $nfet {w 1 l 4 nf 1 guard 0} $x8 $yn1
set pad8 [expr {$yn1 + 0.5 + 0.275}]
rect metal1 [sub 0 [sub $xm 0.1]] [sub $yn1 0.2] [strip $x8 1 4 0] [add $yn1 0.2]
set x [strip $x8 1 4 1]
via1 $x $yn1
rect metal2 [sub $x 0.16] [sub $yn1 0.16] [add $t_vcp 0.2] [add $yn1 0.16]
via2 $t_vcp $yn1
via1 $x8 $pad8
rect metal2 [sub $t_vgn 0.2] [sub $pad8 0.16] [add $x8 0.16] [add $pad8 0.16]
via2 $t_vgn $pad8

#----------------------------------------------------------------
# NMOS 1:4 pair xm1 (A) / xm2 (B): D BB AA BB D, every island of the pair two
# fingers around a shared drain strip, with xm2's source ns on the outer strips.
# The A island's right finger is a dummy with gate, source and drain all on na,
# so it carries no current and LVS drops it.
#----------------------------------------------------------------
set l 2.0
set n2_islands {
    -9.295 1 {vss vss}    dummy
    -5.22  2 {ns nb ns}   vgnx
     0.0   2 {vss na na}  vgn
     5.22  2 {ns nb ns}   vgnx
     9.295 1 {vss vss}    dummy
}
set pad [expr {$yn2 + $w / 2.0 + 0.275}]
set padb [expr {$yn2 - $w / 2.0 - 0.275}]
array unset bus_y
set bus_y(ns) [sub $yn2 4.0]
set bus_y(vss) [sub $yn2 2.5]
set bus_y(na) [sub $yn2 1.0]
set bus_y(nb) [add $yn2 1.0]
array unset xs
set x_ns_res 16.5
set xs(ns) [list $x_ns_res]
set xs(vss) [list [sub 0 $xm_pair] $xm_pair]
set xs(na) [list $t_na]
set xs(nb) [list $t_nb]
set xs(vgnx) {}
set index 0
foreach {c n nets role} $n2_islands {
    device n2_island$index $nfet [list w 10 l 2 nf $n guard 0] $c $yn2
    incr index
    for {set j 0} {$j <= $n} {incr j} {
        set net [lindex $nets $j]
        set x [strip $c $n $l $j]
        lappend xs($net) $x
        via1 $x $bus_y($net)
    }
    if {$role == "dummy"} {
        dummy_tie $c $l [expr {$c < 0 ? -1 : 1}] $yn2 $w $pad
    } elseif {$role == "vgnx"} {
        for {set i 0} {$i < $n} {incr i} {
            set x [gate $c $n $l $i]
            lappend xs(vgnx) $x
            via1 $x $padb
        }
    }
}
foreach net {ns vss na nb} {
    bus $bus_y($net) $xs($net)
}
bus $padb $xs(vgnx) 0.32
via1 [sub 0 $xm_pair] $bus_y(vss)
via1 $xm_pair $bus_y(vss)
via2 $t_na $bus_y(na)
via2 $t_nb $bus_y(nb)

# xm1 gate to vgn, dummy gate to its na strip
set x [gate 0 2 $l 0]
via1 $x $pad
rect metal2 [sub $t_vgn 0.2] [sub $pad 0.16] [add $x 0.16] [add $pad 0.16]
via2 $t_vgn $pad
dummy_tie [gate 0 2 $l 1] $l 1 $yn2 $w $pad

#----------------------------------------------------------------
# vcn diode xm6 and vcp pull-down xm9, stacked so that their facing gate
# contacts merge into one vcn strip
#----------------------------------------------------------------
set y6 -7.275
set y9 -8.45
set ypc -7.925
device xm6 $nfet {w 0.75 l 16 nf 1 guard 0} -1.16 $y6
device xm9 $nfet {w 0.5 l 20 nf 1 guard 0} 0.84 $y9
rect metal1 [sub 0 [sub $xm 0.1]] [sub $y6 0.175] [add [strip -1.16 1 16 0] 0.115] [add $y6 0.175]
rect metal1 [sub 0 [sub $xm 0.1]] [sub $y9 0.15] [add [strip 0.84 1 20 0] 0.115] [add $y9 0.15]
set x [strip -1.16 1 16 1]
rect metal1 [sub $x 0.115] [sub $ypc 0.025] [add $x 0.115] [sub $y6 0.225]
via1 9.9 $ypc
rect metal2 9.74 [sub $ypc 0.16] [add $t_vcn 0.2] [add $ypc 0.16]
via2 $t_vcn $ypc
set x [strip 0.84 1 20 1]
via1 $x $y9
rect metal2 [sub $x 0.16] [sub $y9 0.16] [add $t_vcp 0.2] [add $y9 0.16]
via2 $t_vcp $y9

#----------------------------------------------------------------
# xr1 with a dummy strip on each side; ns is the middle strip's bottom end
#----------------------------------------------------------------
set xr $x_ns_res
set yr 10.15
device xr1 sky130_fd_pr__res_high_po_1p41 {l 26.7 nx 3 guard 0} $xr $yr
rect metal1 [sub $xr 2.545] [add $yr 15.25] [add $xr 2.545] [add $yr 16.05]
rect metal1 [sub $xr 2.545] [sub $yr 16.05] [sub $xr 1.235] [sub $yr 15.25]
rect metal1 [add $xr 1.235] [sub $yr 16.05] [add $xr 2.545] [sub $yr 15.25]
via1 $xr $bus_y(ns)

#----------------------------------------------------------------
# vcn source xm5 and vcp diode xm7
#----------------------------------------------------------------
set y7 28.75
set x7 13.94
device xm7 $pfet {w 1 l 6 nf 1 guard 0} $x7 $y7
set pad7 [expr {$y7 + 0.5 + 0.32}]
set x [strip $x7 1 6 0]
rect metal1 [sub $x 0.16] [sub $y7 0.16] [add $x 0.5] [add $pad7 0.115]
via1 $x $y7
rect metal2 [sub $t_vcp 0.2] [sub $y7 0.16] [add $x 0.16] [add $y7 0.16]
via2 $t_vcp $y7
set x [strip $x7 1 6 1]
rect metal1 [sub $x 0.115] [sub $y7 0.2] 19.65 [add $y7 0.2]

set y5 32.85
set x5 18.36
device xm5 $pfet {w 4 l 1 nf 1 guard 0} $x5 $y5
set pad5 [expr {$y5 + 2.0 + 0.32}]
set x [strip $x5 1 1 1]
rect metal1 [sub $x 0.115] [sub $y5 0.2] 19.65 [add $y5 0.2]
set x [strip $x5 1 1 0]
via1 $x $y5
rect metal2 [sub $t_vcn 0.2] [sub $y5 0.16] [add $x 0.16] [add $y5 0.16]
via2 $t_vcn $y5
via1 $x5 $pad5
rect metal2 [sub $t_vbp 0.2] [sub $pad5 0.16] [add $x5 0.16] [add $pad5 0.16]
via2 $t_vbp $pad5

#----------------------------------------------------------------
# Tap rings
#----------------------------------------------------------------
ring [sub 0 $xm] [sub $yp1 $ring_p] $xm [add $yp1 $ring_p] n
ring [sub 0 $xm] [sub $yp2 $ring_p] $xm [add $yp2 $ring_p] n
ring $xm 27.25 19.75 35.85 n
ring [sub 0 $xm] [sub $yn1 $ring_n2] $xm [add $yn1 $ring_n2] p
ring [sub 0 $xm_pair] [sub $yn2 $ring_n2] $xm_pair [add $yn2 $ring_n2] p
ring [sub 0 $xm] -9.65 13.25 -5.95 p
ring 13.25 -5.95 19.75 26.25 p

#----------------------------------------------------------------
# Tracks
#----------------------------------------------------------------
track $t_pa [sub $yp2 6.0] [sub $yp1 6.0]
track $t_pb [sub $yp2 4.5] [sub $yp1 4.5]
track $t_na [sub $yn2 1.0] [sub $yn1 2.5]
track $t_nb [add $yn2 1.0] [sub $yn1 3.5]
track $t_vgn [add $yn2 5.275] [sub $yp2 3.0]
track $t_vbp [add $yn1 2.5] [add $yp1 9.32]
track $t_vcn $ypc $y5
track $t_vcp $y9 [add $yp2 9.32]

#----------------------------------------------------------------
# Flatten and label
#----------------------------------------------------------------
flatten mb_core
load mb_core

mark vdd metal2 0.645 [add $yp1 3.0]
mark vss metal2 0 [sub $yn2 2.5]
mark vbp metal3 $t_vbp 45.0
mark vcp metal3 $t_vcp 20.0
mark vgn metal3 $t_vgn 20.0
mark vgnx metal2 0 [sub $yn2 5.275]
mark ns metal2 12.0 [sub $yn2 4.0]
mark vcn metal3 $t_vcn 20.0
mark na metal3 $t_na 4.0
mark nb metal3 $t_nb 4.0
mark pa metal3 $t_pa 30.0
mark pb metal3 $t_pb 30.0

select top cell
units microns
puts "mb_core bounding box (um): [box values]"

cd build/layout
save mb_core
gds write mb_core
quit -noprompt
