set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
cd $out

drc off
load switch_core

# painting

proc g {v} { return [expr {round($v * 200.0) / 200.0}] }

proc at {x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

proc grown {x1 y1 x2 y2 d} {
    return [list [expr {min($x1,$x2) - $d}] [expr {min($y1,$y2) - $d}] [expr {max($x1,$x2) + $d}] [expr {max($y1,$y2) + $d}]]
}

# vias with metal on both sides
proc via1 {x1 y1 x2 y2 {mx 0.03} {my 0.03}} {
    lassign [list [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]] x1 y1 x2 y2
    rect m1 [expr {$x1 - $mx}] [expr {$y1 - $my}] [expr {$x2 + $mx}] [expr {$y2 + $my}]
    rect m2 [expr {$x1 - $mx}] [expr {$y1 - $my}] [expr {$x2 + $mx}] [expr {$y2 + $my}]
    rect via1 $x1 $y1 $x2 $y2
}

proc via2 {x1 y1 x2 y2} {
    rect m2 {*}[grown $x1 $y1 $x2 $y2 0.05]
    rect m3 {*}[grown $x1 $y1 $x2 $y2 0.05]
    rect via2 $x1 $y1 $x2 $y2
}

proc via3 {x1 y1 x2 y2} {
    rect m3 {*}[grown $x1 $y1 $x2 $y2 0.05]
    rect m4 {*}[grown $x1 $y1 $x2 $y2 0.05]
    rect via3 $x1 $y1 $x2 $y2
}

proc mcon {x1 y1 x2 y2} {
    rect li $x1 $y1 $x2 $y2
    rect m1 {*}[grown $x1 $y1 $x2 $y2 0.06]
    rect mcon $x1 $y1 $x2 $y2
}

# via stack on a point
proc stack {x y {size 0.8} {from 1} {to 4}} {
    set h [expr {$size / 2.0}]
    if {$from <= 1 && $to >= 2} { via1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }
    if {$from <= 2 && $to >= 3} { via2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }
    if {$from <= 3 && $to >= 4} { via3 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }
}

# tap strip, n or p, up to metal1
# keep holds its contacts back from the ends, where another strip joins it
proc tie {kind x1 y1 x2 y2 {keep 0.2}} {
    lassign [list [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]] x1 y1 x2 y2
    rect mv${kind}sd $x1 $y1 $x2 $y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    if {$x2 - $x1 >= $y2 - $y1} {
        rect mv${kind}sc [expr {$x1 + $keep}] [expr {$yc - 0.085}] [expr {$x2 - $keep}] [expr {$yc + 0.085}]
        rect li $x1 [expr {$yc - 0.085}] $x2 [expr {$yc + 0.085}]
        mcon [expr {$x1 + $keep + 0.05}] [expr {$yc - 0.085}] [expr {$x2 - $keep - 0.05}] [expr {$yc + 0.085}]
    } else {
        rect mv${kind}sc [expr {$xc - 0.085}] [expr {$y1 + $keep}] [expr {$xc + 0.085}] [expr {$y2 - $keep}]
        rect li [expr {$xc - 0.085}] $y1 [expr {$xc + 0.085}] $y2
        mcon [expr {$xc - 0.085}] [expr {$y1 + $keep + 0.05}] [expr {$xc + 0.085}] [expr {$y2 - $keep - 0.05}]
    }
}

# tap ring inside a rectangle
proc ring {kind x1 y1 x2 y2 {w 0.5}} {
    tie $kind $x1 $y1 $x2 [expr {$y1 + $w}]
    tie $kind $x1 [expr {$y2 - $w}] $x2 $y2
    tie $kind $x1 $y1 [expr {$x1 + $w}] $y2 [expr {$w + 0.45}]
    tie $kind [expr {$x2 - $w}] $y1 $x2 $y2 [expr {$w + 0.45}]
}

# tap ring centred on a rectangle's edges
proc ring_on {kind x1 y1 x2 y2 {w 0.5}} {
    set h [expr {$w / 2.0}]
    ring $kind [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}] $w
}

proc frame {layer x1 y1 x2 y2 w} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $w}]
    rect $layer $x1 [expr {$y2 - $w}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $w}] $y2
    rect $layer [expr {$x2 - $w}] $y1 $x2 $y2
}

# devices

# the generator puts a cell's lower left corner at the box, so each cell is
# moved until its centre (for a transistor, the centre of its fingers) is at x y
proc centre {name x y} {
    select cell $name
    units microns
    lassign [box values] x1 y1 x2 y2
    units internal
    set dx [g [expr {$x - ($x1 + $x2) / 2.0}]]
    set dy [g [expr {$y - ($y1 + $y2) / 2.0}]]
    if {$dx >= 0} { move e ${dx}um } else { move w [expr {-$dx}]um }
    if {$dy >= 0} { move n ${dy}um } else { move s [expr {-$dy}]um }
    select clear
}

proc fet {name type w l nf x y} {
    global dev
    at 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_g5v0d10v5 $name w $w l $l nf $nf guard 0
    foreach key {type w l nf x y} { set dev($name,$key) [set $key] }
    set dev($name,pitch) [expr {$l + 0.29}]
    set dev($name,half) [expr {($nf * ($l + 0.29) + 0.29) / 2.0}]
    if {$type eq "nfet"} { set dev($name,pad) {0.16 0.39} } else { set dev($name,pad) {0.205 0.435} }
    centre $name $x $y
}

proc stripe_x {name k} {
    global dev
    return [expr {$dev($name,x) + ($k - $dev($name,nf) / 2.0) * $dev($name,pitch)}]
}

proc left_of {name} { global dev; return [expr {$dev($name,x) - $dev($name,half)}] }
proc right_of {name} { global dev; return [expr {$dev($name,x) + $dev($name,half)}] }
proc top_of {name} { global dev; return [expr {$dev($name,y) + $dev($name,w) / 2.0}] }
proc bottom_of {name} { global dev; return [expr {$dev($name,y) - $dev($name,w) / 2.0}] }

# metal2 band over the upper (side 1) or lower half of the fingers, with via1
# on the even (parity 0, the sources) or the odd stripes
proc band {name parity side {x1 ""} {x2 ""}} {
    global dev
    set y0 $dev($name,y)
    set h [expr {$dev($name,w) / 2.0}]
    # wide bands need 0.28 um between them
    set split [expr {$dev($name,w) >= 6 ? 0.21 : 0.15}]
    if {$side > 0} {
        set ya [expr {$y0 + $split}]
        set yb [expr {$y0 + $h - 0.09}]
    } else {
        set ya [expr {$y0 - $h + 0.09}]
        set yb [expr {$y0 - $split}]
    }
    for {set k $parity} {$k <= $dev($name,nf)} {incr k 2} {
        set xs [stripe_x $name $k]
        via1 [expr {$xs - 0.13}] $ya [expr {$xs + 0.13}] $yb 0 0.03
    }
    if {$x1 eq ""} { set x1 [left_of $name] }
    if {$x2 eq ""} { set x2 [right_of $name] }
    set box [list $x1 [expr {$ya - 0.03}] $x2 [expr {$yb + 0.03}]]
    rect m2 {*}$box
    return $box
}

# metal1 bar over the gate contacts on top (side 1) or bottom, out to x1 or x2
proc gatebar {name side {reach 0.2} {x1 ""} {x2 ""}} {
    global dev
    set h [expr {$dev($name,w) / 2.0}]
    lassign $dev($name,pad) p1 p2
    set xl [expr {[stripe_x $name 0] + 0.165}]
    set xr [expr {[stripe_x $name $dev($name,nf)] - 0.165}]
    if {$x1 ne ""} { set xl [expr {min($x1, $xl)}] }
    if {$x2 ne ""} { set xr [expr {max($x2, $xr)}] }
    set ya [expr {$dev($name,y) + $side * ($h + $p1)}]
    set yb [expr {$dev($name,y) + $side * ($h + $p2 + $reach)}]
    rect m1 $xl $ya $xr $yb
    return [list $xl [expr {min($ya,$yb)}] $xr [expr {max($ya,$yb)}]]
}

# metal3 and metal4 tooth over a block of rows, down to the bands of its own net
proc teeth {x1 x2 y1 y2 bands} {
    rect m3 $x1 $y1 $x2 $y2
    rect m4 $x1 $y1 $x2 $y2
    rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    foreach b $bands {
        lassign $b bx1 by1 bx2 by2
        set ax [expr {max($x1, $bx1) + 0.15}]
        set bx [expr {min($x2, $bx2) - 0.15}]
        set ay [expr {max($y1, $by1) + 0.1}]
        set by [expr {min($y2, $by2) - 0.1}]
        if {$bx - $ax >= 0.3 && $by - $ay >= 0.3} { rect via2 $ax $ay $bx $by }
    }
}

# spine plate on metal3 and metal4
proc spine {x1 y1 x2 y2} {
    rect m3 $x1 $y1 $x2 $y2
    rect m4 $x1 $y1 $x2 $y2
    rect via3 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

proc spine_to_bands {x1 y1 x2 y2 bands} {
    foreach b $bands {
        lassign $b bx1 by1 bx2 by2
        set ax [expr {max($x1, $bx1) + 0.15}]
        set bx [expr {min($x2, $bx2) - 0.15}]
        set ay [expr {max($y1, $by1) + 0.1}]
        set by [expr {min($y2, $by2) - 0.1}]
        if {$bx - $ax >= 0.3 && $by - $ay >= 0.3} { rect via2 $ax $ay $bx $by }
    }
}

# vias from a tap strip up to metal3, or metal2
proc strip_up {x1 x2 y {to 3}} {
    for {set x [expr {$x1 + 0.4}]} {$x + 0.4 <= $x2} {set x [expr {$x + 2.0}]} {
        via1 $x [expr {$y - 0.13}] [expr {$x + 0.4}] [expr {$y + 0.13}]
        if {$to >= 3} { via2 $x [expr {$y - 0.14}] [expr {$x + 0.4}] [expr {$y + 0.14}] }
    }
}

# power column

# half width of the widest power row, rings and spines follow it
set H 33.4

# M1, 250 fingers in three rows
foreach name {M1a M1b M1c} nf {83 83 84} y {0.0 12.6 25.2} {
    fet $name pfet 10 0.5 $nf 0 $y
    lappend bands(vbat) [band $name 0 1]
    lappend bands(lin) [band $name 1 -1]
    gatebar $name 1 0.2 [expr {-$H - 1.2}]
    gatebar $name -1 0.2 [expr {-$H - 1.2}]
    foreach side {1 -1} {
        set yb [expr {$y + $side * 5.42}]
        via1 [expr {-$H - 1.1}] [expr {$yb - 0.165}] [expr {-$H - 0.7}] [expr {$yb + 0.165}]
    }
}
rect m2 [expr {-$H - 1.2}] -5.64 [expr {-$H - 0.6}] 30.84

# n taps and well
ring n [expr {-$H - 2.3}] -6.55 [expr {$H + 2.3}] 31.75
foreach y {6.3 18.9} { tie n [expr {-$H - 2.05}] [expr {$y - 0.25}] [expr {$H + 2.05}] [expr {$y + 0.25}] 0.45 }
rect nwell [expr {-$H - 2.7}] -6.95 [expr {$H + 2.7}] 32.15
# p+ ring to vss, for the holes that lin injects when it rises above the battery
ring p [expr {-$H - 4.2}] -8.45 [expr {$H + 4.2}] 33.65

# M2 and M3, a row of 80 fingers each, with M6 beside M2 and M5 beside M3
set yM2 -17.5
set yM3 -30.1
fet M2 nfet 10 0.5 80 0 $yM2
lappend bands(lin) [band M2 1 1]
lappend bands(vss) [band M2 0 -1]
fet M3 nfet 10 0.5 80 0 $yM3
lappend bands(vss) [band M3 0 1]
lappend bands(lout) [band M3 1 -1]
foreach name {M2 M3} y [list $yM2 $yM3] {
    gatebar $name 1 0.2 [expr {-$H - 1.2}]
    gatebar $name -1 0.2 [expr {-$H - 1.2}]
    foreach side {1 -1} {
        set yb [expr {$y + $side * 5.375}]
        via1 [expr {-$H - 1.1}] [expr {$yb - 0.165}] [expr {-$H - 0.7}] [expr {$yb + 0.165}]
    }
    rect m2 [expr {-$H - 1.2}] [expr {$y - 5.59}] [expr {-$H - 0.6}] [expr {$y + 5.59}]
}

# right end of the row, and the gate buses of M5 and M6, which come down on
# metal2 from over the top of the cell
set xr 59.5
set xg5 38.5
set xgd 39.6
foreach {name w nf x y bus} [list M6 7 2 42.0 $yM2 $xgd  M5 10 20 48.9 $yM3 $xg5] {
    fet $name nfet $w 0.5 $nf $x $y
    gatebar $name 1 0.2 [expr {$bus - 0.3}]
    gatebar $name -1 0.2 [expr {$bus - 0.3}]
    foreach side {1 -1} {
        set yb [expr {$y + $side * ($w / 2.0 + 0.375)}]
        via1 [expr {$bus - 0.2}] [expr {$yb - 0.165}] [expr {$bus + 0.2}] [expr {$yb + 0.165}]
    }
}
lappend bands(lin) [band M6 1 1]
lappend bands(vss) [band M6 0 -1]
lappend bands(vss) [band M5 0 1]
lappend bands(tx) [band M5 1 -1]
rect m2 [expr {$xg5 - 0.3}] [expr {$yM3 - 5.59}] [expr {$xg5 + 0.3}] 39.05
rect m2 [expr {$xgd - 0.3}] [expr {$yM2 - 4.09}] [expr {$xgd + 0.3}] 40.05

# p+ ring to vss with a strip between the two rows, then an n-well collector
# ring to vbat for the electrons that lin, lout and tx inject below ground
ring p [expr {-$H - 2.3}] -36.65 $xr -10.95
tie p [expr {-$H - 2.05}] -24.05 [expr {$xr - 0.25}] -23.55 0.45
frame nwell [expr {-$H - 4.3}] -38.4 [expr {$xr + 2.0}] -9.15 1.2
ring_on n [expr {-$H - 3.7}] -37.8 [expr {$xr + 1.4}] -9.75

# M4, two rows in the island
set yM4 {-63.35 -50.75}
foreach name {M4a M4b} y $yM4 {
    fet $name nfet 10 0.5 80 0 $y
    lappend bands(lout) [band $name 0 1]
    lappend bands(tx) [band $name 1 -1]
    gatebar $name 1 0.2 "" [expr {$H + 1.2}]
    gatebar $name -1 0.2 "" [expr {$H + 1.2}]
    foreach side {1 -1} {
        set yb [expr {$y + $side * 5.375}]
        via1 [expr {$H + 0.7}] [expr {$yb - 0.165}] [expr {$H + 1.1}] [expr {$yb + 0.165}]
    }
}
rect m2 [expr {$H + 0.6}] -68.94 [expr {$H + 1.2}] -45.16

# p-well ties at lout
set xi 79.5
ring p [expr {-$H - 2.3}] -69.9 [expr {$xi + 0.5}] -44.2
tie p [expr {-$H - 2.05}] -57.3 [expr {$xi + 0.25}] -56.8 0.45
# deep n-well ring at lout, then p+ ring to vss
rect dnwell [expr {-$H - 3.6}] -71.2 [expr {$xi + 1.8}] -42.9
frame nwell [expr {-$H - 4.15}] -71.75 [expr {$xi + 2.35}] -42.35 1.58
ring_on n [expr {-$H - 3.36}] -70.96 [expr {$xi + 1.56}] -43.14
ring p [expr {-$H - 5.65}] -73.25 [expr {$xi + 3.85}] -40.1

# spines, with the tx strap up to M5 and the vbat strap over the boot region
set sx [expr {$H + 6.0}]
set spines(vbat) [list [expr {-$sx}] 26.0 $sx 37.0]
set spines(lin) [list [expr {-$sx}] -17.0 45.0 -0.6]
set spines(vss) [list [expr {-$sx}] -30.0 58.0 -17.6]
set spines(lout) [list [expr {-$sx}] -49.9 35.4 -30.6]
set spines(tx) [list [expr {-$sx}] -76.0 58.0 -64.0]
foreach net {vbat lin vss lout tx} {
    spine {*}$spines($net)
    spine_to_bands {*}$spines($net) $bands($net)
}
spine 36.0 -64.2 58.0 -30.6
spine_to_bands 36.0 -64.2 58.0 -30.6 $bands(tx)
spine [expr {$sx - 0.2}] 31.0 106.0 37.0

# teeth of M1 and M4
for {set i 0} {$i < 16} {incr i} {
    set x1 [expr {-32.0 + 4.0 * $i}]
    set x2 [expr {$x1 + 3.4}]
    if {$i % 2 == 0} {
        teeth $x1 $x2 0.0 26.0 $bands(vbat)
        teeth $x1 $x2 -63.4 -49.9 $bands(lout)
    } else {
        teeth $x1 $x2 -0.6 25.4 $bands(lin)
        teeth $x1 $x2 -64.0 -50.5 $bands(tx)
    }
}

# rings up to their spines
strip_up [expr {-$H - 1.8}] [expr {$H + 1.8}] 31.5
# the middle strip passes under the gate bus of M5
strip_up [expr {-$H - 1.8}] [expr {$xg5 - 1.2}] -23.8
strip_up [expr {$xg5 + 1.2}] [expr {$xr - 1.5}] -23.8
# clear of the gate buses of M3 and M4
strip_up [expr {-$H + 1.0}] [expr {$H - 1.0}] -44.45
strip_up [expr {-$H + 1.0}] [expr {$H - 1.0}] -43.14

# links between the rings
foreach x {-20.0 0.0 20.0} {
    via1 $x -9.88 [expr {$x + 0.6}] -9.62
    via1 $x -6.43 [expr {$x + 0.6}] -6.17
    rect m2 $x -9.91 [expr {$x + 0.6}] -6.14
    set x [expr {$x + 5.0}]
    via1 $x -11.33 [expr {$x + 0.6}] -11.07
    via1 $x -8.33 [expr {$x + 0.6}] -8.07
    rect m2 $x -11.36 [expr {$x + 0.6}] -8.04
    via1 $x -36.53 [expr {$x + 0.6}] -36.27
    via1 $x -40.48 [expr {$x + 0.6}] -40.22
    rect m2 $x -40.51 [expr {$x + 0.6}] -36.24
}

# drivers

# in a driver row the pfets sit over the nfets, gates facing a gap at yr, with
# vbat along the top and vss along the bottom. sources take the outer half of
# every finger and drains the inner half

proc pfet_at {name w l nf x yr} { fet $name pfet $w $l $nf $x [expr {$yr + 1.0 + $w / 2.0}] }
proc nfet_at {name w l nf x yr} { fet $name nfet $w $l $nf $x [expr {$yr - 1.0 - $w / 2.0}] }

# rails run on to the straps in the channel
proc row_rails {x1 x2 yr} {
    global vss_strap vbat_strap
    tie n $x1 [expr {$yr + 13.9}] $x2 [expr {$yr + 14.4}]
    tie p $x1 [expr {$yr - 12.4}] $x2 [expr {$yr - 11.9}]
    rect nwell [expr {$x1 - 0.4}] $yr [expr {$x2 + 0.4}] [expr {$yr + 14.8}]
    rect m2 $x1 [expr {$yr + 13.7}] [lindex $vbat_strap 1] [expr {$yr + 14.6}]
    rect m2 $x1 [expr {$yr - 12.6}] [lindex $vss_strap 1] [expr {$yr - 11.7}]
    strip_up $x1 $x2 [expr {$yr + 14.15}] 2
    strip_up $x1 $x2 [expr {$yr - 12.15}] 2
    foreach strap [list $vbat_strap $vss_strap] y [list [expr {$yr + 14.15}] [expr {$yr - 12.15}]] {
        lassign $strap a b
        via2 [expr {$a + 0.2}] [expr {$y - 0.3}] [expr {$b - 0.2}] [expr {$y + 0.3}]
    }
}

# sources of a device to its rail
proc to_rail {name yr} {
    global dev
    if {$dev($name,type) eq "pfet"} {
        lassign [band $name 0 1] x1 y1 x2 y2
        rect m2 $x1 $y2 $x2 [expr {$yr + 13.7}]
    } else {
        lassign [band $name 0 -1] x1 y1 x2 y2
        rect m2 $x1 [expr {$yr - 11.7}] $x2 $y1
    }
}

# drains of a device, out to xa or xb
proc drains {name xa xb} {
    global dev
    set side [expr {$dev($name,type) eq "pfet" ? -1 : 1}]
    return [band $name 1 $side [expr {min($xa, [left_of $name])}] [expr {max($xb, [right_of $name])}]]
}

# gate plate in the gap
proc plate {yr xa xb args} {
    set l $xa
    set r $xb
    foreach name $args {
        set l [expr {min($l, [stripe_x $name 0] + 0.165)}]
        set r [expr {max($r, [stripe_x $name [set ::dev($name,nf)]] - 0.165)}]
    }
    rect m1 $l [expr {$yr - 0.84}] $r [expr {$yr + 0.795}]
}

# output link
proc link {x yr} { rect m2 [expr {$x - 0.2}] [expr {$yr - 1.3}] [expr {$x + 0.2}] [expr {$yr + 1.3}] }

# gate inputs from metal2 and from metal3
proc gate_in {x yr} { via1 [expr {$x - 0.2}] [expr {$yr - 0.2}] [expr {$x + 0.2}] [expr {$yr + 0.2}] }
proc gate_in3 {x y} {
    via1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# inverter straps for a placed pair
proc inverter {p n yr xin xout {yin ""}} {
    to_rail $p $yr
    to_rail $n $yr
    drains $p [expr {$xout - 0.2}] [expr {$xout + 0.2}]
    drains $n [expr {$xout - 0.2}] [expr {$xout + 0.2}]
    link $xout $yr
    plate $yr [expr {$xin - 0.35}] [expr {$xin + 0.35}] $p $n
    if {$yin eq ""} { gate_in $xin $yr } else { gate_in3 $xin $yin }
}

# output to the next input
proc hop {xa xb yr} { rect m2 [expr {min($xa,$xb) - 0.2}] [expr {$yr - 0.2}] [expr {max($xa,$xb) + 0.2}] [expr {$yr + 0.2}] }

# two-input NOR in two columns, input a on the left and on the supply side of
# the PMOS stack, input b on the right. returns the inputs, the junction
# of the stack and the output
proc nor2 {pa pb na nb yr} {
    global xc
    set xj [expr {$xc($pa) + 1.14}]
    set xz [expr {$xc($pa) + 2.34}]
    foreach d [list $pa $na $nb] { to_rail $d $yr }
    lassign [drains $pa [expr {$xj - 0.2}] [expr {$xj + 0.2}]] - jy1
    lassign [band $pb 0 1 [expr {$xj - 0.2}]] - - - jy2
    rect m2 [expr {$xj - 0.2}] $jy1 [expr {$xj + 0.2}] $jy2
    drains $pb [expr {$xz - 0.2}] [expr {$xz + 0.2}]
    drains $na [left_of $na] [right_of $nb]
    drains $nb [left_of $na] [right_of $nb]
    link $xz $yr
    set xa [expr {$xc($pa) - 1.14}]
    set xb [expr {$xc($pb) + 1.14}]
    plate $yr [expr {$xa - 0.35}] [expr {$xa + 0.35}] $pa $na
    plate $yr [expr {$xb - 0.35}] [expr {$xb + 0.35}] $pb $nb
    return [list $xa $xb $xj [expr {($jy1 + $jy2) / 2.0}] $xz]
}

# output on to metal4
proc up4 {x y} {
    via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

set x0 -96.0
set yr1 12.0
set yr2 -16.0
set yr3 -43.75
# channel between drivers and power column
set xg2 -50.0
set xm1 -49.0
set vss_strap {-47.8 -45.8}
set vbat_strap {-45.0 -43.0}
# g5 and gd rise on metal4 beside the channel and cross over the top of the cell
set xg5v -52.5
set xgdv -53.5
set yg5 38.8
set ygd 39.8

# M1's driver, a NAND of p_on and s2 and four tapered inverters
set r $yr1
foreach {p wp lp nfp n wn ln nfn dx} {
    M10 2 0.5 1  M11 1 0.5 1  1.5
    M14 2 0.5 1  M16 2 0.5 1  3.9
    M15 2 0.5 1  M17 2 0.5 1  7.9
    M12 1 1 1    M13 4 0.5 1  11.3
    M18 3 0.5 1  M19 1.5 0.5 1 14.8
    M20 12 0.5 1 M21 5 0.5 1  18.3
    M22 12 0.5 4 M23 10 0.5 2 23.0
    M24 10 0.5 20 M25 10 0.5 8 35.2
} {
    set xc($p) [expr {$x0 + $dx}]
    pfet_at $p $wp $lp $nfp $xc($p) $r
    nfet_at $n $wn $ln $nfn $xc($p) $r
}
row_rails [expr {$x0 - 0.5}] [expr {$xc(M24) + 8.6}] $r

# M10's drains go nowhere, it loads p_on as the other inputs are loaded
set xin [expr {$xc(M10) - 1.14}]
foreach d {M10 M11} { to_rail $d $r; drains $d [expr {$xc(M10) + 0.84}] [expr {$xc(M10) + 1.24}] }
link [expr {$xc(M10) + 1.04}] $r
set inner(pb) [list m2 [expr {$xc(M10) + 1.04}] $r]
gate_in $xin $r
rect m2 [expr {$x0 - 0.5}] [expr {$r - 0.2}] $xin [expr {$r + 0.2}]
set pins(p_on) [list m2 [expr {$x0 - 0.5}] [expr {$r - 0.2}] [expr {$x0 + 0.1}] [expr {$r + 0.2}]]
plate $r [expr {$xin - 0.35}] [expr {$xin + 0.35}] M10 M11 M14 M16

# NAND, M16 and M17 in series
set xz [expr {$xc(M14) + 1.04}]
set xj [expr {$xc(M14) + 2.0}]
foreach d {M14 M15 M17} { to_rail $d $r }
drains M14 [left_of M14] [right_of M15]
drains M15 [left_of M14] [right_of M15]
drains M16 [expr {$xz - 0.2}] [expr {$xz + 0.2}]
lassign [band M16 0 -1 "" [expr {$xj + 0.2}]] - jy1
lassign [drains M17 [expr {$xj - 0.2}] [expr {$xj + 0.2}]] - - - jy2
rect m2 [expr {$xj - 0.2}] $jy1 [expr {$xj + 0.2}] $jy2
link $xz $r
set inner(z1) [list m2 $xz $r]
set inner(z1n) [list m2 $xj [expr {($jy1 + $jy2) / 2.0}]]
set xin [expr {$xc(M15) + 1.14}]
plate $r [expr {$xin - 0.35}] [expr {$xin + 0.35}] M15 M17
gate_in $xin $r
set xinb $xin

# sense of M2's gate
set xout [expr {$xc(M12) - 1.29}]
set xin [expr {$xc(M12) + 1.39}]
inverter M12 M13 $r $xin $xout [expr {$r - 0.5}]
hop $xout $xinb $r
set inner(s2) [list m2 $xout $r]
rect m3 [expr {$xin - 0.2}] [expr {$r - 0.7}] [expr {$xg2 + 0.2}] [expr {$r - 0.3}]

# taper, z1 crossing M12 on metal3
set xin [expr {$xc(M18) - 1.14}]
via2 [expr {$xz - 0.2}] [expr {$r + 0.3}] [expr {$xz + 0.2}] [expr {$r + 0.7}]
rect m3 [expr {$xz - 0.2}] [expr {$r + 0.3}] [expr {$xin + 0.2}] [expr {$r + 0.7}]
set prev ""
foreach {p n m out} {M18 M19 0.54 a1  M20 M21 0.54 b1  M22 M23 1.725 c1  M24 M25 8.045 m1_gate} {
    set xin [expr {$xc($p) - $m - 0.6}]
    set xout [expr {$xc($p) + $m + 0.5}]
    if {$prev eq ""} { inverter $p $n $r $xin $xout [expr {$r + 0.5}] } else { inverter $p $n $r $xin $xout; hop $prev $xin $r }
    set prev $xout
    set inner($out) [list m2 $xout $r]
}
unset inner(m1_gate)
# on to M1's gate bus
hop $prev [expr {-$H - 0.9}] $r
set pins(m1_gate) [list m2 [expr {$xm1 + 0.5}] [expr {$r - 0.2}] [expr {$xm1 + 1.5}] [expr {$r + 0.2}]]
via2 [expr {$xm1 - 0.2}] [expr {$r - 0.2}] [expr {$xm1 + 0.2}] [expr {$r + 0.2}]

# M2's driver, a NOR of n_on and s1 and four tapered inverters
set r $yr2
foreach {p wp lp nfp n wn ln nfn dx} {
    M30 2 0.5 1  M31 1 0.5 1  1.5
    M34 4 0.5 1  M36 1 0.5 1  5.0
    M35 4 0.5 1  M37 1 0.5 1  8.6
    M32 4 0.5 1  M33 1 1 1    12.0
    M38 3 0.5 1  M39 1.5 0.5 1 15.5
    M40 12 0.5 1 M41 5 0.5 1  19.0
    M42 10 0.5 4 M43 8 0.5 2  23.7
    M44 10 0.5 12 M45 10 0.5 5 32.75
} {
    set xc($p) [expr {$x0 + $dx}]
    pfet_at $p $wp $lp $nfp $xc($p) $r
    nfet_at $n $wn $ln $nfn $xc($p) $r
}
# the row runs on to the left under the damping request
row_rails [expr {$x0 - 20.4}] [expr {$xc(M44) + 5.4}] $r

set xin [expr {$xc(M30) - 1.14}]
set xout [expr {$xc(M30) + 1.04}]
inverter M30 M31 $r $xin $xout
rect m2 [expr {$x0 - 0.5}] [expr {$r - 0.2}] $xin [expr {$r + 0.2}]
set pins(n_on) [list m2 [expr {$x0 - 0.5}] [expr {$r - 0.2}] [expr {$x0 + 0.1}] [expr {$r + 0.2}]]
set xin [expr {$xc(M34) - 1.14}]
hop $xout $xin $r
set inner(nb) [list m2 $xout $r]
plate $r [expr {$xin - 0.35}] [expr {$xin + 0.35}] M34 M36
gate_in $xin $r

# NOR, M34 and M35 in series
set xj [expr {$xc(M34) + 1.14}]
set xz [expr {$xc(M34) + 2.34}]
foreach d {M34 M36 M37} { to_rail $d $r }
lassign [drains M34 [expr {$xj - 0.2}] [expr {$xj + 0.2}]] - jy1
lassign [band M35 0 1 [expr {$xj - 0.2}]] - - - jy2
rect m2 [expr {$xj - 0.2}] $jy1 [expr {$xj + 0.2}] $jy2
set inner(z2p) [list m2 $xj [expr {($jy1 + $jy2) / 2.0}]]
drains M35 [expr {$xz - 0.2}] [expr {$xz + 0.2}]
drains M36 [left_of M36] [right_of M37]
drains M37 [left_of M36] [right_of M37]
link $xz $r
set inner(z2) [list m2 $xz $r]
set xin [expr {$xc(M35) + 1.14}]
plate $r [expr {$xin - 0.35}] [expr {$xin + 0.35}] M35 M37
gate_in $xin $r
set xinb $xin

# sense of M1's gate
set xout [expr {$xc(M32) - 1.29}]
set xin [expr {$xc(M32) + 1.39}]
inverter M32 M33 $r $xin $xout [expr {$r - 0.5}]
hop $xout $xinb $r
set inner(s1) [list m2 $xout $r]
rect m3 [expr {$xin - 0.2}] [expr {$r - 0.7}] [expr {$xm1 + 0.2}] [expr {$r - 0.3}]
rect m3 [expr {$xm1 - 0.2}] [expr {$r - 0.7}] [expr {$xm1 + 0.2}] [expr {$yr1 + 0.25}]

set xin [expr {$xc(M38) - 1.14}]
via2 [expr {$xz - 0.2}] [expr {$r + 0.3}] [expr {$xz + 0.2}] [expr {$r + 0.7}]
rect m3 [expr {$xz - 0.2}] [expr {$r + 0.3}] [expr {$xin + 0.2}] [expr {$r + 0.7}]
set prev ""
foreach {p n m out} {M38 M39 0.54 a2  M40 M41 0.54 b2  M42 M43 1.725 c2  M44 M45 4.885 g2} {
    set xin [expr {$xc($p) - $m - 0.6}]
    set xout [expr {$xc($p) + $m + 0.5}]
    if {$prev eq ""} { inverter $p $n $r $xin $xout [expr {$r + 0.5}] } else { inverter $p $n $r $xin $xout; hop $prev $xin $r }
    set prev $xout
    set inner($out) [list m2 $xout $r]
}
# on to M2's gate bus and up to M12
hop $prev [expr {-$H - 0.9}] $r
rect m2 [expr {$xg2 - 0.25}] [expr {$r - 0.2}] [expr {$xg2 + 0.25}] [expr {$r + 0.8}]
via2 [expr {$xg2 - 0.2}] [expr {$r + 0.3}] [expr {$xg2 + 0.2}] [expr {$r + 0.7}]
rect m3 [expr {$xg2 - 0.2}] [expr {$r + 0.25}] [expr {$xg2 + 0.2}] [expr {$yr1 - 0.3}]

# damping request and its NOR, left of M2's driver. dy falls once done is up,
# or once clr and window_b are both up, and gd holds M6 on while dy and p_on
# are low
set r $yr2
set xl [expr {$x0 - 18.4}]
foreach {p wp n wn dx} {
    M72 2 M75 1 0.0
    M73 2 M76 1 3.6
    M74 2 M77 1 7.2
    M80 4 M82 2 11.2
    M81 4 M83 2 14.8
} {
    set xc($p) [expr {$xl + $dx}]
    pfet_at $p $wp 0.5 1 $xc($p) $r
    nfet_at $n $wn 0.5 1 $xc($p) $r
}

# AOI, M72 over M73 and M74 in parallel, M76 over M77
set xj [expr {$xc(M72) + 1.14}]
set xz [expr {$xc(M72) + 2.34}]
foreach d {M72 M75 M77} { to_rail $d $r }
lassign [drains M72 [expr {$xj - 0.2}] [expr {$xj + 0.2}]] - jy1
lassign [band M73 0 1 [expr {$xj - 0.2}] [right_of M74]] - - - jy2
band M74 0 1
rect m2 [expr {$xj - 0.2}] $jy1 [expr {$xj + 0.2}] $jy2
set inner(dn1) [list m2 $xj [expr {($jy1 + $jy2) / 2.0}]]
foreach d {M73 M74} { drains $d [expr {$xz - 0.2}] [right_of M74] }
foreach d {M75 M76} { drains $d [left_of M75] [right_of M76] }
link $xz $r
set inner(dy) [list m2 $xz $r]
set xk [expr {$xc(M73) + 1.8}]
lassign [band M76 0 -1 "" [expr {$xk + 0.2}]] - ky1
lassign [drains M77 [expr {$xk - 0.2}] [expr {$xk + 0.2}]] - - - ky2
rect m2 [expr {$xk - 0.2}] $ky1 [expr {$xk + 0.2}] $ky2
set inner(dn2) [list m2 $xk [expr {($ky1 + $ky2) / 2.0}]]
set xdone [expr {$xc(M72) - 1.14}]
set xclr [expr {$xc(M73) + 1.14}]
set xwindow [expr {$xc(M74) + 1.14}]
plate $r [expr {$xdone - 0.35}] [expr {$xdone + 0.35}] M72 M75
plate $r [expr {$xclr - 0.35}] [expr {$xclr + 0.35}] M73 M76
plate $r [expr {$xwindow - 0.35}] [expr {$xwindow + 0.35}] M74 M77

lassign [nor2 M80 M81 M82 M83 $r] xa3 xb3 xj yj xq3
set inner(dn3) [list m2 $xj $yj]
set inner(gd) [list m2 $xq3 $r]

# done, window_b and p_on come in over the PMOS on metal3, p_on from its pin in M1's row
set yd [expr {$r + 11.5}]
set ypon [expr {$r + 12.5}]
foreach {net x y} [list done $xdone $yd window_b $xwindow $ypon] {
    rect m3 [expr {$xl - 2.0}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$r + 0.5}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    set pins($net) [list m3 [expr {$xl - 2.0}] [expr {$y - 0.2}] [expr {$xl - 1.4}] [expr {$y + 0.2}]]
}
via2 [expr {$x0 - 0.5}] [expr {$yr1 - 0.2}] [expr {$x0 - 0.1}] [expr {$yr1 + 0.2}]
rect m3 [expr {$x0 - 0.5}] [expr {$ypon - 0.2}] [expr {$x0 - 0.1}] [expr {$yr1 + 0.2}]
rect m3 [expr {$xa3 - 0.2}] [expr {$ypon - 0.2}] [expr {$x0 - 0.1}] [expr {$ypon + 0.2}]
rect m3 [expr {$xa3 - 0.2}] [expr {$r + 0.5}] [expr {$xa3 + 0.2}] [expr {$ypon + 0.2}]
foreach x [list $xdone $xclr $xwindow $xa3] { gate_in3 $x [expr {$r + 0.5}] }

# clr leaves its pin at the right on metal2, passes under the set line on
# metal1, crosses over the top of the cell on metal3 and comes down on metal4
# across the other inputs
set yclr 37.7
set xclrv 98.6
via1 [expr {$xclrv - 0.2}] 28.47 [expr {$xclrv + 0.2}] 28.73
rect m1 [expr {$xclrv - 0.2}] 28.44 [expr {$xclrv + 0.2}] 30.76
via1 [expr {$xclrv - 0.2}] 30.47 [expr {$xclrv + 0.2}] 30.73
rect m2 [expr {$xclrv - 0.2}] 30.44 [expr {$xclrv + 0.2}] $yclr
via2 [expr {$xclrv - 0.2}] [expr {$yclr - 0.2}] [expr {$xclrv + 0.2}] [expr {$yclr + 0.2}]
rect m3 [expr {$xclr - 0.2}] [expr {$yclr - 0.2}] [expr {$xclrv + 0.2}] [expr {$yclr + 0.2}]
via3 [expr {$xclr - 0.2}] [expr {$yclr - 0.2}] [expr {$xclr + 0.2}] [expr {$yclr + 0.2}]
rect m4 [expr {$xclr - 0.2}] [expr {$r + 0.5}] [expr {$xclr + 0.2}] $yclr
via3 [expr {$xclr - 0.2}] [expr {$r + 0.3}] [expr {$xclr + 0.2}] [expr {$r + 0.7}]

# dy under the NMOS to the NOR
via2 [expr {$xz - 0.2}] [expr {$r - 1.2}] [expr {$xz + 0.2}] [expr {$r - 0.8}]
rect m3 [expr {$xz - 0.2}] [expr {$r - 4.2}] [expr {$xz + 0.2}] [expr {$r - 0.8}]
rect m3 [expr {$xz - 0.2}] [expr {$r - 4.2}] [expr {$xb3 + 0.2}] [expr {$r - 3.8}]
rect m3 [expr {$xb3 - 0.2}] [expr {$r - 4.2}] [expr {$xb3 + 0.2}] [expr {$r - 0.5}]
gate_in3 $xb3 [expr {$r - 0.5}]

# gd over the row on metal4, then up beside the channel
up4 $xq3 [expr {$r + 1.0}]
rect m4 [expr {$xq3 - 0.25}] [expr {$r + 0.7}] [expr {$xgdv + 0.3}] [expr {$r + 1.3}]
rect m4 [expr {$xgdv - 0.3}] [expr {$r + 0.7}] [expr {$xgdv + 0.3}] [expr {$ygd + 0.3}]

# M3's driver, a NAND of lo_off and zero_b and two tapered inverters, with
# M5's own last stage beside them on b3
set r $yr3
foreach {p wp lp nfp n wn ln nfn dx} {
    M50 4 0.5 1  M51 4 0.5 1  1.5
    M56 4 0.5 1  M57 4 0.5 1  5.5
    M52 10 0.5 2 M53 8 0.5 1  9.8
    M58 10 0.5 3 M59 6 0.5 2  15.0
    M54 10 0.5 12 M55 10 0.5 5 23.5
} {
    set xc($p) [expr {$x0 + $dx}]
    pfet_at $p $wp $lp $nfp $xc($p) $r
    nfet_at $n $wn $ln $nfn $xc($p) $r
}
row_rails [expr {$x0 - 0.5}] [expr {$xc(M54) + 5.4}] $r

set xin [expr {$xc(M50) - 1.14}]
rect m2 [expr {$x0 - 0.5}] [expr {$r - 0.2}] $xin [expr {$r + 0.2}]
set pins(lo_off) [list m2 [expr {$x0 - 0.5}] [expr {$r - 0.2}] [expr {$x0 + 0.1}] [expr {$r + 0.2}]]
plate $r [expr {$xin - 0.35}] [expr {$xin + 0.35}] M50 M51
gate_in $xin $r

# NAND, M51 and M57 in series
set xz [expr {$xc(M50) + 1.04}]
set xj [expr {$xc(M50) + 2.0}]
foreach d {M50 M56 M57} { to_rail $d $r }
drains M50 [left_of M50] [right_of M56]
drains M56 [left_of M50] [right_of M56]
drains M51 [expr {$xz - 0.2}] [expr {$xz + 0.2}]
lassign [band M51 0 -1 "" [expr {$xj + 0.2}]] - jy1
lassign [drains M57 [expr {$xj - 0.2}] [expr {$xj + 0.2}]] - - - jy2
rect m2 [expr {$xj - 0.2}] $jy1 [expr {$xj + 0.2}] $jy2
link $xz $r
set inner(a3) [list m2 $xz $r]
set inner(n3) [list m2 $xj [expr {($jy1 + $jy2) / 2.0}]]
set xin [expr {$xc(M56) + 1.14}]
plate $r [expr {$xin - 0.35}] [expr {$xin + 0.35}] M56 M57
gate_in3 $xin [expr {$r - 0.5}]
rect m3 [expr {$x0 - 0.5}] [expr {$r - 0.7}] $xin [expr {$r - 0.3}]
set pins(zero_b) [list m3 [expr {$x0 - 0.5}] [expr {$r - 0.7}] [expr {$x0 + 0.1}] [expr {$r - 0.3}]]

# a3 on metal3 to the first inverter
set xin [expr {$xc(M52) - 1.535}]
set xb3 [expr {$xc(M52) + 1.435}]
via2 [expr {$xz - 0.2}] [expr {$r + 0.3}] [expr {$xz + 0.2}] [expr {$r + 0.7}]
rect m3 [expr {$xz - 0.2}] [expr {$r + 0.3}] [expr {$xin + 0.2}] [expr {$r + 0.7}]
inverter M52 M53 $r $xin $xb3 [expr {$r + 0.5}]
rect m2 [expr {$xb3 - 0.25}] [expr {$r - 0.2}] [expr {$xb3 + 0.25}] [expr {$r + 0.75}]
set inner(b3) [list m2 $xb3 $r]

# M5's stage on metal2 from b3, its output up to metal4 and on to the channel
set xin [expr {$xc(M58) - 1.93}]
set xout [expr {$xc(M58) + 1.83}]
inverter M58 M59 $r $xin $xout
hop $xb3 $xin $r
set inner(g5) [list m2 $xout $r]
up4 $xout [expr {$r - 1.0}]
rect m4 [expr {$xout - 0.25}] [expr {$r - 1.3}] [expr {$xg5v + 0.3}] [expr {$r - 0.7}]
rect m4 [expr {$xg5v - 0.3}] [expr {$r - 1.3}] [expr {$xg5v + 0.3}] [expr {$yg5 + 0.3}]

# M3's stage from b3 on metal3, across M5's stage
set xin [expr {$xc(M54) - 5.485}]
set xout [expr {$xc(M54) + 5.385}]
via2 [expr {$xb3 - 0.2}] [expr {$r + 0.3}] [expr {$xb3 + 0.2}] [expr {$r + 0.7}]
rect m3 [expr {$xb3 - 0.2}] [expr {$r + 0.3}] [expr {$xin + 0.2}] [expr {$r + 0.7}]
inverter M54 M55 $r $xin $xout [expr {$r + 0.5}]
set inner(g3) [list m2 $xout $r]
# M3's gate bus comes down to meet g3
hop $xout [expr {-$H - 0.9}] $r
rect m2 [expr {-$H - 1.2}] [expr {$r - 0.2}] [expr {-$H - 0.6}] -35.69

# g5 and gd over the top of the cell and down to their gate buses
rect m4 [expr {$xg5v - 0.3}] [expr {$yg5 - 0.3}] [expr {$xg5 + 0.3}] [expr {$yg5 + 0.3}]
rect m4 [expr {$xgdv - 0.3}] [expr {$ygd - 0.3}] [expr {$xgd + 0.3}] [expr {$ygd + 0.3}]
up4 $xg5 $yg5
up4 $xgd $ygd

# straps in the channel
foreach strap [list $vss_strap $vbat_strap] {
    lassign $strap a b
    rect m3 $a [expr {$yr3 - 12.6}] $b 37.0
}
rect m4 [lindex $vbat_strap 0] 26.0 [expr {-$sx}] 37.0
via3 [expr {[lindex $vbat_strap 0] + 0.2}] 26.2 [expr {[lindex $vbat_strap 1] - 0.2}] 36.8
rect m4 [lindex $vss_strap 0] -30.0 [expr {-$sx}] -17.6
via3 [expr {[lindex $vss_strap 0] + 0.2}] -29.8 [expr {[lindex $vss_strap 1] - 0.2}] -17.8

# floating domain

# the NMOS of the floating latch and inverter sit in M4's island, right of the
# tx strap, and their PMOS in the boot well straight above. each column's gate
# link (left) and drain link (right) cross the gap between them on metal2
set yn -46.0
set yp 1.0
foreach {p wp nfp n wn nfn dx} {
    M70 10 6  M71 10 3  66.0
    M68 8 1   M69 4 1   71.0
    M60 2 1   M61 1 1   74.0
    M62 2 1   M63 1 1   77.0
} {
    set xc($p) $dx
    fet $p pfet $wp 0.5 $nfp $dx [expr {$yp + $wp / 2.0}]
    fet $n nfet $wn 0.5 $nfn $dx [expr {$yn - $wn / 2.0}]
    set m [expr {max($dev($p,half), $dev($n,half))}]
    set gl($p) [expr {$dx - $m - 0.5}]
    set dl($p) [expr {$dx + $m + 0.5}]
    # gate plates and link
    rect m1 [expr {$gl($p) - 0.35}] [expr {$yn + 0.16}] [expr {[stripe_x $n $nfn] - 0.165}] [expr {$yn + 0.69}]
    rect m1 [expr {$gl($p) - 0.35}] [expr {$yp - 0.735}] [expr {[stripe_x $p $nfp] - 0.165}] [expr {$yp - 0.205}]
    via1 [expr {$gl($p) - 0.2}] [expr {$yn + 0.26}] [expr {$gl($p) + 0.2}] [expr {$yn + 0.59}]
    via1 [expr {$gl($p) - 0.2}] [expr {$yp - 0.635}] [expr {$gl($p) + 0.2}] [expr {$yp - 0.305}]
    rect m2 [expr {$gl($p) - 0.2}] [expr {$yn + 0.23}] [expr {$gl($p) + 0.2}] [expr {$yp - 0.275}]
    # drains and their link
    if {$p ne "M70"} { drains $n [expr {$dl($p) - 0.2}] [expr {$dl($p) + 0.2}] }
    drains $p [expr {$dl($p) - 0.2}] [expr {$dl($p) + 0.2}]
    rect m2 [expr {$dl($p) - 0.2}] [expr {$yn - 0.4}] [expr {$dl($p) + 0.2}] [expr {$yp + 0.3}]
    # sources to boot and lout
    lassign [band $p 0 1] x1 y1 x2 y2
    rect m2 $x1 $y2 $x2 13.95
    lassign [band $n 0 -1] x1 y1 x2 y2
    rect m2 $x1 -57.2 $x2 $y1
    via1 [expr {$dx - 0.2}] -57.18 [expr {$dx + 0.2}] -56.92
}
# M71's drains under the tx strap to M4's gate bus
drains M71 [expr {$H + 0.6}] [expr {$dl(M70) + 0.2}]

# tracks across the gap, then fa and fb rise past the PMOS to the cascodes
set tu -30.0
set tl -31.0
set xfb 80.0
set xfa 81.2
rect m3 [expr {$gl(M68) - 0.2}] [expr {$tu - 0.2}] [expr {$xfb + 0.2}] [expr {$tu + 0.2}]
foreach xv [list $gl(M68) $gl(M60) $dl(M62)] { via2 [expr {$xv - 0.2}] [expr {$tu - 0.2}] [expr {$xv + 0.2}] [expr {$tu + 0.2}] }
rect m3 [expr {$gl(M70) - 0.2}] [expr {$tl - 0.2}] [expr {$dl(M68) + 0.2}] [expr {$tl + 0.2}]
rect m3 [expr {$dl(M60) - 0.2}] [expr {$tl - 0.2}] [expr {$xfa + 0.2}] [expr {$tl + 0.2}]
foreach xv [list $gl(M70) $dl(M68) $dl(M60) $gl(M62)] { via2 [expr {$xv - 0.2}] [expr {$tl - 0.2}] [expr {$xv + 0.2}] [expr {$tl + 0.2}] }
rect m3 [expr {$xfb - 0.2}] [expr {$tu - 0.2}] [expr {$xfb + 0.2}] 17.0
rect m3 [expr {$xfa - 0.2}] [expr {$tl - 0.2}] [expr {$xfa + 0.2}] 17.9
set inner(fb) [list m3 $dl(M62) $tu]
set inner(fc) [list m3 $dl(M68) $tl]
set inner(fa) [list m3 $dl(M60) $tl]
set inner(g4) [list m2 [expr {$H + 0.9}] -57.0]

# boot region, away from the island and the power row: an n-well collector
# ring to vbat, a p+ ring to vss with a strip under the cascodes, then the
# boot well tapped all round with the bootstrap diode in its right end
set bx1 54.0
set by1 -4.5
set bx2 106.0
set by2 37.0
frame nwell $bx1 $by1 $bx2 $by2 1.2
ring_on n [expr {$bx1 + 0.6}] [expr {$by1 + 0.6}] [expr {$bx2 - 0.6}] [expr {$by2 - 0.6}]
strip_up [expr {$bx1 + 1.0}] [expr {$bx2 - 1.0}] [expr {$by2 - 0.6}]
ring p [expr {$bx1 + 2.0}] [expr {$by1 + 2.0}] [expr {$bx2 - 2.0}] [expr {$by2 - 2.0}]
tie p [expr {$bx1 + 2.25}] 17.0 [expr {$bx2 - 2.25}] 17.5 0.45
# two links down to the power row's p+ ring
foreach x {57.0 58.4} {
    via1 $x -11.33 [expr {$x + 0.6}] -11.07
    via1 $x [expr {$by1 + 2.12}] [expr {$x + 0.6}] [expr {$by1 + 2.38}]
    rect m2 $x -11.36 [expr {$x + 0.6}] [expr {$by1 + 2.41}]
}

rect nwell 61.1 -1.0 98.9 15.0
ring n 61.5 -0.6 98.5 14.6
rect m2 61.5 13.9 102.5 14.8
strip_up 61.9 98.1 14.35 2
set inner(boot) {m2 62.0 14.35}
at 0 0 0 0
magic::gencell sky130::sky130_fd_pr__diode_pd2nw_11v0 D1 w 10 l 10 guard 0
centre D1 91.5 7.0
# anode up to the vbat strap on metal4, over the cascode tracks
stack 91.5 7.0 1.2 1 4
rect m4 91.1 7.0 91.9 37.0

# cascode wells, each an isolated p-well at its device's source on a deep
# n-well at boot, which stays above cs1 and cs2
set yc 25.0
foreach {d xw net y} {M66 67.0 fb 16.8  M64 80.8 fa 17.7} {
    fet $d nfet 4 0.5 1 $xw $yc
    ring p [expr {$xw - 2.0}] [expr {$yc - 3.7}] [expr {$xw + 2.0}] [expr {$yc + 3.7}]
    rect dnwell [expr {$xw - 3.3}] [expr {$yc - 5.0}] [expr {$xw + 3.3}] [expr {$yc + 5.0}]
    frame nwell [expr {$xw - 3.85}] [expr {$yc - 5.55}] [expr {$xw + 3.85}] [expr {$yc + 5.55}] 1.58
    ring_on n [expr {$xw - 3.06}] [expr {$yc - 4.76}] [expr {$xw + 3.06}] [expr {$yc + 4.76}]
    # gate up to the vbat strap, sources to the p-well ties
    gatebar $d 1 0.3
    via1 [expr {$xw - 0.2}] [expr {$yc + 2.22}] [expr {$xw + 0.2}] [expr {$yc + 2.58}]
    rect m2 [expr {$xw - 0.2}] [expr {$yc + 2.2}] [expr {$xw + 0.2}] 31.65
    via2 [expr {$xw - 0.2}] 31.2 [expr {$xw + 0.2}] 31.6
    lassign [band $d 0 1 [expr {$xw - 1.95}] [expr {$xw + 1.95}]] - y1 - y2
    via1 [expr {$xw - 1.95}] [expr {$y1 + 0.03}] [expr {$xw - 1.55}] [expr {$y2 - 0.03}]
    via1 [expr {$xw + 1.55}] [expr {$y1 + 0.03}] [expr {$xw + 1.95}] [expr {$y2 - 0.03}]
    # drain down to its track
    lassign [band $d 1 -1] - y1
    rect m2 [expr {$xw + 0.2}] [expr {$y - 0.2}] [expr {$xw + 0.6}] $y1
    via2 [expr {$xw + 0.2}] [expr {$y - 0.2}] [expr {$xw + 0.6}] [expr {$y + 0.2}]
    # n-tap ring down to the boot rail, clear of the wide source strap of M70
    via1 [expr {$xw + 2.86}] [expr {$yc - 4.89}] [expr {$xw + 3.26}] [expr {$yc - 4.63}]
    rect m2 [expr {$xw + 2.86}] 14.6 [expr {$xw + 3.26}] [expr {$yc - 4.6}]
}
rect m3 67.2 16.6 [expr {$xfb + 0.2}] 17.0

# set and clear pull-downs in the substrate, cs1 and cs2 on metal3
fet M65 nfet 4 0.5 1 92.0 $yc
fet M67 nfet 4 0.5 1 96.0 $yc
foreach {xw y d} {80.8 26.4 M65  67.0 25.6 M67} {
    via1 [expr {$xw + 1.55}] [expr {$y - 0.2}] [expr {$xw + 1.95}] [expr {$y + 0.2}]
    via2 [expr {$xw + 1.55}] [expr {$y - 0.2}] [expr {$xw + 1.95}] [expr {$y + 0.2}]
    set xd [stripe_x $d 1]
    rect m3 [expr {$xw + 1.55}] [expr {$y - 0.2}] [expr {$xd + 0.2}] [expr {$y + 0.2}]
    band $d 1 1
    via2 [expr {$xd - 0.2}] [expr {$y - 0.2}] [expr {$xd + 0.2}] [expr {$y + 0.2}]
    set inner([expr {$d eq "M65" ? "cs1" : "cs2"}]) [list m3 [expr {$xd - 1.0}] $y]
    # source down to the p+ strip
    lassign [band $d 0 -1] x1 y1
    rect m2 $x1 17.05 [expr {$x1 + 0.4}] $y1
    via1 $x1 17.12 [expr {$x1 + 0.4}] 17.38
}
# gates to the pins
foreach {d y} {M65 29.8 M67 28.6} {
    set xw $dev($d,x)
    gatebar $d 1 0.3
    via1 [expr {$xw - 0.2}] [expr {$yc + 2.22}] [expr {$xw + 0.2}] [expr {$yc + 2.58}]
    rect m2 [expr {$xw - 0.2}] [expr {$yc + 2.2}] [expr {$xw + 0.2}] [expr {$y + 0.2}]
    rect m2 [expr {$xw - 0.2}] [expr {$y - 0.2}] [expr {$bx2 + 0.5}] [expr {$y + 0.2}]
}
set pins(set) [list m2 [expr {$bx2 - 0.1}] 29.6 [expr {$bx2 + 0.5}] 30.0]
set pins(clr) [list m2 [expr {$bx2 - 0.1}] 28.4 [expr {$bx2 + 0.5}] 28.8]

# bootstrap capacitor

# one metal3 plate joins the bottom plates at lout. the top plates join on
# metal4 through bridges and a bus that stay clear of each unit's bottom-plate
# strip on its right edge
set k 0
foreach yc {-94.5 -126.5} {
    foreach xm {-67.0 -33.5 0.0 33.5 67.0} {
        at 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C1_$k w 30 l 30
        centre C1_$k $xm $yc
        if {$yc > -100} {
            rect m4 [expr {$xm - 8.0}] -80.0 [expr {$xm + 8.0}] -77.3
            rect m4 [expr {$xm - 8.0}] -111.75 [expr {$xm + 8.0}] -109.25
        }
        incr k
    }
}
rect m3 -83.43 -142.2 83.43 -78.9
rect m4 -75.0 -78.8 102.5 -77.3

# lout down the channel to the bottom plates
rect m3 -42.4 -49.9 [expr {-$sx}] -44.0
rect m3 -42.4 -80.0 -40.0 -44.0

# boot down the right side
via2 99.8 13.95 102.2 14.75
via3 99.8 13.95 102.2 14.75
rect m4 99.5 -78.8 102.5 14.8

# ports

# in the schematic's order, the supply pins are their whole spines
foreach net {lin lout tx vbat vss} { set pins($net) [concat m4 $spines($net)] }
foreach net {p_on n_on lo_off set clr lin lout tx vbat vss m1_gate zero_b done window_b} {
    lassign $pins($net) layer x1 y1 x2 y2
    at $x1 $y1 $x2 $y2
    label $net c $layer
    port make
}
# inner nets keep the schematic's names, for probes in the benches
foreach net [lsort [array names inner]] {
    lassign $inner($net) layer x y
    at $x $y $x $y
    label $net c $layer
}

select top cell
# the empty cell that Magic opens with would be written too
cellname delete (UNNAMED)
writeall force
gds write switch_core.gds
puts "switch_core written to [pwd]"
quit -noprompt
