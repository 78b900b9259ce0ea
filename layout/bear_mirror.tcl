snap internal
load bear_mirror_work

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
            load bear_mirror_work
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

# well island over a stretch of a row, from above its gate pads down past its tap rail
proc island {x1 x2 y w rail_y} {
    rect nwell $x1 [expr {$y + $w / 2.0 + 0.85}] $x2 [expr {$rail_y - 0.6}]
}

# COLUMNS
# vdd and vss are wide straps at the east of the column band, and the other nets follow to
# the west at one pitch. iref comes last, so that R1 can sit between it and vbn.
array set column_x {vdd -2.2 vss -5.0}
set index 0
foreach net {vbp vbn vcn vcp pcas pbias ncas ncopy iref} {
    set column_x($net) [expr {-7.0 - 0.8 * $index}]
    incr index
}

set unit_pitch 5.58
proc slot {k} {global unit_pitch; return [expr {$k * $unit_pitch}]}

# SOURCES MP1, MP3, MP5
# D B B A C B B D, B the four MP1 units on vbp, A the diode MP3 and C its copy MP5
set cursor 0.0
set y [frame {vbp pbias} 2 {pcas pbias vcn}]
foreach k {0 1 2 3 4 5 6 7} unit {D B B A C B B D} {
    set x [slot $k]
    if {$unit eq "D"} {
        dummy pfet_01v8_lvt $x $y 2 4 up $row(rail)
        continue
    }
    place pfet_01v8_lvt $x $y 2 4 1 topc 1 botc 0
    stub [contact_x $x 4 1 0] $y $row(rail)
    switch $unit {
        B {drop $row(gate) vbp $x [pad_y $y 2 up]; drop $row(sd) pcas [contact_x $x 4 1 1] $y}
        A {tie $x $y 2 4 up right; drop $row(sd) pbias [contact_x $x 4 1 1] $y}
        C {drop $row(gate) pbias $x [pad_y $y 2 up]; drop $row(sd) vcn [contact_x $x 4 1 1] $y}
    }
}
rail n [expr {[slot 0] - 2.6}] [expr {[slot 7] + 2.6}] $row(rail) vdd
island [expr {[slot 0] - 3.0}] [expr {[slot 7] + 3.0}] $y 2 $row(rail)
set cursor [expr {$row(rail) - 1.6}]

# PMOS CASCODES MP2 AND MP4
# Three wells, MP2 (on pcas) split into two halves round the MP4 well (on pbias), so both
# groups share one centroid. Each well has a dummy at each end and its own tap.
set y [frame {vcp} 4 {vbp vcp pcas pbias}]
set cascode_pitch 2.58
set island_gap 4.2
set x [expr {[slot 3.5] - (10 * $cascode_pitch + 2 * $island_gap) / 2.0}]
foreach {units net} {{D A A D} pcas {D B B B B D} pbias {D A A D} pcas} {
    set x_first $x
    foreach unit $units {
        if {$unit eq "D"} {
            dummy pfet_01v8_lvt $x $y 4 1 up $row(rail)
        } else {
            place pfet_01v8_lvt $x $y 4 1 1 topc 1 botc 0
            drop $row(gate) vcp $x [pad_y $y 4 up]
            drop $row(sd) $net [contact_x $x 1 1 0] $y
            if {$unit eq "A"} {
                drop $row(sd) vbp [contact_x $x 1 1 1] $y
            } else {
                tie $x $y 4 1 up right
                drop $row(sd) vcp [contact_x $x 1 1 1] $y
            }
        }
        set x_last $x
        set x [expr {$x + $cascode_pitch}]
    }
    rail n [expr {$x_first - 0.9}] [expr {$x_last + 0.9}] $row(rail)
    link $row(sd) $net [contact_x $x_first 1 1 0]
    island [expr {$x_first - 1.3}] [expr {$x_last + 1.3}] $y 4 $row(rail)
    set x [expr {$x_last + $island_gap}]
}
set cursor [expr {$row(rail) - 0.9}]

# NMOS CASCODES MN2 AND MN4
# D B B A B B D over the sinks, B the four MN4 and A MN2
set y [frame {vcn} 2 {vbp iref ncopy ncas}]
set cascode_y $y
set cascode_gate $row(gate)
foreach k {0 1 2 3 4 5 6} unit {D B B A B B D} {
    set x [slot $k]
    if {$unit eq "D"} {
        dummy nfet_01v8 $x $y 2 4 up $row(rail)
        continue
    }
    place nfet_01v8 $x $y 2 4 1 topc 1 botc 0
    drop $row(gate) vcn $x [pad_y $y 2 up]
    if {$unit eq "B"} {
        drop $row(sd) ncopy [contact_x $x 4 1 0] $y
        drop $row(sd) vbp [contact_x $x 4 1 1] $y
    } else {
        drop $row(sd) ncas [contact_x $x 4 1 0] $y
        drop $row(sd) iref [contact_x $x 4 1 1] $y
    }
}
rail p [expr {[slot 0] - 2.6}] [expr {[slot 6] + 2.6}] $row(rail) vss
set cursor [expr {$row(rail) - 0.3}]

# NMOS SINKS MN1, MN3, MN5
# D B B A B B C D, B the four MN3 copies, A the reference unit MN1, C the vcp stack sink MN5
set y [frame {vbn} 2 {ncopy ncas vcp}]
foreach k {0 1 2 3 4 5 6 7} unit {D B B A B B C D} {
    set x [slot $k]
    if {$unit eq "D"} {
        dummy nfet_01v8 $x $y 2 4 up $row(rail)
        continue
    }
    place nfet_01v8 $x $y 2 4 1 topc 1 botc 0
    drop $row(gate) vbn $x [pad_y $y 2 up]
    stub [contact_x $x 4 1 0] $y $row(rail)
    drop $row(sd) [dict get {A ncas B ncopy C vcp} $unit] [contact_x $x 4 1 1] $y
}

# VCN STACK MN6 AND MN7
# Two single 10/0.5 fingers beyond the row ends, as tall as both NMOS rows, pads level with
# the cascodes' so that MN6 reaches the vcn lane. A 10 um finger stays in the model bin of the
# schematic's device, which five 2 um fingers would leave.
set stack_y [expr {$cascode_y + 1.0 - 5.0}]
set x_mn7 [expr {[slot 7] + 4.1}]
set x_mn6 [expr {$x_mn7 + 2.2}]
foreach x [list $x_mn7 $x_mn6] {
    place nfet_01v8 $x $stack_y 10 0.5 1 topc 1 botc 0
    tie $x $stack_y 10 0.5 up right
}
drop $cascode_gate vcn $x_mn6 [pad_y $stack_y 10 up]
rect metal1 [contact_x $x_mn7 0.5 1 1] [expr {$stack_y - 0.3}] [contact_x $x_mn6 0.5 1 0] [expr {$stack_y + 0.3}]
stub [contact_x $x_mn7 0.5 1 0] $stack_y $row(rail)
set x_stack $x_mn6
rail p [expr {[slot 0] - 2.6}] [expr {$x_stack + 2.6}] $row(rail) vss
set cursor [expr {$row(rail) - 0.3}]

# STRAP R1
# res_generic_m1, 1 um wide and 2 um long, from iref to vbn under the column band. The
# metal1 resistor layer keeps the two ends apart, so that iref and vbn extract as two nets.
set strap_y [expr {$cursor - 0.8}]
set body_x [expr {$column_x(iref) + 1.4}]
rect metal1 [expr {$column_x(iref) - 0.3}] [expr {$strap_y - 0.5}] $body_x [expr {$strap_y + 0.5}]
rect rmetal1 $body_x [expr {$strap_y - 0.5}] [expr {$body_x + 2.0}] [expr {$strap_y + 0.5}]
rect metal1 [expr {$body_x + 2.0}] [expr {$strap_y - 0.5}] [expr {$column_x(vbn) + 0.3}] [expr {$strap_y + 0.5}]
foreach net {iref vbn} {
    set cx $column_x($net)
    via1 $cx $strap_y
    rect metal2 [expr {$cx - 0.3}] [expr {$strap_y - 0.3}] [expr {$cx + 0.3}] [expr {$strap_y + 0.3}]
    rect via2 [expr {$cx - 0.14}] [expr {$strap_y - 0.14}] [expr {$cx + 0.14}] [expr {$strap_y + 0.14}]
    lappend column_span($net) $strap_y
}

draw_tracks

# port columns run on to the north edge, vdd and vss as wide straps
set cell_top [expr {$track_y(g1,vbp) + 1.0}]
foreach net {vdd vss vbp vbn} {
    set cx $column_x($net)
    set half [expr {$net in {vdd vss} ? 1.0 : 0.2}]
    set y1 [expr {[tcl::mathfunc::min {*}$column_span($net)] - 0.5}]
    rect metal3 [expr {$cx - $half}] $y1 [expr {$cx + $half}] $cell_top
}

# iref leaves on metal2 to the west edge
set west_edge [expr {$column_x(iref) - 2.6}]
rect metal2 $west_edge [expr {$strap_y - 0.3}] $column_x(iref) [expr {$strap_y + 0.3}]

# FLATTEN AND LABEL
flatten bear_mirror
load bear_mirror
foreach net {vdd vss iref vbp vbn} {
    if {$net eq "iref"} {
        box [um $west_edge] [um [expr {$strap_y - 0.3}]] [um [expr {$west_edge + 2.0}]] [um [expr {$strap_y + 0.3}]]
        label $net w metal2
    } else {
        set cx $column_x($net)
        set half [expr {$net in {vdd vss} ? 1.0 : 0.2}]
        box [um [expr {$cx - $half}]] [um [expr {$cell_top - 2.0}]] [um [expr {$cx + $half}]] [um $cell_top]
        label $net n metal3
    }
    port make
}

# inner nets that a bench can probe
foreach net {vcn vcp pcas pbias ncas ncopy} {
    set cx $column_x($net)
    set top [expr {[tcl::mathfunc::max {*}$column_span($net)] + 0.5}]
    box [um [expr {$cx - 0.2}]] [um [expr {$top - 0.4}]] [um [expr {$cx + 0.2}]] [um $top]
    label $net n metal3
}
save bear_mirror
quit -noprompt
