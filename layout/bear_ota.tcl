# HELPERS

proc um {value} {
    return "[format %.3f [expr {round($value * 200.0) / 200.0}]]um"
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {kind x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $kind]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::via${kind}_draw
}

# m1 to m3, for the gate columns of the input pairs
proc stack13 {x y} {
    via 1 $x $y
    via 2 $x $y
}

# m2 to m4
proc stack24 {x y} {
    via 2 $x $y
    via 3 $x $y
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# one device centred at (x, y), mirrored left to right when flip is set
proc place {name type x y flip args} {
    box values 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args guard 0
    select cell $name
    if {$flip} {sideways}
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - [magic::i2u [expr {($x1 + $x2) / 2}]]}]
    set dy [expr {$y - [magic::i2u [expr {($y1 + $y2) / 2}]]}]
    if {$dx >= 0} {move e [um $dx]} else {move w [um [expr {-$dx}]]}
    if {$dy >= 0} {move n [um $dy]} else {move s [um [expr {-$dy}]]}
    select clear
}

# x of source/drain contact k of a device centred at x
proc contact {x nf l k flip} {
    set offset [expr {($k - $nf / 2.0) * ($l + 0.29)}]
    if {$flip} {set offset [expr {-$offset}]}
    return [expr {$x + $offset}]
}

# m1 joining the gate contacts of fingers on one side (side 1 top, -1 bottom)
proc gatestrap {x1 x2 y w side {reach 0.6}} {
    set inner [expr {$y + $side * ($w / 2.0 + 0.25)}]
    set outer [expr {$y + $side * ($w / 2.0 + $reach)}]
    rect m1 $x1 $inner $x2 $outer
    return [expr {($inner + $outer) / 2.0}]
}

# m1 over a whole dummy, shorting gate, source and drain
proc dummy {x y w l {nf 1}} {
    set half [expr {$nf * ($l + 0.29) / 2.0 + 0.115}]
    rect m1 [expr {$x - $half}] [expr {$y - $w / 2.0 - 0.44}] \
        [expr {$x + $half}] [expr {$y + $w / 2.0 + 0.44}]
}

# tap strip, n for ntap and p for ptap
proc tap {kind x1 y1 x2 y2} {
    lassign [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]] x1 x2
    rect ${kind}sd $x1 $y1 $x2 $y2
    rect ${kind}sc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect li $x1 $y1 $x2 $y2
    rect mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect m1 $x1 $y1 $x2 $y2
}

# ten-finger row of 2/4 units with a dummy at each end, returning the height of its gate strap
# The even contacts are on the supply, so the two outer ones join the dummies.
proc unitrow {kind y} {
    set type [expr {$kind eq "p" ? "pfet_01v8_lvt" : "nfet_01v8"}]
    place UNIT$kind[incr ::count] $type 0 $y 0 w 2 l 4 nf 10
    foreach k {0 1 2 3 4 5 6 7 8 9 10} {
        set ty [expr {$k % 2 ? $y + 0.45 : $y - 0.45}]
        via 1 [contact 0 10 4 $k 0] $ty
    }
    rect m2 -17.36 [expr {$y + 0.25}] 17.36 [expr {$y + 0.65}]
    rect m2 -21.65 [expr {$y - 0.65}] 21.65 [expr {$y - 0.25}]
    foreach x {-24.385 24.385} {
        place UNITD$kind[incr ::count] $type $x $y 0 w 2 l 4 nf 1
        dummy $x $y 2 4
        set c [expr {$x < 0 ? -21.45 : 21.45}]
        rect m1 $c [expr {$y - 1.0}] $x [expr {$y + 1.0}]
        set edge [expr {$x < 0 ? -$::tapx : $::tapx}]
        rect m1 $x [expr {$y - 0.6}] $edge [expr {$y + 0.6}]
    }
    set ys [gatestrap -21.285 21.285 $y 2 1]
    via 2 0.0 [expr {$y + 0.45}]
    return $ys
}

# PLACEMENT CONSTANTS
set tapx 44.2       ;# inner edge of the tap columns
set ringx 27.2      ;# inner edge of the guard-ring columns of the input pairs
set outx 43.0       ;# m3 output verticals
set vbpx -34.4      ;# m4 verticals, run over the row ends
set vssx -36.0
set pcascx -37.6
set vcmx -39.2
set ncascx -40.8
set vddx 40.8
set half 0.25       ;# half width of the m2 tracks over the rows

load bear_ota_build

# PMOS CASCODES, four rows of four two-finger units, ABBA over BAAB
# A is MPCP (outn, pdrain_p) and B is MPCN (outp, pdrain_n)
set wc 22.5
set lc 8
set pitch 17.37
set rows {-17.2 ABBA -42.2 BAAB -67.2 ABBA -92.2 BAAB}
foreach {y pattern} $rows {
    # the track order swaps with the pattern, so each net meets the same neighbours over the four rows
    set order {outn outp pdrain_p pdrain_n}
    if {[string index $pattern 0] eq "B"} {set order {outp outn pdrain_n pdrain_p}}
    set track [dict create]
    foreach net $order dy {7.5 2.5 -2.5 -7.5} {dict set track $net [expr {$y + $dy}]}
    dict for {net ty} $track {rect m2 -34.6 [expr {$ty - $half}] 34.6 [expr {$ty + $half}]}
    for {set i 0} {$i < 4} {incr i} {
        set x [expr {($i - 1.5) * $pitch}]
        set side [string index $pattern $i]
        place MPC$side[incr ::count] pfet_01v8_lvt $x $y 0 w $wc l $lc nf 2
        set out [expr {$side eq "A" ? "outn" : "outp"}]
        set src [expr {$side eq "A" ? "pdrain_p" : "pdrain_n"}]
        # output on the middle contact, which halves its junction
        via 1 $x [dict get $track $out]
        foreach k {0 2} {via 1 [contact $x 2 $lc $k 0] [dict get $track $src]}
    }
    foreach x {-39.28 39.28} {
        place MPCD[incr ::count] pfet_01v8_lvt $x $y 0 w $wc l $lc nf 1
        dummy $x $y $wc $lc
        set edge [expr {$x < 0 ? -$tapx : $tapx}]
        rect m1 $x [expr {$y - 2.0}] $edge [expr {$y + 2.0}]
    }
    # pcasc strap out to its m4 lines on both sides
    set ys [gatestrap -34.18 34.18 $y $wc 1]
    foreach side {-1 1} {
        via 1 [expr {$side * 33.9}] $ys
        rect m2 [expr {$side * -$pcascx}] [expr {$ys - 0.2}] [expr {$side * 33.9}] [expr {$ys + 0.2}]
        stack24 [expr {$side * -$pcascx}] $ys
    }
    # outputs to their m3 verticals
    set ty [dict get $track outn]
    rect m2 -$outx [expr {$ty - $half}] -34.6 [expr {$ty + $half}]
    via 2 -$outx $ty
    set ty [dict get $track outp]
    rect m2 34.6 [expr {$ty - $half}] $outx [expr {$ty + $half}]
    via 2 $outx $ty
    via 2 -6.0 [dict get $track pdrain_p]
    via 2 6.0 [dict get $track pdrain_n]
}

# PMOS TAIL, two rows of ten fingers on vbp
set tailgate {}
foreach y {-107.0 -111.0} {
    lappend tailgate [unitrow p $y]
}
# vbp leaves on both sides, so that each output passes a vbp line
foreach side {-1 1} {
    foreach ys $tailgate {
        via 1 [expr {$side * 21.0}] $ys
        rect m2 [expr {$side * 22.8}] [expr {$ys - 0.2}] [expr {$side * 21.0}] [expr {$ys + 0.2}]
    }
    rect m2 [expr {$side * 22.8}] [lindex $tailgate 1] [expr {$side * 22.4}] [lindex $tailgate 0]
    set ys [lindex $tailgate 1]
    rect m2 [expr {$side * -$vbpx}] [expr {$ys - 0.2}] [expr {$side * 22.8}] [expr {$ys + 0.2}]
    stack24 [expr {$side * -$vbpx}] $ys
}

# INPUT PAIRS
# Every input row is D ABBABAAB D, which is a common centroid and turns into its own
# complement under the mirror about the centre line. A is MPP and MNP on xp, B is MPN and MNN
# on xn. The dummies are copies of the row's unit at the same pitch, so every active unit has
# the same diffusion edges on both sides.
set pattern ABBABAAB
set pitch 5.37
set ymp -124.8
set ymn1 -155.5
set ymn2 -185.45
set wp 20.5
set wn 28.31
set ln 1.6
set yxp -137.6
set yxn -139.0
set ygp [expr {$ymp - 10.6}]    ;# gate vias below the PMOS row
set slots {}
for {set s 0} {$s < 10} {incr s} {lappend slots [expr {($s - 4.5) * $pitch}]}

# PMOS pair, one row, psource on the middle track
array set ptrack [list pdrain_p [expr {$ymp + 6.0}] psource $ymp pdrain_n [expr {$ymp - 6.0}]]
foreach {net ty} [array get ptrack] {rect m2 -21.5 [expr {$ty - $half}] 21.5 [expr {$ty + $half}]}
set ytop [expr {$ymp - $wp / 2.0 - 0.25}]
foreach x $slots s {0 1 2 3 4 5 6 7 8 9} {
    if {$s == 0 || $s == 9} {
        set sign [expr {$x < 0 ? -1 : 1}]
        place MPD$s pfet_01v8_lvt $x $ymp 0 w $wp l 2 nf 2
        dummy $x $ymp $wp 2 2
        rect m1 $x [expr {$ymp - 2.0}] [expr {$sign * ($ringx + 0.3)}] [expr {$ymp + 2.0}]
        continue
    }
    set side [string index $pattern [expr {$s - 1}]]
    set p [expr {$side eq "A" ? "p" : "n"}]
    place MP$side$s pfet_01v8_lvt $x $ymp 0 w $wp l 2 nf 2
    foreach k {0 2} {via 1 [contact $x 2 2 $k 0] $ptrack(pdrain_$p)}
    via 1 $x $ptrack(psource)
    rect m1 [expr {$x - 2.125}] [expr {$ytop - 0.15}] [expr {$x + 2.125}] $ytop
    stack13 $x $ygp
}
via 2 0.0 $ptrack(psource)
via 2 -6.0 $ptrack(pdrain_p)
via 2 6.0 $ptrack(pdrain_n)

# NMOS pair, two rows with the drain tracks swapped between them
set ntracks {}
foreach y [list $ymn1 $ymn2] dy {8.0 -8.0} row {1 2} {
    set track [dict create ndrain_p [expr {$y + $dy}] nsource $y ndrain_n [expr {$y - $dy}]]
    lappend ntracks $track
    dict for {net ty} $track {rect m2 -21.5 [expr {$ty - $half}] 21.5 [expr {$ty + $half}]}
    set ybot [expr {$y + $wn / 2.0 + 0.24}]
    foreach x $slots s {0 1 2 3 4 5 6 7 8 9} {
        if {$s == 0 || $s == 9} {
            set sign [expr {$x < 0 ? -1 : 1}]
            place MND$row$s nfet_01v8 $x [expr {$y + 0.155}] 0 w $wn l $ln nf 2 botc 0
            dummy $x $y $wn $ln 2
            rect m1 $x [expr {$y - 2.0}] [expr {$sign * ($ringx + 0.3)}] [expr {$y + 2.0}]
            continue
        }
        set side [string index $pattern [expr {$s - 1}]]
        set p [expr {$side eq "A" ? "p" : "n"}]
        place MN$side$row$s nfet_01v8 $x [expr {$y + 0.155}] 0 w $wn l $ln nf 2 botc 0
        foreach k {0 2} {via 1 [contact $x 2 $ln $k 0] [dict get $track ndrain_$p]}
        via 1 $x [dict get $track nsource]
        rect m1 [expr {$x - 1.725}] $ybot [expr {$x + 1.725}] [expr {$ybot + 0.15}]
        stack13 $x [expr {$y + 14.5}]
    }
    via 2 0.0 [dict get $track nsource]
    via 2 -6.0 [dict get $track ndrain_p]
    via 2 6.0 [dict get $track ndrain_n]
}

# gate columns on m3, one a slot, from the PMOS gates down to the second NMOS row
set ygn2 [expr {$ymn2 + 14.5}]
foreach x [lrange $slots 1 8] side [split $pattern ""] {
    rect m3 [expr {$x - 0.2}] [expr {$ygn2 - 0.2}] [expr {$x + 0.2}] [expr {$ygp + 0.2}]
    via 2 $x [expr {$side eq "A" ? $yxp : $yxn}]
}

# xp and xn between two vss shields, equal in length
set xend [expr {3.5 * $pitch + 0.5}]
foreach ty [list $yxp $yxn] {
    rect m2 -$xend [expr {$ty - 0.4}] $xend [expr {$ty + 0.4}]
}
# The upper shield lies over the vdd strip of the PMOS ring and reaches vss through its ends.
# An m1 plate on vss under the tracks hides the n-well edge, so that xp and xn see the same
# supplies. It stays under 3 um tall and apart from the p strip, to keep the narrow m1 spacing.
rect m2 -20.9 -136.75 20.9 -135.85
rect m2 -20.9 -140.67 20.9 -139.85
rect m1 -20.9 -136.9 20.9 -139.75
foreach x {-20.7 20.7} {
    rect m2 [expr {$x - 0.2}] -140.67 [expr {$x + 0.2}] -135.85
    via 1 $x -140.3
    via 1 $x -138.3
}

# NMOS SINK, two rows of ten fingers on vsink
set sinkgate {}
foreach y {-203.35 -207.35} {
    lappend sinkgate [unitrow n $y]
}
foreach ys $sinkgate {
    via 1 -21.0 $ys
    rect m2 -22.8 [expr {$ys - 0.2}] -21.0 [expr {$ys + 0.2}]
}
rect m2 -22.8 [lindex $sinkgate 1] -22.4 [lindex $sinkgate 0]

# NMOS CASCODES, D ABBABAAB D of three-finger units
# Units right of the centre line are mirrored, so each device has two units in each
# orientation. The outputs take the two middle tracks.
set ymc -224.55
set wc 28.33
set ctrack [dict create ndrain_p [expr {$ymc + 9.0}] outn [expr {$ymc + 3.0}] \
    outp [expr {$ymc - 3.0}] ndrain_n [expr {$ymc - 9.0}]]
set cend 24.0
dict for {net ty} $ctrack {rect m2 -$cend [expr {$ty - $half}] $cend [expr {$ty + $half}]}
foreach x $slots s {0 1 2 3 4 5 6 7 8 9} {
    set flip [expr {$s >= 5}]
    if {$s == 0 || $s == 9} {
        set sign [expr {$x < 0 ? -1 : 1}]
        place MNCD$s nfet_01v8 $x [expr {$ymc - 0.155}] $flip w $wc l 1.2 nf 3 topc 0
        dummy $x $ymc $wc 1.2 3
        rect m1 $x [expr {$ymc - 2.0}] [expr {$sign * $tapx}] [expr {$ymc + 2.0}]
        continue
    }
    set side [string index $pattern [expr {$s - 1}]]
    set out [expr {$side eq "A" ? "outn" : "outp"}]
    set p [expr {$side eq "A" ? "p" : "n"}]
    place MNC$side$s nfet_01v8 $x [expr {$ymc - 0.155}] $flip w $wc l 1.2 nf 3 topc 0
    foreach k {1 3} {via 1 [contact $x 3 1.2 $k $flip] [dict get $ctrack $out]}
    foreach k {0 2} {via 1 [contact $x 3 1.2 $k $flip] [dict get $ctrack ndrain_$p]}
}
set xstrap [expr {3.5 * $pitch + 2.07}]
set ys [gatestrap -$xstrap $xstrap $ymc $wc -1]
via 1 [expr {0.3 - $xstrap}] $ys
rect m2 $ncascx [expr {$ys - 0.2}] [expr {0.3 - $xstrap}] [expr {$ys + 0.2}]
stack24 $ncascx $ys
set yncasc $ys
set ty [dict get $ctrack outn]
rect m2 -$outx [expr {$ty - $half}] -$cend [expr {$ty + $half}]
via 2 -$outx $ty
set ty [dict get $ctrack outp]
rect m2 $cend [expr {$ty - $half}] $outx [expr {$ty + $half}]
via 2 $outx $ty
via 2 -6.0 [dict get $ctrack ndrain_p]
via 2 6.0 [dict get $ctrack ndrain_n]

# VERTICALS
# Each p and n pair spans the same length, so both sides carry the same wire load.
proc pair {x y1 y2} {
    rect m3 [expr {-$x - 0.5}] [expr {$y1 - 0.3}] [expr {-$x + 0.5}] [expr {$y2 + 0.3}]
    rect m3 [expr {$x - 0.5}] [expr {$y1 - 0.3}] [expr {$x + 0.5}] [expr {$y2 + 0.3}]
}
pair 6.0 [dict get $ctrack ndrain_n] [dict get [lindex $ntracks 0] ndrain_p]
set yfirst [lindex $rows 0]
pair 6.0 [expr {$ymp - 6.0}] [expr {$yfirst - 2.5}]
pair $outx [dict get $ctrack outp] [expr {$yfirst + 7.5}]
rect m3 -0.5 [expr {[lindex $sinkgate 1] - 1.4}] 0.5 [dict get [lindex $ntracks 0] nsource]
rect m3 -0.5 $ptrack(psource) 0.5 -106.25

# CASCODE-GATE BIAS, below the NMOS cascodes on the left
# The strings sit away from the input rows. Below the PMOS pull-up, their offsets are those
# of the first placement beside the input pairs, moved down by dy.
set dy -107.0
# PMOS pull-up of the NMOS string, in a well of its own on vdd
set ypb -244.5
set xs {-41.0 -35.92 -30.84}
foreach name {MNBK1 MNBK2 MPBS} x $xs {
    place $name pfet_01v8_lvt $x $ypb 1 w 2 l 4 nf 1
}
foreach i {0 1} {
    set a [contact [lindex $xs $i] 1 4 0 1]
    set b [contact [lindex $xs [expr {$i + 1}]] 1 4 1 1]
    rect m1 [expr {$a - 0.115}] [expr {$ypb - 1.0}] [expr {$b + 0.115}] [expr {$ypb + 1.0}]
}
set ys [gatestrap -42.98 -28.86 $ypb 2 1]
via 1 -29.2 $ys
rect m2 $vbpx [expr {$ys - 0.2}] -29.2 [expr {$ys + 0.2}]
stack24 $vbpx $ys
set yvbp $ys
set xv [expr {([contact -35.92 1 4 0 1] + [contact -30.84 1 4 1 1]) / 2.0}]
via 1 $xv [expr {$ypb - 0.45}]
via 1 -44.5 [expr {$ypb - 0.45}]
rect m2 -44.5 [expr {$ypb - 0.65}] $xv [expr {$ypb - 0.25}]
set c [contact -41.0 1 4 1 1]
via 1 $c [expr {$ypb + 0.45}]
rect m2 $c [expr {$ypb + 0.25}] $ncascx [expr {$ypb + 0.65}]
stack24 $ncascx [expr {$ypb + 0.45}]
set xpshift [contact -30.84 1 4 0 1]
via 1 $xpshift [expr {$ypb + 0.45}]
rect nwell -45.0 [expr {$ypb - 2.7}] -27.0 [expr {$ypb + 3.2}]
tap n -44.8 [expr {$ypb - 2.2}] -44.2 [expr {$ypb + 2.9}]
tap n -27.8 [expr {$ypb - 2.2}] -27.2 [expr {$ypb + 2.2}]
# vdd reaches the well from the vdd line on the right, under the m4 bias lines
set yvdd [expr {$ypb + 2.6}]
stack13 -44.5 $yvdd
rect m3 -44.7 [expr {$yvdd - 0.3}] $vddx [expr {$yvdd + 0.3}]
via 3 $vddx $yvdd

# pshift island: four diodes in series down to pcasc and the vcm_ref follower
set yis [expr {-145.0 + $dy}]
set chain {}
foreach {name x} {MPBD4 -42.2 MPBD3 -40.12 MPBD2 -38.04 MPBD1 -35.96} {
    place $name pfet_01v8_lvt $x $yis 0 w 4 l 1 nf 1
    lappend chain [contact $x 1 1 0 0] [contact $x 1 1 1 0]
}
set xbf -31.945
place MPBF pfet_01v8_lvt $xbf $yis 0 w 4 l 1 nf 4
lappend chain [contact $xbf 4 1 0 0]
foreach {a b} [lrange $chain 1 end] {
    rect m1 [expr {$a - 0.115}] [expr {$yis - 2.0}] [expr {$b + 0.115}] [expr {$yis + 2.0}]
}
set ys [gatestrap -42.78 -35.38 $yis 4 1]
set c [lindex $chain 0]
rect m1 [expr {$c - 0.115}] [expr {$yis + 1.8}] [expr {$c + 0.115}] $ys
rect m1 [expr {$c - 0.115}] [expr {$yis + 2.2}] [expr {$c + 0.6}] $ys
via 1 -36.3 $ys
rect m2 -36.3 [expr {$ys - 0.2}] $pcascx [expr {$ys + 0.2}]
stack24 $pcascx $ys
set ys [gatestrap [expr {$xbf - 2.56}] [expr {$xbf + 2.56}] $yis 4 -1]
via 1 [expr {$xbf - 2.3}] $ys
rect m2 $vcmx [expr {$ys - 0.2}] [expr {$xbf - 2.3}] [expr {$ys + 0.2}]
stack24 $vcmx $ys
set yvcm1 $ys
foreach k {1 3} {via 1 [contact $xbf 4 1 $k 0] [expr {$yis - 0.9}]}
rect m2 $vssx [expr {$yis - 1.1}] [contact $xbf 4 1 3 0] [expr {$yis - 0.7}]
stack24 $vssx [expr {$yis - 0.9}]
foreach k {0 2} {via 1 [contact $xbf 4 1 $k 0] [expr {$yis + 0.9}]}
rect m2 [contact $xbf 4 1 0 0] [expr {$yis + 0.7}] [expr {$xpshift + 0.2}] [expr {$yis + 1.1}]
set xtap [expr {$xbf + 2.725 + 0.4}]
tap n $xtap [expr {$yis - 2.0}] [expr {$xtap + 0.6}] [expr {$yis + 2.0}]
rect m1 [contact $xbf 4 1 4 0] [expr {$yis - 2.0}] $xtap [expr {$yis + 2.0}]
rect nwell -43.4 [expr {$yis - 2.7}] [expr {$xtap + 0.8}] [expr {$yis + 2.7}]
via 1 $xpshift $yis
rect m2 [expr {$xpshift - 0.2}] $yis [expr {$xpshift + 0.2}] [expr {$ypb + 0.45}]

# pcasc pull-down and the nshift source, all on vbn
set yk [expr {-150.5 + $dy}]
set xs {-41.0 -35.92 -30.84}
foreach name {MPBK1 MPBK2 MNBS} x $xs flip {0 0 1} {
    place $name nfet_01v8 $x $yk $flip w 2 l 4 nf 1
}
foreach {a b} [list [contact -41.0 1 4 1 0] [contact -35.92 1 4 0 0] \
        [contact -35.92 1 4 1 0] [contact -30.84 1 4 1 1]] {
    rect m1 [expr {$a - 0.115}] [expr {$yk - 1.0}] [expr {$b + 0.115}] [expr {$yk + 1.0}]
}
set yvbn [gatestrap -42.98 -28.86 $yk 2 1]
set c [contact -41.0 1 4 0 0]
via 1 $c [expr {$yk + 0.45}]
rect m2 $c [expr {$yk + 0.25}] $pcascx [expr {$yk + 0.65}]
stack24 $pcascx [expr {$yk + 0.45}]
set ypcasc [expr {$yk + 0.45}]
set c [contact -35.92 1 4 1 0]
via 1 $c [expr {$yk - 0.45}]
rect m2 $vssx [expr {$yk - 0.65}] $c [expr {$yk - 0.25}]
stack24 $vssx [expr {$yk - 0.45}]
set xnshift [contact -30.84 1 4 0 1]
via 1 $xnshift [expr {$yk + 0.45}]

# vcm_ref follower of the NMOS string, odd contacts on vdd and even ones on nshift
set yf [expr {-154.5 + $dy}]
set xbf -37.9
place MNBF nfet_01v8 $xbf $yf 0 w 2 l 1 nf 8
set ys [gatestrap [expr {$xbf - 4.995}] [expr {$xbf + 4.995}] $yf 2 1]
stack24 $vcmx $ys
via 1 $vcmx $ys
set yvcm2 $ys
foreach k {1 3 5 7} {via 1 [contact $xbf 8 1 $k 0] [expr {$yf + 0.45}]}
foreach k {0 2 4 6 8} {via 1 [contact $xbf 8 1 $k 0] [expr {$yf - 0.45}]}
rect m2 -44.7 [expr {$yf + 0.25}] [contact $xbf 8 1 7 0] [expr {$yf + 0.65}]
rect m2 -44.7 [expr {$yf + 0.25}] -44.3 [expr {$ypb - 0.25}]
rect m2 -43.65 [expr {$yf - 0.65}] $xnshift [expr {$yf - 0.25}]
rect m2 [expr {$xnshift - 0.2}] [expr {$yf - 0.65}] [expr {$xnshift + 0.2}] [expr {$yk + 0.45}]

# diode string in two rows, MNBD1 to MNBD4 left to right, MNBD5 to MNBD8 back
set yd1 [expr {-158.5 + $dy}]
set yd2 [expr {-162.5 + $dy}]
set xs {-42.8 -40.72 -38.64 -36.56}
foreach i {1 2 3 4} x $xs {
    place MNBD$i nfet_01v8 $x $yd1 0 w 2 l 1 nf 1
    place MNBD[expr {$i + 4}] nfet_01v8 [lindex $xs [expr {4 - $i}]] $yd2 1 w 2 l 1 nf 1
}
foreach x [lrange $xs 0 end-1] x2 [lrange $xs 1 end] {
    foreach y [list $yd1 $yd2] {
        set a [expr {$x + 0.645}]
        set b [expr {$x2 - 0.645}]
        rect m1 [expr {$a - 0.115}] [expr {$y - 1.0}] [expr {$b + 0.115}] [expr {$y + 1.0}]
    }
}
set c [expr {[lindex $xs end] + 0.645}]
rect m1 [expr {$c - 0.115}] [expr {$yd2 - 1.0}] [expr {$c + 0.6}] [expr {$yd2 + 1.0}]
rect m1 [expr {$c - 0.115}] [expr {$yd1 - 1.0}] [expr {$c + 0.6}] [expr {$yd1 + 1.0}]
rect m1 [expr {$c + 0.3}] [expr {$yd2 - 1.0}] [expr {$c + 0.6}] [expr {$yd1 + 1.0}]
set yncbot {}
foreach y [list $yd1 $yd2] {
    set ys [gatestrap -43.28 -36.08 $y 2 1]
    via 1 $ncascx $ys
    stack24 $ncascx $ys
    lappend yncbot $ys
}
set c [expr {[lindex $xs 0] - 0.645}]
set ys [expr {$yd1 + 1.425}]
rect m1 [expr {$c - 0.115}] [expr {$yd1 + 0.8}] [expr {$c + 0.115}] $ys
rect m1 [expr {$c - 0.115}] [expr {$yd1 + 1.1}] [expr {$c + 0.6}] $ys
via 1 $c $yd2
rect m2 [expr {$c - 0.2}] $yd2 [expr {$c + 0.2}] [expr {$yf - 0.25}]

# substrate taps of the strings, both tied to the vss line
set yvss [expr {$yd2 - 1.6}]
tap p -44.8 [expr {$yd2 - 2.0}] -44.2 [expr {$yk + 1.2}]
tap p -27.9 [expr {$yd2 - 2.0}] -27.3 [expr {$yk + 1.2}]
foreach x {-44.5 -27.6} {via 1 $x $yvss}
rect m2 -44.5 [expr {$yvss - 0.2}] -27.6 [expr {$yvss + 0.2}]
stack24 $vssx $yvss

# M4 LINES
# vbp, vss, pcasc and vdd run on both sides at the same offsets over the same length past the
# outputs, so outp and outn pass the same nets. Only the short ncasc and vcm_ref lines are
# single, and they end below the outputs.
foreach {x y1 y2} [list \
        $vddx $yvdd -4.4 \
        [expr {-$vddx}] -236.0 -4.4 \
        [expr {-$vbpx}] $yvbp [lindex $tailgate 1] \
        $vbpx $yvbp [lindex $tailgate 1] \
        $vssx $yvss -140.3 \
        [expr {-$vssx}] -239.65 -140.3 \
        $pcascx $ypcasc -5.2 \
        [expr {-$pcascx}] -236.0 -5.2 \
        $vcmx $yvcm2 $yvcm1 \
        $ncascx [lindex $yncbot 1] $yncasc] {
    rect m4 [expr {$x - 0.5}] [expr {min($y1, $y2) - 0.3}] [expr {$x + 0.5}] [expr {max($y1, $y2) + 0.3}]
}

# WELLS AND TAPS
# Tap strips run between the rows to keep every device within the latch-up distance of a tap.
# Around the two input pairs they are contacted and strapped in m1, and with the columns at
# the row ends they close a guard ring round each pair. The other strips are left on li, so
# the gate straps of their rows can cross them in m1.
rect nwell -45.0 -136.8 45.0 -4.2
foreach x [list -$tapx $tapx] {
    set x2 [expr {$x < 0 ? $x - 0.6 : $x + 0.6}]
    tap n $x -136.6 $x2 -4.4
    tap p $x -239.95 $x2 -140.0
}
proc strip {kind y} {
    rect ${kind}sd -44.8 [expr {$y - 0.3}] 44.8 [expr {$y + 0.3}]
    rect ${kind}sc -44.68 [expr {$y - 0.18}] 44.68 [expr {$y + 0.18}]
    rect li -44.8 [expr {$y - 0.3}] 44.8 [expr {$y + 0.3}]
}
proc ringstrip {kind y} {
    strip $kind $y
    rect mcon -44.68 [expr {$y - 0.18}] 44.68 [expr {$y + 0.18}]
    rect m1 -44.8 [expr {$y - 0.3}] 44.8 [expr {$y + 0.3}]
}
foreach y {-4.7 -29.7 -54.7 -79.7 -104.7} {strip n $y}
foreach y {-113.3 -136.3} {ringstrip n $y}
foreach y {-140.3 -170.25 -200.2} {ringstrip p $y}
foreach y {-209.65 -239.65} {strip p $y}
foreach x [list -$ringx $ringx] {
    set x2 [expr {$x < 0 ? $x - 0.6 : $x + 0.6}]
    tap n $x -136.6 $x2 -113.0
    tap p $x -200.5 $x2 -140.0
}
foreach y {-29.7 -54.7 -79.7 -104.7 -113.3} {
    foreach side {-1 1} {
        via 1 [expr {$side * 44.5}] $y
        rect m2 [expr {$side * 44.5}] [expr {$y - 0.2}] [expr {$side * $vddx}] [expr {$y + 0.2}]
        stack24 [expr {$side * $vddx}] $y
    }
}
foreach y {-170.25 -200.2 -209.65 -237.0} {
    foreach side {-1 1} {
        via 1 [expr {$side * 44.5}] $y
        rect m2 [expr {$side * -$vssx}] [expr {$y - 0.2}] [expr {$side * 44.5}] [expr {$y + 0.2}]
        stack24 [expr {$side * -$vssx}] $y
    }
}

# FLATTEN AND LABEL
# The generated device cells are flattened into bear_ota, so that no subcell name can clash
# with the other drawn cells in the same folder.
flatten bear_ota
load bear_ota
proc pin {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}
foreach {name layer x y} [list \
    vdd metal4 $vddx -10.0 \
    vss metal4 $vssx -180.0 \
    xp metal2 0.0 $yxp \
    xn metal2 0.0 $yxn \
    outp metal3 $outx -120.0 \
    outn metal3 -$outx -120.0 \
    vbp metal2 -22.6 [expr {([lindex $tailgate 0] + [lindex $tailgate 1]) / 2.0}] \
    vbn metal1 -35.92 $yvbn \
    vcm_ref metal4 $vcmx [expr {($yvcm1 + $yvcm2) / 2.0}] \
    vsink metal2 -22.6 [expr {([lindex $sinkgate 0] + [lindex $sinkgate 1]) / 2.0}]] {
    pin $name $layer $x $y
}
save bear_ota
quit -noprompt
