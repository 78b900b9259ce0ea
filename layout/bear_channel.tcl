snap internal
drc off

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
    set half [dict get {1 0.13 2 0.14 3 0.16 4 0.59} $kind]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::via${kind}_draw
    if {$kind == 4} {pad m5 $x $y 0.8}
}

proc pad {layer x y {half 0.3}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# vias from metal `from` up to metal4 at one point, with pads that meet the area rules
proc up4 {from x y} {
    for {set k $from} {$k < 4} {incr k} {
        via $k $x $y
        pad m[expr {$k + 1}] $x $y
    }
}

# the same on to metal5
proc up {from x y} {
    up4 $from $x $y
    via 4 $x $y
}

# top-level wiring runs horizontally on metal4 and vertically on metal5; metal5 ends are
# square, so that corners and pads keep the full width
proc h4 {y x1 x2 {w 0.8}} {
    set h [expr {$w / 2.0}]
    rect m4 $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}
proc v5 {x y1 y2 {w 1.6}} {
    set h [expr {$w / 2.0}]
    rect m5 [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}
proc h5 {y x1 x2 {w 1.6}} {
    set h [expr {$w / 2.0}]
    rect m5 [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}
proc v4 {x y1 y2 {w 0.8}} {
    set h [expr {$w / 2.0}]
    rect m4 [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# SUBCELLS
# Each leaf's label rectangles are read from its .mag, so that the paths below follow the
# leaves' own port positions.

proc read_labels {cell} {
    set file [open $cell.mag]
    set scale 0.01
    set ports {}
    while {[gets $file line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set scale [expr {double($a) / $b / 100.0}]
        }
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> \
                layer x1 y1 x2 y2 name]} {
            dict set ports $name [list $layer [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        } elseif {[regexp {^flabel (\S+) \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> \
                layer x1 y1 x2 y2 name]} {
            dict set ports $name [list $layer [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $file
    return $ports
}

# place a leaf with its own origin at (x, y), mirrored left to right when flip is set
proc place_leaf {inst cell x y {flip 0}} {
    global placed
    box values 0 0 0 0
    if {$flip} {
        getcell $cell h child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell child 0 0 parent [um $x] [um $y]
    }
    identify $inst
    set bbox [box values]
    dict set placed $inst [dict create cell $cell x $x y $y flip $flip \
        ports [read_labels $cell] \
        bbox [lmap v $bbox {expr {$v / 200.0}}]]
    select clear
}

# a port's rectangle in the top cell: layer x1 y1 x2 y2
proc leaf_port {inst name} {
    global placed
    set leaf [dict get $placed $inst]
    lassign [dict get $leaf ports $name] layer x1 y1 x2 y2
    set s [expr {[dict get $leaf flip] ? -1 : 1}]
    set ox [dict get $leaf x]
    set oy [dict get $leaf y]
    set a [expr {$ox + $s * $x1}]
    set b [expr {$ox + $s * $x2}]
    return [list $layer [expr {min($a, $b)}] [expr {$oy + $y1}] [expr {max($a, $b)}] [expr {$oy + $y2}]]
}
proc port_x {inst name} {
    lassign [leaf_port $inst $name] layer x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}
proc port_y {inst name} {
    lassign [leaf_port $inst $name] layer x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2.0}]
}
# a point of a leaf's own frame in the top cell
proc at {inst x y} {
    global placed
    set leaf [dict get $placed $inst]
    set s [expr {[dict get $leaf flip] ? -1 : 1}]
    return [list [expr {[dict get $leaf x] + $s * $x}] [expr {[dict get $leaf y] + $y}]]
}
proc bbox {inst} {
    global placed
    return [dict get $placed $inst bbox]
}

load bear_channel

# FLOORPLAN
# The inputs enter on the south edge and the outputs leave on the north edge, towards the
# ADC. vdd, vbp, vbn and vss run east to west across the tile as metal4 rails, so channels
# abut side by side, and the mirror sits at their west end. The Cin/Cf array, the
# pseudo-resistors and the replica share one quiet region inside a substrate ring, below the
# OTA. Every net between the OTA, the CMFB and the quiet region runs in the channel between
# the OTA and the CMFB, one metal5 track a net.

set axis 190.3                      ;# the array's and the OTA's centre line
place_leaf xcaps bear_caps 40.0 40.0
place_leaf xota bear_ota $axis 546.625
place_leaf xcmfb bear_cmfb 290.0 542.6

set tile_w 605.0
set tile_h 600.0

# channel tracks, west to east
set track_x [dict create]
set x 240.0
foreach net {outn outp vdd vbp vbn vcm_ref vsink vss hp_sel settle} {
    dict set track_x $net $x
    set x [expr {$x + 3.2}]
}
proc track {net} { global track_x; return [dict get $track_x $net] }
set ota_exit 236.4                  ;# metal5 to metal4 just east of the OTA

# rails, south to north
set rail_y [dict create vss 576.0 vbn 581.2 vbp 585.2 vdd 590.0]
set rail_w [dict create vss 4.0 vbn 1.6 vbp 1.6 vdd 4.0]
proc rail {net} { global rail_y; return [dict get $rail_y $net] }

# OTA ESCAPES
# The OTA's own metal4 lines fill both of its sides, so its nets leave on metal5 over the
# cell and drop to metal4 just past its east edge.
proc ota_exit {net x y} {
    global ota_exit
    h5 $y $x $ota_exit
    via 4 $ota_exit $y
    h4 $y $ota_exit [track $net]
    via 4 [track $net] $y
}

# inputs, from the gate lines to metal5 at the centre line
lassign [at xota -1.7 -137.6] xp_x xp_y
lassign [at xota 1.7 -139.0] xn_x xn_y
up 2 $xp_x $xp_y
up 2 $xn_x $xn_y

# vsink, vbn and vcm_ref rise west of the inputs before they turn east above them
lassign [at xota -22.6 -203.9] x y
up 2 $x $y
v5 $x $y 415.0
ota_exit vsink $x 415.0

lassign [at xota -29.2 -256.12] x y
up 1 $x $y
v5 $x $y 420.0
ota_exit vbn $x 420.0

lassign [at xota -39.2 -257.5] x y
via 4 $x $y
v5 $x $y 430.0
ota_exit vcm_ref $x 430.0

lassign [at xota 34.4 -121.6] x y
via 4 $x $y
ota_exit vbp $x 425.0

# outn crosses over the OTA; outp and vdd leave on metal4 from the east side
set x [port_x xota outn]
up 3 $x 450.0
ota_exit outn $x 450.0
h4 450.0 [track outn] [port_x xcmfb outn]
up4 3 [port_x xcmfb outn] 450.0

set y 495.0
up4 3 [port_x xota outp] $y
h4 $y [port_x xota outp] [port_x xcmfb outp]
up4 3 [port_x xcmfb outp] $y
via 4 [track outp] $y

set y 537.5
h4 $y [lindex [at xota 40.3 0] 0] [port_x xcmfb vdd]
up4 3 [port_x xcmfb vdd] $y
via 4 [track vdd] $y

# CMFB TAPS
# The CMFB brings every net out on a metal3 column along its west edge; each is tapped at its
# own height from the track of its net.
foreach {net y} {vsink 510.0 vss 521.0 vcm_ref 525.0 vbp 528.8 vbn 534.8} {
    set x [port_x xcmfb $net]
    up4 3 $x $y
    h4 $y [track $net] $x
    via 4 [track $net] $y
}

# RAILS
foreach net {vss vbn vbp vdd} {
    h4 [rail $net] 0.0 $tile_w [dict get $rail_w $net]
}

# QUIET REGION RING
# A contacted substrate ring on vss, in diffusion, local interconnect and metal1 only, so
# that every net crosses it on metal2 or above.
set ring_x1 12.0
set ring_y1 12.0
set ring_x2 400.0
set ring_y2 268.0
proc ring_side {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
}
ring_side $ring_x1 $ring_y1 [expr {$ring_x1 + 1.2}] $ring_y2
ring_side [expr {$ring_x2 - 1.2}] $ring_y1 $ring_x2 $ring_y2
ring_side $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + 1.2}]
ring_side $ring_x1 [expr {$ring_y2 - 1.2}] $ring_x2 $ring_y2
set ring_top [expr {$ring_y2 - 0.6}]

# ring to vss: the channel track, the OTA's west vss line and the array's own tap strap
v5 [track vss] $ring_top [rail vss]
up 1 [track vss] $ring_top
via 4 [track vss] [rail vss]
lassign [at xota -36.0 -271.0] x y
v4 $x $ring_top $y 1.0
up4 1 $x $ring_top
lassign [at xcaps -8.63 0.5] x y
h4 $y [expr {$ring_x1 + 0.6}] $x
up4 1 [expr {$ring_x1 + 0.6}] $y

# INPUTS
# inp drops straight from its bus to the south edge; inn leaves its bus westwards and runs
# down outside the ring, clear of the xp bus.
set inp_x 60.0
set inn_x 4.0
lassign [leaf_port xcaps inp] layer x1 y1 x2 y2
rect m3 [expr {$inp_x - 0.5}] 0.0 [expr {$inp_x + 0.5}] $y2
lassign [leaf_port xcaps inn] layer x1 y1 x2 y2
rect m3 [expr {$inn_x - 0.5}] $y1 [expr {$x1 + 1.0}] $y2
rect m3 [expr {$inn_x - 0.5}] 0.0 [expr {$inn_x + 0.5}] $y2

# XP AND XN
# From the array's metal5 buses at its two sides to the OTA gates on the centre line, on
# paths of equal length. The crossing runs on metal4, under the channel tracks that reach the
# quiet region.
set xpn_y 196.0
foreach net {xp xn} top_x [list $xp_x $xn_x] top_y [list $xp_y $xn_y] {
    set x [port_x xcaps $net]
    v5 $x 160.0 $xpn_y
    via 4 $x $xpn_y
    h4 $xpn_y $x $top_x
    via 4 $top_x $xpn_y
    v5 $top_x $xpn_y $top_y
}

# ARRAY OUTPUTS
# outp leaves the top of the array towards its track; outn leaves the bottom and runs round
# the east side of the ring, outside it.
lassign [leaf_port xcaps outp] layer x1 y1 x2 y2
set cf_outp_x [expr {($x1 + $x2) / 2.0}]
set cf_outp_y 187.5
rect m2 $x1 $y1 $x2 [expr {$cf_outp_y + 0.3}]
up4 2 $cf_outp_x $cf_outp_y
h4 $cf_outp_y $cf_outp_x [track outp]
via 4 [track outp] $cf_outp_y

lassign [leaf_port xcaps outn] layer x1 y1 x2 y2
set cf_outn_x [expr {($x1 + $x2) / 2.0}]
set cf_outn_y 7.0
set outn_detour_x [expr {$ring_x2 + 8.0}]
set outn_join_y 272.0
rect m2 $x1 [expr {$cf_outn_y - 0.3}] $x2 $y2
up4 2 $cf_outn_x $cf_outn_y
h4 $cf_outn_y $cf_outn_x $outn_detour_x
via 4 $outn_detour_x $cf_outn_y
v5 $outn_detour_x $cf_outn_y $outn_join_y
via 4 $outn_detour_x $outn_join_y
h4 $outn_join_y [track outn] $outn_detour_x
via 4 [track outn] $outn_join_y

# PSEUDO-RESISTORS
# The two instances face each other across the centre line, the one on xp mirrored, with
# their inputs and gates on the inner edges and their outputs on the outer edges.
set pr_y 253.03
place_leaf xprp bear_pseudores [expr {$xp_x - 3.0}] $pr_y 1
place_leaf xprn bear_pseudores [expr {$xn_x + 3.0}] $pr_y

# a pin carried on metal2 out of its leaf to x, where the vias start
proc pin_out {inst name x} {
    lassign [leaf_port $inst $name] layer x1 y1 x2 y2
    rect m2 [expr {min($x, $x1)}] $y1 [expr {max($x, $x2)}] $y2
    return [expr {($y1 + $y2) / 2.0}]
}

foreach inst {xprp xprn} side {-1 1} line_x [list $xp_x $xn_x] {
    set inner [expr {$line_x + $side * 2.0}]
    set y [pin_out $inst in $inner]
    up 2 $inner $y
    h5 $y $inner $line_x
    set gate_x($inst) $inner
    set gate_y [pin_out $inst gate $inner]
    via 2 $inner $gate_y
    pad m3 $inner $gate_y
}

# outputs on the outer edges rise to two metal4 lines above the pair
set pr_outp_y 262.0
set pr_outn_y 263.6
foreach inst {xprp xprn} side {-1 1} {
    lassign [bbox $inst] x1 y1 x2 y2
    set edge [expr {$side < 0 ? $x1 : $x2}]
    foreach name {out cross} offset {0.9 4.3} {
        set net [expr {($inst eq "xprp") == ($name eq "out") ? "outn" : "outp"}]
        set x [expr {$edge + $side * $offset}]
        set y [pin_out $inst $name $x]
        up 2 $x $y
        set line_y [expr {$net eq "outp" ? $pr_outp_y : $pr_outn_y}]
        v5 $x $y $line_y
        via 4 $x $line_y
        lappend pr_line_x($net) $x
    }
}
foreach net {outp outn} line_y [list $pr_outp_y $pr_outn_y] {
    h4 $line_y [tcl::mathfunc::min {*}$pr_line_x($net)] [track $net]
    via 4 [track $net] $line_y
}

# vdd strips of both leaves joined under the centre line, and tapped from the east
lassign [leaf_port xprp vdd] layer x1 y1 x2 y2
lassign [leaf_port xprn vdd] layer a1 b1 a2 b2
set pr_vdd_x [expr {$a2 + 8.0}]
set pr_vdd_y [expr {($y1 + $y2) / 2.0}]
rect m2 $x1 $y1 $pr_vdd_x $y2
up4 2 $pr_vdd_x $pr_vdd_y
h4 $pr_vdd_y $pr_vdd_x [track vdd]
via 4 [track vdd] $pr_vdd_y

# REPLICA
# East of the channel tracks. Its gate line leaves the pair's centre on metal3, above the
# output lines, to the replica's gate pin. Its bias lines cross over the cell on metal4, which
# it does not use, to its pins at the east edge.
set replica_y 258.0
place_leaf xreplica bear_replica 289.7 $replica_y
set vgate_top 265.2
rect m3 $gate_x(xprp) [expr {$gate_y - 0.2}] $gate_x(xprn) [expr {$gate_y + 0.2}]
rect m3 [expr {$axis - 0.2}] $gate_y [expr {$axis + 0.2}] $vgate_top
lassign [leaf_port xreplica vgate] layer x1 y1 x2 y2
set vgate_y [expr {($y1 + $y2) / 2.0}]
set vgate_x [expr {$x1 - 1.5}]
rect m2 $vgate_x $y1 $x2 $y2
via 2 $vgate_x $vgate_y
pad m3 $vgate_x $vgate_y
rect m3 [expr {$axis - 0.2}] [expr {$vgate_top - 0.2}] [expr {$vgate_x + 0.2}] [expr {$vgate_top + 0.2}]
rect m3 [expr {$vgate_x - 0.2}] $vgate_y [expr {$vgate_x + 0.2}] $vgate_top

# vdd and vss are metal3 columns over the whole height; vcm_ref, vbp and vbn are metal2 pins at
# the east edge, carried out of the cell to their vias
set replica_east [expr {[lindex [bbox xreplica] 2] + 2.3}]
foreach {net own_y} {vcm_ref -17.33 vdd -25.0 vbp -34.22 vbn -40.41 vss -50.0} {
    set y [expr {$replica_y + $own_y}]
    lassign [leaf_port xreplica $net] layer x1 y1 x2 y2
    if {$layer eq "metal3"} {
        set x [expr {($x1 + $x2) / 2.0}]
        up4 3 $x $y
    } else {
        set x $replica_east
        rect m2 $x1 $y1 [expr {$x + 0.3}] $y2
        up4 2 $x $y
    }
    h4 $y [track $net] $x
    via 4 [track $net] $y
}

# hp_sel and settle leave their tracks above the ring and come down inside its east side, so
# that they stay clear of the pair, the gate line and xp and xn. They reach the replica under
# its south edge, above the array's inn bus.
foreach {net turn_y side_x y} {hp_sel 300.0 386.0 185.4 settle 303.2 389.2 187.0} {
    lassign [leaf_port xreplica $net] layer x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    rect m3 $x1 [expr {$y - 0.3}] $x2 $y2
    up4 3 $x $y
    h4 $y $x $side_x
    via 4 $side_x $y
    v5 $side_x $y $turn_y
    via 4 $side_x $turn_y
    h4 $turn_y [track $net] $side_x
    via 4 [track $net] $turn_y
    set control_turn($net) $turn_y
}

# OUTPUT SHORT
# North of the OTA, mirrored so that outn meets the OTA's west output line and outp the
# track on the east.
place_leaf xsettle bear_settle [expr {$axis + 4.85}] 556.0 1
set x [port_x xota outn]
up 3 $x 532.0
set y [pin_out xsettle outn 183.0]
up4 2 183.5 $y
v5 $x 532.0 $y
via 4 $x $y
h4 $y $x 183.5
set y [pin_out xsettle outp 197.5]
up4 2 197.0 $y
h4 $y 197.0 [track outp]
via 4 [track outp] $y
foreach {net x y} [list vss 193.5 549.0 vdd 187.0 551.5 settle $axis 554.0] {
    lassign [leaf_port xsettle $net] layer x1 y1 x2 y2
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] $y2
    up4 2 $x $y
    h4 $y $x [track $net]
    via 4 [track $net] $y
}

# BAND CAPACITORS
# East of the ring, below the CMFB. outn comes from its path round the ring, outp from its
# track, and the array's vss strip joins the ring.
# The array's pins are metal3 and metal4 pads over via3, so the metal4 lines end on the pads'
# outer rim, short of the via.
place_leaf xband bear_band 415.0 200.0
set band_pin_x [expr {[lindex [bbox xband] 0] + 0.1}]
set y [port_y xband outp]
h4 $y [track outp] $band_pin_x
via 4 [track outp] $y
set y [port_y xband outn]
via 4 $outn_detour_x $y
h4 $y $outn_detour_x $band_pin_x
lassign [leaf_port xband vss] layer x1 y1 x2 y2
set y [expr {($y1 + $y2) / 2.0}]
set x [expr {$ring_x2 - 0.6}]
rect m3 $x [expr {$y - 0.5}] [expr {$x1 + 1.0}] [expr {$y + 0.5}]
up4 1 $x $y

# MIRROR
# Under the west end of the rails, each output rising on metal3 to its own rail.
place_leaf xmirror bear_mirror 20.0 572.0
foreach net {vss vbn vbp vdd} {
    lassign [leaf_port xmirror $net] layer x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    rect m3 $x1 $y1 $x2 [expr {[rail $net] + 0.3}]
    via 3 $x [rail $net]
}
set iref_x 1.5
set y [pin_out xmirror iref [expr {$iref_x - 0.5}]]
up 2 $iref_x $y
v5 $iref_x $y [expr {$tile_h - 0.8}]

# TRACKS
# Each track runs from its lowest tap to its rail, or to the north edge for the pins.
foreach {net bottom top} [list \
        outn $pr_outn_y $tile_h \
        outp $cf_outp_y $tile_h \
        vdd [expr {$replica_y - 25.0}] [rail vdd] \
        vbp [expr {$replica_y - 34.22}] [rail vbp] \
        vbn [expr {$replica_y - 40.41}] [rail vbn] \
        vcm_ref [expr {$replica_y - 17.33}] 525.0 \
        vsink 415.0 510.0 \
        vss [expr {$replica_y - 50.0}] [rail vss] \
        hp_sel $control_turn(hp_sel) $tile_h \
        settle $control_turn(settle) $tile_h] {
    if {$top < $tile_h} {
        v5 [track $net] $bottom $top
        via 4 [track $net] $top
    } else {
        v5 [track $net] $bottom [expr {$tile_h - 0.8}]
    }
}

# PORTS
proc label_at {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}
# the supply ports span their rails from edge to edge, so the abstract shows the abutment
foreach net {vdd vss} {
    label_at $net metal4 0.0 [expr {[rail $net] - 2.0}] $tile_w [expr {[rail $net] + 2.0}]
}
label_at inp metal3 [expr {$inp_x - 0.5}] 0.0 [expr {$inp_x + 0.5}] 2.0
label_at inn metal3 [expr {$inn_x - 0.5}] 0.0 [expr {$inn_x + 0.5}] 2.0
foreach net {outp outn} {
    label_at $net metal5 [expr {[track $net] - 0.8}] [expr {$tile_h - 2.0}] \
        [expr {[track $net] + 0.8}] $tile_h
}
label_at iref metal5 [expr {$iref_x - 0.8}] [expr {$tile_h - 2.0}] [expr {$iref_x + 0.8}] $tile_h
foreach net {hp_sel settle} {
    label_at $net metal5 [expr {[track $net] - 0.8}] [expr {$tile_h - 2.0}] \
        [expr {[track $net] + 0.8}] $tile_h
}

# inner nets that a bench or a fault reaches
foreach {name layer x y} [list xp metal5 $xp_x $xpn_y xn metal5 $xn_x $xpn_y \
        vgate metal3 $axis $vgate_top vbp metal4 2.0 [rail vbp] vbn metal4 2.0 [rail vbn]] {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}

save bear_channel
lef write ../lef/bear_channel.lef -hide
quit -noprompt
