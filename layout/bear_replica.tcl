snap internal
load bear_replica_work

# GRID AND DRAWING HELPERS
set track_pitch 0.6

proc um {value} {return [expr {int(round($value * 200.0))}]}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# one device cell per parameter set, placed by the centre of its diffusion
proc place {type x y w l nf args} {
    global device_cells device_shift
    set key "$type $w $l $nf $args"
    if {![info exists device_cells($key)]} {
        box 0 0 0 0
        if {[string match cap* $type]} {
            magic::gencell sky130::sky130_fd_pr__$type scratch w $w l $l {*}$args
        } else {
            magic::gencell sky130::sky130_fd_pr__$type scratch w $w l $l nf $nf guard 0 {*}$args
        }
        set device_cells($key) [instance list celldef scratch]
        select cell scratch
        delete
        set device_shift($key) 0
        # one-sided gate contacts move the diffusion off the cell origin
        if {![string match cap* $type]} {
            load $device_cells($key)
            select top cell
            box values -1000000 -1000000 1000000 1000000
            select area [expr {[string match p* $type] ? "pdiff" : "ndiff"}]
            lassign [select bbox] x1 y1 x2 y2
            set device_shift($key) [expr {($y1 + $y2) / 2}]
            select clear
            load bear_replica_work
        }
    }
    getcell $device_cells($key) child 0 0 parent [um $x] [expr {[um $y] - $device_shift($key)}]
}

proc orient_args {orient} {
    if {$orient eq "up"} {return {topc 1 botc 0}}
    return {topc 0 botc 1}
}

# contact strip i of a device centred on x (pitch l + 0.29)
proc contact_x {x l nf i} {return [expr {$x + ($i - $nf / 2.0) * ($l + 0.29)}]}
proc finger_x {x l nf j} {return [expr {$x + ($j + 0.5 - $nf / 2.0) * ($l + 0.29)}]}

# y inside the gate pads on the contacted side
proc pad_y {y w orient} {
    if {$orient eq "up"} {return [expr {$y + $w / 2.0 + 0.3}]}
    return [expr {$y - $w / 2.0 - 0.3}]
}

proc stub {x y1 y2} {rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# gate pads tied to the contact strips of the same device (dummies and diodes)
proc tie {x y w l orient side} {
    set reach [expr {$l / 2.0 + 0.26}]
    switch $side {
        both  {set x1 [expr {$x - $reach}]; set x2 [expr {$x + $reach}]}
        left  {set x1 [expr {$x - $reach}]; set x2 $x}
        right {set x1 $x; set x2 [expr {$x + $reach}]}
    }
    if {$orient eq "up"} {
        rect metal1 $x1 [expr {$y + $w / 2.0 - 0.25}] $x2 [expr {$y + $w / 2.0 + 0.39}]
    } else {
        rect metal1 $x1 [expr {$y - $w / 2.0 - 0.39}] $x2 [expr {$y - $w / 2.0 + 0.25}]
    }
}

# gate strap across the pads of several fingers
proc strap {x1 x2 y w orient} {
    if {$orient eq "up"} {
        rect metal1 $x1 [expr {$y + $w / 2.0 + 0.21}] $x2 [expr {$y + $w / 2.0 + 0.39}]
    } else {
        rect metal1 $x1 [expr {$y - $w / 2.0 - 0.39}] $x2 [expr {$y - $w / 2.0 - 0.21}]
    }
}


proc channel {name y nets} {
    global track_y track_pitch
    foreach net $nets {
        set track_y($name,$net) $y
        set y [expr {$y - $track_pitch}]
    }
}

proc link {chan net x} {
    global track_y track_x
    via1 $x $track_y($chan,$net)
    lappend track_x($chan,$net) $x
}

# stub from a device terminal at y to the track, optionally on to the rail
proc drop {chan net x y {rail ""}} {
    global track_y
    set end $track_y($chan,$net)
    if {$rail ne ""} {set end $rail}
    stub $x $y $end
    link $chan $net $x
}

proc draw_tracks {} {
    global track_x track_y column_x column_span
    foreach key [array names track_x] {
        lassign [split $key ,] chan name
        set net [lindex [split $name .] 0]
        set y $track_y($key)
        set xs $track_x($key)
        if {[info exists column_x($net)]} {lappend xs {*}$column_x($net)}
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
        if {[info exists column_x($net)]} {
            foreach cx $column_x($net) {
                rect via2 [expr {$cx - 0.14}] [expr {$y - 0.14}] [expr {$cx + 0.14}] [expr {$y + 0.14}]
            }
            lappend column_span($net) $y
        }
    }
    foreach net [array names column_span] {
        set y1 [expr {[tcl::mathfunc::min {*}$column_span($net)] - 0.5}]
        set y2 [expr {[tcl::mathfunc::max {*}$column_span($net)] + 0.5}]
        foreach cx $column_x($net) {
            rect metal3 [expr {$cx - 0.2}] $y1 [expr {$cx + 0.2}] $y2
        }
    }
}

# tap rail with its metal1 strap, tied to a net through a track of its own
proc rail {kind x1 x2 y {net ""}} {
    if {$kind eq "n"} {set diff nsubdiff; set cont nsubdiffcont} else {set diff psubdiff; set cont psubdiffcont}
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $cont [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    rect locali $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    rect viali [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y - 0.16}] [expr {$x2 - 0.1}] [expr {$y + 0.16}]
    if {$net ne ""} {
        global track_y
        set track_y(rail$y,$net) $y
        link rail$y $net [expr {$x1 + 0.4}]
    }
}

# shorted dummy: gate and both strips on the rail
proc dummy {type x y w l orient rail_y} {
    place $type $x $y $w $l 1 {*}[orient_args $orient]
    tie $x $y $w $l $orient both
    stub [contact_x $x $l 1 0] $y $rail_y
}


# ROW FRAME
# A row is its gate channel, the devices, its source and drain channel and a tap rail,
# going down from the cursor. Pads face the gate channel.
proc frame {gate_nets w sd_nets} {
    global cursor track_pitch row
    incr row(count)
    set row(gate) g$row(count)
    set row(sd) s$row(count)
    set y [expr {$cursor - 0.5}]
    channel $row(gate) $y $gate_nets
    if {[llength $gate_nets]} {set y [expr {$y - $track_pitch * ([llength $gate_nets] - 1) - 0.45}]}
    set row(y) [expr {$y - 0.435 - $w / 2.0}]
    set y [expr {$row(y) - $w / 2.0 - 0.6}]
    channel $row(sd) $y $sd_nets
    if {[llength $sd_nets]} {set y [expr {$y - $track_pitch * ([llength $sd_nets] - 1) - 0.7}]} else {set y [expr {$y - 0.3}]}
    set row(rail) $y
    set cursor [expr {$y - 0.3}]
    return $row(y)
}
set row(count) 0

proc island {x1 x2 y_top rail_y} {
    rect nwell $x1 $y_top $x2 [expr {$rail_y - 0.6}]
}

# several nets on one lane of a channel, each drawn only over its own span
proc share {chan lane nets} {
    global track_y
    foreach net $nets {set track_y($chan,$net) $track_y($chan,$lane)}
}

# m3 jumper between two lanes of one net
proc jumper {net x chan1 chan2} {
    global track_y track_x
    foreach chan [list $chan1 $chan2] {
        set y $track_y($chan,$net)
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        lappend track_x($chan,$net) $x
    }
    rect metal3 [expr {$x - 0.2}] [expr {$track_y($chan2,$net) - 0.3}] [expr {$x + 0.2}] [expr {$track_y($chan1,$net) + 0.3}]
}

set unit_pitch 5.58
set slots 12
proc slot {k} {global unit_pitch; return [expr {$k * $unit_pitch}]}
set array_west [expr {[slot 0] - 2.5}]
set array_east [expr {[slot [expr {$slots - 1}]] + 2.5}]
set array_mid [expr {[slot [expr {($slots - 1) / 2.0}]]}]

# COLUMNS
# The column band lies east of the rows, vdd and vss as wide straps on the east edge.
# hp_sel and settle are the westmost columns and run down to the south edge.
set index 0
foreach net {settle hp_sel tmid hp_b tl th y vgate vres x vbn vcm_ref} {
    if {$net ne "x"} {set column_x($net) [expr {$array_east + 2.2 + 0.8 * $index}]}
    incr index
}
set column_x(vdd) [expr {$column_x(vcm_ref) + 2.0}]
set column_x(vss) [expr {$column_x(vdd) + 2.6}]
set east_edge [expr {$column_x(vss) + 1.0}]
set west_edge [expr {$array_west - 2.0}]

# x takes a short column at the west edge, next to the diode, and stays out of the column band.
# Its wiring loads the fold, which runs on a few pA at the low setting.
set column_x(x) [expr {$west_edge + 0.6}]

# REPLICA UNITS MR[1:100]
# Five rows of 20 single units of the PR's own 0.42/2 (gate poly vertical, so L runs along x),
# each its own diffusion with the junctions of the schematic's unit, and a dummy at each row end.
# The rows pair up about one x track and one tap rail, the lower row mirrored, so three x tracks
# serve the five rows. One well on vcm_ref holds them all.
set cursor 0.0
set mr_pitch 3.0
set mr_units 20
set mr_half [expr {($mr_units + 1) * $mr_pitch / 2.0}]
set strap_half [expr {$mr_half - $mr_pitch + 0.9}]
set rail_east [expr {$array_mid + $mr_half + 1.3}]
set pair_pitch 6.81  ;# keeps the last rail, and the vcm_ref pin on it, at its old height

proc unit_row {y orient gate_chan x_chan rail_y} {
    global array_mid mr_half mr_pitch mr_units strap_half track_y track_x
    for {set k 0} {$k <= $mr_units + 1} {incr k} {
        set x [expr {$array_mid - $mr_half + $k * $mr_pitch}]
        if {$k == 0 || $k > $mr_units} {
            dummy pfet_01v8_lvt $x $y 0.42 2 $orient $rail_y
            continue
        }
        place pfet_01v8_lvt $x $y 0.42 2 1 {*}[orient_args $orient]
        stub [contact_x $x 2 1 0] $y $rail_y
        set drain [contact_x $x 2 1 1]
        if {$orient eq "up"} {
            drop $x_chan x $drain $y
        } else {
            # the mirrored row climbs to the shared x track on metal2, over the tap rail
            via1 $drain $y
            rect metal2 [expr {$drain - 0.15}] [expr {$y - 0.16}] [expr {$drain + 0.15}] $track_y($x_chan,x)
            lappend track_x($x_chan,x) $drain
        }
        if {$k % 5 == 3} {drop $gate_chan vres $x [pad_y $y 0.42 $orient]}
    }
    strap [expr {$array_mid - $strap_half}] [expr {$array_mid + $strap_half}] $y 0.42 $orient
}

# rows in pairs
set y [frame {vgate vres} 0.42 {x}]
set well_top [expr {$y + 0.21 + 0.85}]
set gate_chan $row(gate)
set x_chan $row(sd)
for {set pair 0} {$pair < 3} {incr pair} {
    set rail_y [expr {$row(rail) - $pair * $pair_pitch}]
    if {$pair > 0} {
        set gate_chan mg$pair
        set x_chan mx$pair
        channel $x_chan [expr {$rail_y + 0.7}] {x}
    }
    unit_row [expr {$rail_y + 1.51}] up $gate_chan $x_chan $rail_y
    if {$pair < 2} {
        set next mg[expr {$pair + 1}]
        channel $next [expr {$rail_y - 4.205}] {vres}
        unit_row [expr {$rail_y - 0.9}] down $next $x_chan $rail_y
    }
    # the rail reaches its column from the east end, so no vcm_ref track runs beside the x track
    rail n [expr {$array_mid - $mr_half - 1.3}] $rail_east $rail_y
    set track_y(rail$rail_y,vcm_ref) $rail_y
    link rail$rail_y vcm_ref [expr {$rail_east - 0.4}]
}
set mr_rail $rail_y
island [expr {$array_mid - $mr_half - 1.8}] [expr {$array_mid + $mr_half + 1.8}] $well_top $mr_rail
set cursor [expr {$mr_rail - 1.6}]

# FOLD MP1, MP2 AND MN1, MN2
# each pair side by side between two dummies, diode on the left
set y [frame {y} 0.42 {y vres}]
foreach k {0 1 2 3} unit {D P1 P2 D} {
    set x [slot $k]
    if {$unit eq "D"} {
        dummy pfet_01v8 $x $y 0.42 4 up $row(rail)
        continue
    }
    place pfet_01v8 $x $y 0.42 4 1 topc 1 botc 0
    stub [contact_x $x 4 1 0] $y $row(rail)
    if {$unit eq "P1"} {
        tie $x $y 0.42 4 up right
        drop $row(sd) y [contact_x $x 4 1 1] $y
    } else {
        drop $row(gate) y $x [pad_y $y 0.42 up]
        drop $row(sd) vres [contact_x $x 4 1 1] $y
    }
}
rail n [expr {[slot 0] - 2.6}] [expr {[slot 3] + 2.6}] $row(rail) vdd
island [expr {[slot 0] - 3.0}] [expr {[slot 3] + 3.0}] [expr {$y + 0.21 + 0.85}] $row(rail)
set cursor [expr {$row(rail) - 0.9}]

set fold_pitch 9.58
set y [frame {x} 0.42 {x y}]
foreach k {0 1 2 3} unit {D N1 N2 D} {
    set x [expr {[slot 0] + 2.0 + $k * $fold_pitch}]
    if {$unit eq "D"} {
        dummy nfet_01v8 $x $y 0.42 8 up $row(rail)
        continue
    }
    place nfet_01v8 $x $y 0.42 8 1 topc 1 botc 0
    stub [contact_x $x 8 1 0] $y $row(rail)
    if {$unit eq "N1"} {
        tie $x $y 0.42 8 up right
        drop $row(sd) x [contact_x $x 8 1 1] $y
    } else {
        drop $row(sd) y [contact_x $x 8 1 1] $y
    }
}
# MN2's gate on a strap from the diode's pads
strap [expr {[slot 0] + 2.0 + $fold_pitch}] [expr {[slot 0] + 2.0 + 2 * $fold_pitch}] $y 0.42 up
rail p [expr {$array_west - 0.1}] [expr {$array_east + 0.1}] $row(rail) vss
set cursor [expr {$row(rail) - 0.3}]

# LADDER
# The 46 units in chain order, each as {name left right}: per stage MLB (top to lm), MLA (lm
# to the stage node) and MLS (stage node to the next). Stage 7 taps th and stage 14 tl.
proc node {k} {
    if {$k == 0} {return vss}
    if {$k == 7} {return nh}
    if {$k == 14} {return nl}
    return n$k
}
proc leg {k} {
    if {$k == 7} {return lmh}
    if {$k == 14} {return lml}
    return lm$k
}
set chain {}
for {set k 0} {$k <= 14} {incr k} {
    set top [expr {$k == 7 ? "th" : ($k == 14 ? "tl" : "vdd")}]
    lappend chain [list MLB$k $top [leg $k]] [list MLA$k [leg $k] [node $k]]
    if {$k < 14} {lappend chain [list MLS$k [node $k] [node [expr {$k + 1}]]]}
}
lappend chain {MLAT nl lmt} {MLBT lmt vdd}

# Five rows of three stages (the last holds the rest), each row between dummies and
# filled to twelve slots. Rows alternate in direction, so the chain node that passes
# from one row to the next jumps at the row end on metal3.
set rows_of_units [list [lrange $chain 0 8] [lrange $chain 9 17] [lrange $chain 18 26] \
    [lrange $chain 27 35] [lrange $chain 36 end]]
set previous ""
for {set r 0} {$r < 5} {incr r} {
    set units [lindex $rows_of_units $r]
    set y [frame {vbn} 2 {vdd chain tap}]
    set ladder_gate($r) $row(gate)
    set eastward [expr {$r % 2 == 0}]
    set nets {}
    foreach unit $units {lappend nets {*}[lrange $unit 1 2]}
    share $row(sd) chain [lmap net [lsort -unique $nets] {expr {$net in {vdd vss th tl} ? [continue] : $net}}]
    # slot positions in chain order
    set xs {}
    for {set i 0} {$i < [llength $units]} {incr i} {
        set k [expr {$i + 1}]
        lappend xs [slot [expr {$eastward ? $k : $slots - 1 - $k}]]
    }
    set filled [expr {[llength $units] + 1}]
    for {set k 0} {$k < $slots} {incr k} {
        set sk [expr {$eastward ? $k : $slots - 1 - $k}]
        if {$k == 0 || $k >= $filled} {dummy nfet_01v8 [slot $sk] $y 2 4 up $row(rail)}
    }
    # terminals: vss to the rail, vdd and the taps to their lanes, chain nodes bridged to
    # a neighbour or dropped to the chain lane
    set near [expr {$eastward ? 0 : 1}]
    set far [expr {1 - $near}]
    for {set i 0} {$i < [llength $units]} {incr i} {
        lassign [lindex $units $i] name left right
        set x [lindex $xs $i]
        place nfet_01v8 $x $y 2 4 1 topc 1 botc 0
        drop $row(gate) vbn $x [pad_y $y 2 up]
        foreach net [list $left $right] side [list $near $far] {
            set cx [contact_x $x 4 1 $side]
            if {$net eq "vss"} {
                stub $cx $y $row(rail)
            } elseif {$net eq "vdd"} {
                drop $row(sd) vdd $cx $y
            } elseif {$net in {th tl}} {
                set track_y($row(sd),$net) $track_y($row(sd),tap)
                drop $row(sd) $net $cx $y
            } elseif {$side == $far && $i + 1 < [llength $units] && [lindex $units [expr {$i + 1}] 1] eq $net} {
                set nx [contact_x [lindex $xs [expr {$i + 1}]] 4 1 $near]
                rect metal1 [expr {min($cx, $nx) - 0.13}] [expr {$y - 0.3}] [expr {max($cx, $nx) + 0.13}] [expr {$y + 0.3}]
            } elseif {$side == $near && $i > 0 && [lindex $units [expr {$i - 1}] 2] eq $net} {
                # bridged from the left neighbour, so it needs the lane only if the node goes on
                if {[llength [lsearch -all $nets $net]] > 2 || $net eq $previous} {
                    drop $row(sd) $net $cx $y
                }
            } else {
                drop $row(sd) $net $cx $y
            }
        }
    }
    # the chain node shared with the previous row
    if {$previous ne ""} {
        set jx [expr {$eastward ? $array_west - 0.8 : $array_east + 0.8}]
        jumper $previous $jx $previous_chan $row(sd)
    }
    set previous [lindex $units end 2]
    set previous_chan $row(sd)
    rail p [expr {$array_west - 0.1}] [expr {$array_east + 0.1}] $row(rail) vss
    set cursor [expr {$row(rail) - 0.3}]
}

# SWITCHES, INVERTER AND GATE TIE
# One band in the south-east corner, next to their controls and away from the gate line: the
# tap steering MSH1, MSH2, MSL1, MSL2, the inverter MIN and the tie MT1, MT2 on a p-tap, then
# MIP, MT3 and the pass device MS in a well on vdd at the east end. The two taps share the
# rail's height, so each reaches its net through the band's channel.
set switch_pitch 2.6
set y [frame {hp_sel hp_b settle} 0.84 {vres vdd th tl hp_b tmid vgate vss}]
set x_well [expr {$array_east - 3 * $switch_pitch - 1.4}]
set x [expr {$x_well - 7 * $switch_pitch - 0.4}]
set x_first $x
foreach {name gate left right} {MSH1 hp_sel vres th MSH2 hp_b th vdd MSL1 hp_b vres tl MSL2 hp_sel tl vdd
                                MIN hp_sel hp_b vss MT2 settle vss tmid MT1 settle tmid vgate} {
    set l [expr {[string match MT* $name] ? 0.15 : 0.5}]
    place nfet_01v8 $x $y 0.42 $l 1 topc 1 botc 0
    drop $row(gate) $gate $x [pad_y $y 0.42 up]
    foreach net [list $left $right] side {0 1} {
        set cx [contact_x $x $l 1 $side]
        if {$net eq "vss"} {stub $cx $y $row(rail)} else {drop $row(sd) $net $cx $y}
    }
    set x [expr {$x + $switch_pitch}]
}
rail p [expr {$x_first - 1.5}] [expr {$x - $switch_pitch + 1.5}] $row(rail)
drop $row(sd) vss [expr {$x_first - 1.1}] $row(rail)

set x [expr {$x_well + 1.4}]
set x_first $x
foreach {name type w l gate left right} {MIP pfet_01v8 0.84 0.5 hp_sel hp_b vdd
                                         MT3 pfet_01v8 0.42 0.15 settle tmid vdd
                                         MS pfet_01v8_lvt 0.42 1 settle vres vgate} {
    place $type $x $y $w $l 1 topc 1 botc 0
    drop $row(gate) $gate $x [pad_y $y $w up]
    foreach net [list $left $right] side {0 1} {
        set cx [contact_x $x $l 1 $side]
        if {$net eq "vdd"} {stub $cx $y $row(rail)} else {drop $row(sd) $net $cx $y}
    }
    set x [expr {$x + $switch_pitch}]
}
set x_last [expr {$x - $switch_pitch}]
rail n [expr {$x_first - 1.0}] [expr {$x_last + 1.5}] $row(rail)
drop $row(sd) vdd [expr {$x_last + 1.1}] $row(rail)
island $x_well [expr {$x_last + 1.9}] [expr {$y + 0.42 + 0.85}] $row(rail)
set cell_bottom [expr {$row(rail) - 1.2}]

# gate line and replica node leave on metal2 at the west edge, on the top lanes
foreach net {vgate vres} {lappend track_x(g1,$net) $west_edge}

# vcm_ref and vbn reach the east edge on one lane each, under the straps, and vbp is a bare pin
set edge_lane(vcm_ref) "rail$mr_rail,vcm_ref"
set edge_lane(vbn) "$ladder_gate(2),vbn"
foreach net {vcm_ref vbn} {lappend track_x($edge_lane($net)) $east_edge}
set vbp_y $track_y($ladder_gate(1),vbn)
rect metal2 [expr {$column_x(vbn) + 1.0}] [expr {$vbp_y - 0.15}] $east_edge [expr {$vbp_y + 0.15}]

draw_tracks

# port columns and straps run on to the edges
set cell_top [expr {$track_y(g1,vgate) + 0.8}]
foreach net {vdd vss} {
    set cx $column_x($net)
    rect metal3 [expr {$cx - 1.0}] $cell_bottom [expr {$cx + 1.0}] $cell_top
}
foreach net {hp_sel settle} {
    set cx $column_x($net)
    rect metal3 [expr {$cx - 0.2}] $cell_bottom [expr {$cx + 0.2}] [expr {[tcl::mathfunc::max {*}$column_span($net)] + 0.5}]
}

# FLATTEN AND LABEL
flatten bear_replica
load bear_replica
proc pin {net layer x1 y1 x2 y2 side} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $net $side $layer
}
foreach net {vdd vss vcm_ref vbp vbn hp_sel settle vres vgate} {
    set cx [expr {[info exists column_x($net)] ? $column_x($net) : 0}]
    switch $net {
        vdd - vss {
            set y [expr {($cell_top + $cell_bottom) / 2.0}]
            pin $net metal3 [expr {$cx - 1.0}] [expr {$y - 1.0}] [expr {$cx + 1.0}] [expr {$y + 1.0}] e
        }
        vcm_ref - vbn - vbp {
            set y [expr {$net eq "vbp" ? $vbp_y : $track_y($edge_lane($net))}]
            pin $net metal2 [expr {$east_edge - 2.0}] [expr {$y - 0.15}] $east_edge [expr {$y + 0.15}] e
        }
        hp_sel - settle {pin $net metal3 [expr {$cx - 0.2}] $cell_bottom [expr {$cx + 0.2}] [expr {$cell_bottom + 2.0}] s}
        vres - vgate {
            set y $track_y(g1,$net)
            pin $net metal2 $west_edge [expr {$y - 0.15}] [expr {$west_edge + 2.0}] [expr {$y + 0.15}] w
        }
    }
    port make
}

# inner nets that a bench can probe
foreach net {x y th tl} {
    set cx $column_x($net)
    set top [expr {[tcl::mathfunc::max {*}$column_span($net)] + 0.5}]
    box [um [expr {$cx - 0.2}]] [um [expr {$top - 0.4}]] [um [expr {$cx + 0.2}]] [um $top]
    label $net n metal3
}
save bear_replica
quit -noprompt
