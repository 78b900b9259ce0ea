snap internal
load bear_cmfb_work

# GRID AND DRAWING HELPERS
set center_x 27.0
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
            load bear_cmfb_work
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

# TRACKS AND COLUMNS
# Every net that leaves its row runs on a metal2 track of the channel beside the row,
# and the tracks of one net meet on its metal3 column at the left edge.
# Nets that stay within the PMOS rows get short columns beside them instead.
# outp and outn sit between vss columns with refmid between them, so both see the same
# neighbours. A net may have two columns, and NET.2 names a second track of NET in a channel.
set column_order {sense refarm vcm_ref nbias mid vss outp refmid outn vss dummy vsink}
set index 0
foreach net $column_order {
    lappend column_x($net) [expr {-1.0 - 0.8 * $index}]
    incr index
}
array set column_x {vdd 0.4 vbn 1.2 vbp 2.0 tail 2.8}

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

# DIVIDER
# MDIVT and MDIVB drawn alike, each in its own well, drain and gate tied on the right
set cursor 0.0
set y [frame {} 1.5 {vcm_ref vss}]
set x_top [expr {$center_x - 11.7}]
set x_bottom [expr {$center_x + 11.7}]
foreach x [list $x_top $x_bottom] {
    place pfet_01v8_lvt $x $y 1.5 20 1 topc 1 botc 0
    tie $x $y 1.5 20 up right
    rect nwell [expr {$x - 10.9}] [expr {$y + 1.6}] [expr {$x + 10.9}] [expr {$row(rail) - 0.6}]
}
stub [contact_x $x_top 20 1 0] $y $row(rail)
drop $row(sd) vcm_ref [contact_x $x_top 20 1 1] $y
drop $row(sd) vcm_ref [contact_x $x_bottom 20 1 0] $y $row(rail)
drop $row(sd) vss [contact_x $x_bottom 20 1 1] $y
rail n [expr {$x_top - 10.5}] [expr {$x_top + 10.5}] $row(rail) vdd
rail n [expr {$x_bottom - 10.5}] [expr {$x_bottom + 10.5}] $row(rail)

# the main well keeps 1.27 um from the divider wells and covers the device wells
set nwell_top [expr {$row(rail) - 0.6 - 1.4}]
set cursor [expr {$nwell_top + 0.1}]

# SENSE ROW, BIAS FEED AND TAIL CASCODE
# One band. On the left the sense row D S1 R S2 D (each diode tied to its drain strip) over
# its channel and the bias feed: one diffusion holding vdd, tailrep, vdd, nbias_source1, nbias
# (MTAIL x2, MBIASS2, MBIASS1). On the right MTAILQ in four 10.25 um fingers, in the same
# model bin as the OTA pair that it copies. The feed and MTAILQ share the band's channel.
set y [frame {vcm_ref} 10.25 {tailrep nbias tail}]
set x_feed [expr {$center_x - 8.405}]
set y_sense [expr {$y + 10.25 / 2.0 - 1.0}]
channel sense [expr {$y_sense - 1.6}] {mid sense spare refarm refmid vdd vbp}
set sense_row {D {} {} {} S1 mid sense right R refmid refarm right S2 sense mid left D {} {} {}}
set x [expr {$x_feed - 11.16}]
foreach {unit left right side} $sense_row {
    if {$unit eq "D"} {
        dummy pfet_01v8_lvt $x $y_sense 2 4 up $track_y(sense,vdd)
        link sense vdd [contact_x $x 4 1 0]
    } else {
        place pfet_01v8_lvt $x $y_sense 2 4 1 topc 1 botc 0
        tie $x $y_sense 2 4 up $side
        drop sense $left [contact_x $x 4 1 0] $y_sense
        drop sense $right [contact_x $x 4 1 1] $y_sense
    }
    set x [expr {$x + 5.58}]
}

set y_feed [expr {$track_y(sense,vbp) - 0.45 - 0.435 - 1.0}]
place pfet_01v8_lvt $x_feed $y_feed 2 4 4 topc 1 botc 0
strap [expr {$x_feed - 8.4}] [expr {$x_feed + 8.4}] $y_feed 2 up
drop sense vbp [finger_x $x_feed 4 4 1] [pad_y $y_feed 2 up]
stub [contact_x $x_feed 4 4 0] $y_feed $row(rail)
stub [contact_x $x_feed 4 4 2] $y_feed $row(rail)
drop $row(sd) tailrep [contact_x $x_feed 4 4 1] $y_feed
drop $row(sd) nbias [contact_x $x_feed 4 4 4] $y_feed
foreach side {-1 1} {dummy pfet_01v8_lvt [expr {$x_feed + $side * 11.615}] $y_feed 2 4 up $row(rail)}

set x_tail [expr {$center_x + 14.405}]
place pfet_01v8_lvt $x_tail $y 10.25 2 4 topc 1 botc 0
strap [expr {$x_tail - 4.4}] [expr {$x_tail + 4.4}] $y 10.25 up
drop $row(gate) vcm_ref [finger_x $x_tail 2 4 1] [pad_y $y 10.25 up]
for {set i 0} {$i <= 4} {incr i} {
    drop $row(sd) [expr {$i % 2 ? "tail" : "tailrep"}] [contact_x $x_tail 2 4 $i] $y
}
foreach side {-1 1} {dummy pfet_01v8_lvt [expr {$x_tail + $side * 6.615}] $y 10.25 2 up $row(rail)}
rail n [expr {$center_x - 22.8}] [expr {$center_x + 22.8}] $row(rail) vdd

# ERROR PAIR
# D S R R S D as six identical 1/5 units on one pitch, each pair of neighbours mirrored
set y [frame {sense refarm} 1 {dummy tail vsink}]
set pair_pitch 6.58
foreach k {-2.5 -1.5 -0.5 0.5 1.5 2.5} unit {D S R R S D} left {{} dummy tail vsink tail {}} right {{} tail vsink tail dummy {}} {
    set x [expr {$center_x + $k * $pair_pitch}]
    if {$unit eq "D"} {
        dummy pfet_01v8_lvt $x $y 1 5 up $row(rail)
        continue
    }
    place pfet_01v8_lvt $x $y 1 5 1 topc 1 botc 0
    drop $row(gate) [expr {$unit eq "S" ? "sense" : "refarm"}] $x [pad_y $y 1 up]
    drop $row(sd) $left [contact_x $x 5 1 0] $y
    drop $row(sd) $right [contact_x $x 5 1 1] $y
}
rail n [expr {$center_x - 20.0}] [expr {$center_x + 20.0}] $row(rail) vdd
rect nwell [expr {$center_x - 23.4}] $nwell_top [expr {$center_x + 23.4}] [expr {$row(rail) - 0.6}]
set cursor [expr {$row(rail) - 1.2}]

# junction clamp: an off 2/4 unit, gate and source on the rail, drain on net
proc clamp {x y net rail_y} {
    global row
    place nfet_01v8 $x $y 2 4 1 topc 1 botc 0
    tie $x $y 2 4 up left
    stub [contact_x $x 4 1 0] $y $rail_y
    drop $row(sd) $net [contact_x $x 4 1 1] $y
}

# SINK STACKS
# MSINKA, MSINKR, MSINKB right under the error pair: ten fingers in series, drain end on
# the left. The last channel also carries the capacitor plates. The right-hand end units of
# the first two rows are the clamps MCLAMPM and MCLAMPR, the same unit as the dummies.
foreach top {sense refarm sense} sd_nets {{sense mid} {refarm refmid} {sense vss outp refarm outn vss.2 vcm_ref}} clamped {mid refmid {}} {
    set y [frame {nbias} 2 $sd_nets]
    place nfet_01v8 $center_x $y 2 4 10 topc 1 botc 0
    strap [expr {$center_x - 21.2}] [expr {$center_x + 21.2}] $y 2 up
    drop $row(sd) $top [contact_x $center_x 4 10 0] $y
    stub [contact_x $center_x 4 10 10] $y $row(rail)
    drop $row(gate) nbias [finger_x $center_x 4 10 4] [pad_y $y 2 up]
    dummy nfet_01v8 [expr {$center_x - 24.485}] $y 2 4 up $row(rail)
    if {$clamped eq ""} {
        dummy nfet_01v8 [expr {$center_x + 24.485}] $y 2 4 up $row(rail)
    } else {
        clamp [expr {$center_x + 24.485}] $y $clamped $row(rail)
    }
    rail p [expr {$center_x - 27.2}] [expr {$center_x + 27.2}] $row(rail) vss
}
set plates $row(sd)
foreach shield {vss vss.2} {lappend track_x($plates,$shield) [expr {$center_x + 26.0}]}

# outp runs as far as outn, so both lie beside refarm and the shields for the same length
lappend track_x($plates,outp) [expr {$center_x + 1.5 * 13.2 - 4.5}]

# BIAS DIODES MBIAS[1:20]
# two rows of ten fingers, drains tied to the gate strap, sources on the rail
for {set r 0} {$r < 2} {incr r} {
    set y [frame {nbias} 2 {}]
    place nfet_01v8 $center_x $y 2 4 10 topc 1 botc 0
    strap [expr {$center_x - 21.2}] [expr {$center_x + 21.2}] $y 2 up
    for {set i 0} {$i <= 10} {incr i} {
        set cx [contact_x $center_x 4 10 $i]
        if {$i % 2} {
            rect metal1 [expr {$cx - 0.4}] [expr {$y + 0.75}] [expr {$cx + 0.4}] [expr {$y + 1.39}]
        } else {
            stub $cx $y $row(rail)
        }
    }
    drop $row(gate) nbias [finger_x $center_x 4 10 4] [pad_y $y 2 up]
    foreach side {-1 1} {dummy nfet_01v8 [expr {$center_x + $side * 24.485}] $y 2 4 up $row(rail)}
    rail p [expr {$center_x - 27.2}] [expr {$center_x + 27.2}] $row(rail) vss
}

# CAPACITORS
# CSENP CREF1 CREF2 CSENN side by side over the bias diodes, top plates (metal4) and
# bottom plates (metal3) up to the plate tracks above
set cap_y [expr {$track_y($plates,vcm_ref) - 0.6 - 5.2}]
foreach k {0 1 2 3} top {sense refarm refarm sense} bottom {outp vcm_ref vcm_ref outn} {
    set cx [expr {$center_x + ($k - 1.5) * 13.2}]
    place cap_mim_m3_1 $cx $cap_y 10 10 1
    set ty $track_y($plates,$top)
    rect metal4 [expr {$cx - 0.4}] [expr {$cap_y + 4.0}] [expr {$cx + 0.4}] [expr {$ty + 0.35}]
    rect metal3 [expr {$cx - 0.35}] [expr {$ty - 0.35}] [expr {$cx + 0.35}] [expr {$ty + 0.35}]
    rect via3 [expr {$cx - 0.16}] [expr {$ty - 0.16}] [expr {$cx + 0.16}] [expr {$ty + 0.16}]
    rect via2 [expr {$cx - 0.14}] [expr {$ty - 0.14}] [expr {$cx + 0.14}] [expr {$ty + 0.14}]
    lappend track_x($plates,$top) $cx
    set bx [expr {$cx - 4.5}]
    set by $track_y($plates,$bottom)
    rect metal3 [expr {$bx - 0.25}] [expr {$cap_y + 5.0}] [expr {$bx + 0.25}] [expr {$by + 0.3}]
    rect via2 [expr {$bx - 0.14}] [expr {$by - 0.14}] [expr {$bx + 0.14}] [expr {$by + 0.14}]
    lappend track_x($plates,$bottom) $bx
}

# CASCODES AND LOADS
# Cascodes D AA RR RR AA D, two-finger pieces of 8.5 um fingers (the bin of the schematic's
# 34 um) on one spacing, and beside them the loads D A R D, single 2/4 units like the OTA's
# sinks, on one shared channel.
set y [frame {vcm_ref dummy vsink} 8.5 {dummy qdummy vsink qsink}]
set cascode_row {D 1 {} AA 2 {qdummy dummy qdummy} RR 2 {qsink vsink qsink} RR 2 {qsink vsink qsink} AA 2 {qdummy dummy qdummy} D 1 {}}
set x_cascode [expr {$center_x - 10.115}]
set x [expr {$x_cascode - 9.82}]
foreach {unit nf nets} $cascode_row {
    set half [expr {$nf * 1.49 / 2.0 + 0.145}]
    set x [expr {$x + $half}]
    if {$unit eq "D"} {
        dummy nfet_01v8 $x $y 8.5 1.2 up $row(rail)
    } else {
        place nfet_01v8 $x $y 8.5 1.2 $nf topc 1 botc 0
        foreach net $nets i {0 1 2} {
            if {$net ne ""} {drop $row(sd) $net [contact_x $x 1.2 $nf $i] $y}
        }
    }
    set x [expr {$x + $half + 0.6}]
}
strap [expr {$x_cascode - 7.5}] [expr {$x_cascode + 7.5}] $y 8.5 up
drop $row(gate) vcm_ref $x_cascode [pad_y $y 8.5 up]

set x_load [expr {$center_x + 10.765}]
set y_load [expr {$y - 8.5 / 2.0 + 1.0}]
place nfet_01v8 $x_load $y_load 2 4 2 topc 1 botc 0
drop $row(sd) qdummy [contact_x $x_load 4 2 0] $y_load
stub [contact_x $x_load 4 2 1] $y_load $row(rail)
drop $row(sd) qsink [contact_x $x_load 4 2 2] $y_load
foreach j {0 1} net {dummy vsink} {
    drop $row(gate) $net [finger_x $x_load 4 2 $j] [pad_y $y_load 2 up]
}
foreach side {-1 1} {dummy nfet_01v8 [expr {$x_load + $side * 7.325}] $y_load 2 4 up $row(rail)}
rail p [expr {$center_x - 20.6}] [expr {$center_x + 20.6}] $row(rail) vss

# AVERAGER AND REFERENCE RESISTORS
# RAVGP, RREF and RAVGN as three serpentines of the kit's generator, A R B side by side on the
# generator's 0.83 um pitch, with two shorted dummy segments at each end. Each serpentine is one
# device with no inner nodes, because the kit's model has false solutions of hundreds of volts
# across a segment and an inner node has no junction to bound it. All ends sit at the bottom.
set res_pitch 0.83
set res_l 200.0
set res_units 100
set res_x0 [expr {$center_x + 30.0}]
set res_y [expr {-3.3 - $res_l / 2.0 - 2.16}]
set head_top [expr {$res_y + $res_l / 2.0 + 1.08}]
set head_bottom [expr {$res_y - $res_l / 2.0 - 1.08}]
set snake_end [expr {$res_y - 100.26}]

proc gen_resistor {nx snake} {
    global res_l
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 scratch w 0.35 l $res_l nx $nx guard 0 snake $snake
    set name [instance list celldef scratch]
    select cell scratch
    delete
    return $name
}
set segment_cell [gen_resistor 1 0]
set snake_cell [gen_resistor $res_units 1]
proc place_cell {cell x} {
    global res_y
    getcell $cell child 0 0 parent [um $x] [um $res_y]
}

# a serpentine's end is a bare contact, so it gets its own li to metal1 via
proc snake_terminal {x} {
    global snake_end
    rect viali [expr {$x - 0.095}] [expr {$snake_end - 0.99}] [expr {$x + 0.095}] [expr {$snake_end + 0.99}]
    rect metal1 [expr {$x - 0.13}] [expr {$snake_end - 1.05}] [expr {$x + 0.13}] [expr {$snake_end + 1.05}]
}

# ends channel under the row, outp and outn between a shield and refmid
channel term [expr {$head_bottom - 1.7}] {mid vss outp refmid outn vss.2 vcm_ref}

set snake_width [expr {$res_units * $res_pitch}]
set x_first [expr {$res_x0 + 2 * $res_pitch}]
foreach k {0 1 2} left {outp vcm_ref mid} right {mid refmid outn} {
    set x_left [expr {$x_first + $k * $snake_width}]
    set x_right [expr {$x_left + ($res_units - 1) * $res_pitch}]
    place_cell $snake_cell [expr {($x_left + $x_right) / 2.0}]
    foreach x [list $x_left $x_right] net [list $left $right] {
        snake_terminal $x
        stub $x $snake_end $track_y(term,$net)
        link term $net $x
    }
}

# dummies: pairs tied at the top, both bottoms on vss
set segments [expr {3 * $res_units + 4}]
set res_x_end [expr {$res_x0 + ($segments - 1) * $res_pitch}]
foreach first [list 0 [expr {$segments - 2}]] {
    set xa [expr {$res_x0 + $first * $res_pitch}]
    set xb [expr {$xa + $res_pitch}]
    foreach x [list $xa $xb] {
        place_cell $segment_cell $x
        stub $x $head_bottom $track_y(term,vss)
        link term vss $x
    }
    rect metal1 [expr {$xa - 0.13}] [expr {$head_top - 0.5}] [expr {$xb + 0.13}] [expr {$head_top + 0.5}]
}
set tap_y [expr {$track_y(term,vcm_ref) - 1.2}]
rail p [expr {$res_x0 - 0.5}] [expr {$res_x_end + 0.5}] $tap_y
foreach x [list $res_x0 $res_x_end] {
    stub $x $tap_y $track_y(term,vss)
}
lappend track_x(term,vss.2) $res_x_end

# outp runs as far as outn, so both lie beside refmid and a shield for the same length
lappend track_x(term,outp) [expr {$x_first + 3 * $snake_width - $res_pitch}]

draw_tracks

# FLATTEN AND LABEL
flatten bear_cmfb
load bear_cmfb
set vbn_x [lindex $column_x(vbn) 0]
set vbn_top [expr {$nwell_top - 0.5}]
rect metal3 [expr {$vbn_x - 0.2}] [expr {$vbn_top - 2.0}] [expr {$vbn_x + 0.2}] $vbn_top
foreach net {vdd vss outp outn vbp vbn vcm_ref vsink} {
    set cx [lindex $column_x($net) 0]
    if {$net eq "vbn"} {set top $vbn_top} else {set top [expr {[tcl::mathfunc::max {*}$column_span($net)] + 0.5}]}
    box [um [expr {$cx - 0.2}]] [um [expr {$top - 0.4}]] [um [expr {$cx + 0.2}]] [um $top]
    label $net n metal3
    port make
}

# inner nets that the block bench reads
foreach net {mid refmid} {
    set cx [lindex $column_x($net) 0]
    set top [expr {[tcl::mathfunc::max {*}$column_span($net)] + 0.5}]
    box [um [expr {$cx - 0.2}]] [um [expr {$top - 0.4}]] [um [expr {$cx + 0.2}]] [um $top]
    label $net n metal3
}
save bear_cmfb
quit -noprompt
