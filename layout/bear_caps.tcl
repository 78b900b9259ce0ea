snap internal
drc off

# FLOORPLAN
# A = Cin+ (xp over inp), B = Cin- (xn over inn), P = Cf+ (xp over outn),
# N = Cf- (xn over outp), D = dummy on vss. Top row first.
set plan {
    DDDDDDDDDDDDDDDDDDDDDDDD
    DBABABABABADDBABABABABAD
    DABABABABABDDABABABABABD
    DBABABABABADDBABABABABAD
    DABABABABABDDABABABABABD
    DBABABABABANPBABABABABAD
    DABABABABABPNABABABABABD
    DBABABABABADDBABABABABAD
    DABABABABABDDABABABABABD
    DBABABABABADDBABABABABAD
    DABABABABABDDABABABABABD
    DDDDDDDDDDDDDDDDDDDDDDDD
}
set rows [llength $plan]
set cols [string length [lindex $plan 0]]
set half [expr {$cols / 2}]
set cols_last [expr {$cols - 1}]
set pitch_x 13.1
set pitch_y 11.6
set centre_gap_x 12.4 ;# facing bottom contacts of the two centre columns
set centre_gap_y 14.8 ;# room for both top-plate stripes

# The right half is the mirror image of the left, so every unit keeps its
# bottom contact strip on the side towards the centre.
set axis [expr {(($half - 1) * $pitch_x * 2 + $centre_gap_x) / 2.0}]
proc ux {col} {
    global pitch_x half axis cols_last
    if {$col < $half} { return [expr {$col * $pitch_x}] }
    return [expr {2 * $axis - ($cols_last - $col) * $pitch_x}]
}
proc uy {row} {
    global pitch_y centre_gap_y rows
    set y [expr {$row * $pitch_y}]
    if {$row >= $rows / 2} { set y [expr {$y + $centre_gap_y - $pitch_y}] }
    return $y
}
proc flip {col} { global half; return [expr {$col < $half ? 1 : -1}] }
proc kind {row col} {
    global plan rows
    return [string index [lindex $plan [expr {$rows - 1 - $row}]] $col]
}
proc nm {um} { return [expr {int(round($um * 200.0))}] }
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [nm $x1] [nm $y1] [nm $x2] [nm $y2]
    paint $layer
}
# a rectangle in the unit's own frame, mirrored with the unit
proc urect {layer col row x1 y1 x2 y2} {
    set s [flip $col]
    rect $layer [expr {[ux $col] + $s * $x1}] [expr {[uy $row] + $y1}] \
        [expr {[ux $col] + $s * $x2}] [expr {[uy $row] + $y2}]
}

# UNIT AND ARRAY
# Unit frame: capm x -5.73..4.27, y -5..5; top plate metal4 x -5.535..4.075,
# y -4.805..4.805; bottom contact strip on metal4 at x 5.43..5.91.
load bear_caps_work
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit_0 w 10 l 10
set unit [lindex [cellname list children bear_caps_work] 0]
delete
for {set row 0} {$row < $rows} {incr row} {
    for {set col 0} {$col < $cols} {incr col} {
        box values [nm [ux $col]] [nm [uy $row]] [nm [ux $col]] [nm [uy $row]]
        if {[flip $col] > 0} {
            getcell $unit child 0 0
        } else {
            getcell $unit h child 0 0
        }
    }
}

set capm_left [expr {[ux 0] - 5.73}]
set capm_right [expr {[ux $cols_last] + 5.73}]
set capm_bottom [expr {[uy 0] - 5.0}]
set capm_top [expr {[uy [expr {$rows - 1}]] + 5.0}]

# TOP PLATES
# One metal5 stripe in each row gap, xp and xn alternating, two in the wide
# centre gap. Each unit reaches the stripe of its own net above or below
# through a metal4 tab and via4; xp stripes end on the bus at the left and
# xn stripes on the bus at the right.
set xp_bus [list [expr {$capm_left - 8.0}] [expr {$capm_left - 6.0}]]
set xn_bus [list [expr {$capm_right + 6.0}] [expr {$capm_right + 8.0}]]
set stripe_end [expr {[ux [expr {$cols - 2}]] + 2.0}]
set stripe_start [expr {2 * $axis - $stripe_end}]
proc stripe_y {row dir} {
    # centre of the stripe in the gap above (dir 1) or below (dir -1) a row
    global pitch_y
    return [expr {[uy $row] + $dir * $pitch_y / 2.0}]
}
set stripe_ys {}
for {set row 1} {$row < $rows - 1} {incr row} {
    set inner [expr {$row - 1}]
    # the xp stripe is below even rows in the lower half, below odd rows in the upper half
    set xp_below [expr {($inner < ($rows - 2) / 2) == ($inner % 2 == 0)}]
    set xp_dir [expr {$xp_below ? -1 : 1}]
    foreach net {xp xn} dir [list $xp_dir [expr {-$xp_dir}]] {
        set y [stripe_y $row $dir]
        dict set stripe_ys [format %.3f $y] $net
    }
    for {set col 1} {$col < $cols - 1} {incr col} {
        switch [kind $row $col] {
            A - P { set dir $xp_dir }
            B - N { set dir [expr {-$xp_dir}] }
            default { continue }
        }
        set via_y [expr {$pitch_y / 2.0 * $dir}]
        urect metal4 $col $row -1.32 [expr {4.7 * $dir}] -0.14 [expr {$via_y + 0.59 * $dir}]
        urect via4 $col $row -1.32 [expr {$via_y - 0.59}] -0.14 [expr {$via_y + 0.59}]
    }
}
dict for {y net} $stripe_ys {
    if {$net eq "xp"} {
        rect metal5 [lindex $xp_bus 0] [expr {$y - 0.8}] $stripe_end [expr {$y + 0.8}]
    } else {
        rect metal5 $stripe_start [expr {$y - 0.8}] [lindex $xn_bus 1] [expr {$y + 0.8}]
    }
}
set bus_bottom [expr {[stripe_y 1 -1] - 0.8}]
set bus_top [expr {[stripe_y [expr {$rows - 2}] 1] + 0.8}]
rect metal5 [lindex $xp_bus 0] $bus_bottom [lindex $xp_bus 1] $bus_top
rect metal5 [lindex $xn_bus 0] $bus_bottom [lindex $xn_bus 1] $bus_top

# BOTTOM PLATES
# Two metal2 lines a column under the bottom contact, shielded from the top
# plates by metal3. inp runs down to its bus and inn up to its bus.
set line_offsets {a {4.45 4.73} b {4.95 5.23}}
proc line_x {col which} {
    global line_offsets
    lassign [dict get $line_offsets $which] x1 x2
    set s [flip $col]
    set x1 [expr {[ux $col] + $s * $x1}]
    set x2 [expr {[ux $col] + $s * $x2}]
    return [lsort -real [list $x1 $x2]]
}
proc tap_down {col row which} {
    lassign [line_x $col $which] x1 x2
    rect via2 $x1 [expr {[uy $row] - 0.3}] $x2 [expr {[uy $row] + 0.3}]
}
set inp_bus [list [expr {[uy 0] - 12.0}] [expr {[uy 0] - 10.0}]]
set inn_bus [list [expr {[uy [expr {$rows - 1}]] + 10.0}] [expr {[uy [expr {$rows - 1}]] + 12.0}]]
set low_row [uy 1]
set high_row [uy [expr {$rows - 2}]]
for {set col 1} {$col < $cols - 1} {incr col} {
    if {[kind 1 $col] eq "D"} { continue }
    set inp_line [expr {$col % 2 ? "a" : "b"}]
    set inn_line [expr {$col % 2 ? "b" : "a"}]
    lassign [line_x $col $inp_line] x1 x2
    rect metal2 $x1 [lindex $inp_bus 0] $x2 [expr {$high_row + 0.6}]
    rect via2 $x1 [expr {[lindex $inp_bus 0] + 0.7}] $x2 [expr {[lindex $inp_bus 1] - 0.7}]
    lassign [line_x $col $inn_line] x1 x2
    rect metal2 $x1 [expr {$low_row - 0.6}] $x2 [lindex $inn_bus 1]
    rect via2 $x1 [expr {[lindex $inn_bus 0] + 0.7}] $x2 [expr {[lindex $inn_bus 1] - 0.7}]
    for {set row 1} {$row < $rows - 1} {incr row} {
        switch [kind $row $col] {
            A { tap_down $col $row $inp_line }
            B { tap_down $col $row $inn_line }
        }
    }
}
set bus_left [expr {[ux 1] + 3.45}]
set bus_right [expr {2 * $axis - $bus_left}]
rect metal3 $bus_left [lindex $inp_bus 0] $bus_right [lindex $inp_bus 1]
rect metal3 $bus_left [lindex $inn_bus 0] $bus_right [lindex $inn_bus 1]

# CF OUTPUTS
# The cross-coupled Cf quad sits in the dummy column at the centre; outn
# leaves downward and outp upward on metal2 under the dummies.
set centre [expr {$half - 1}]
set right $half
set quad [expr {$rows / 2 - 1}]
set join_low [expr {[uy 0] - 6.3}]
set join_high [expr {[uy [expr {$rows - 1}]] + 6.3}]
set edge_low [expr {[uy 0] - 14.0}]
set edge_high [expr {[uy [expr {$rows - 1}]] + 14.0}]
foreach {col row which net} [list \
        $centre $quad a outn $right [expr {$quad + 1}] b outn \
        $centre [expr {$quad + 1}] a outp $right $quad a outp] {
    lassign [line_x $col $which] x1 x2
    tap_down $col $row $which
    if {$net eq "outn"} {
        rect metal2 $x1 $join_low $x2 [expr {[uy $row] + 0.6}]
    } else {
        rect metal2 $x1 [expr {[uy $row] - 0.6}] $x2 $join_high
    }
}
lassign [line_x $centre a] out_x1 out_x2
rect metal2 $out_x1 $join_low [lindex [line_x $right b] 1] [expr {$join_low + 0.3}]
rect metal2 $out_x1 [expr {$join_high - 0.3}] [lindex [line_x $right a] 1] $join_high
rect metal2 $out_x1 $edge_low $out_x2 $join_low
rect metal2 $out_x1 $join_high $out_x2 $edge_high

# DUMMIES
# Each dummy has its top plate tied to its own bottom contact, and the
# dummies join on metal4 into the ring and the centre column.
for {set row 0} {$row < $rows} {incr row} {
    for {set col 0} {$col < $cols} {incr col} {
        if {[kind $row $col] ne "D"} { continue }
        urect metal4 $col $row -0.73 -1.0 5.91 1.0
        set next [expr {$col + 1}]
        if {$col < $cols - 1 && [kind $row $next] eq "D"} {
            set x1 [expr {[ux $col] - 0.73 * [flip $col]}]
            set x2 [expr {[ux $next] - 0.73 * [flip $next]}]
            rect metal4 $x1 [expr {[uy $row] - 1.0}] $x2 [expr {[uy $row] + 1.0}]
        }
        set next [expr {$row + 1}]
        if {$row < $rows - 1 && [kind $next $col] eq "D"} {
            urect metal4 $col $row -2.73 4.7 1.27 [expr {[uy $next] - [uy $row] - 4.7}]
        }
    }
}

# SUBSTRATE TAP AND VSS STRAPS
set tap_left [list [expr {$capm_left - 3.5}] [expr {$capm_left - 2.3}]]
set tap_right [list [expr {$capm_right + 2.3}] [expr {$capm_right + 3.5}]]
set tap_bottom [list [expr {$capm_bottom - 3.5}] [expr {$capm_bottom - 2.3}]]
set tap_top [list [expr {$capm_top + 2.3}] [expr {$capm_top + 3.5}]]
set outer_x1 [lindex $tap_left 0]
set outer_x2 [lindex $tap_right 1]
set outer_y1 [lindex $tap_bottom 0]
set outer_y2 [lindex $tap_top 1]
foreach side [list \
        [list $outer_x1 $outer_y1 [lindex $tap_left 1] $outer_y2] \
        [list [lindex $tap_right 0] $outer_y1 $outer_x2 $outer_y2] \
        [list $outer_x1 $outer_y1 $outer_x2 [lindex $tap_bottom 1]] \
        [list $outer_x1 [lindex $tap_top 0] $outer_x2 $outer_y2]] {
    lassign $side x1 y1 x2 y2
    rect psd $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
}
foreach strap [list $tap_left $tap_right] col [list 0 $cols_last] {
    lassign $strap x1 x2
    set plate [expr {[ux $col] - 0.73 * [flip $col]}]
    set inner [expr {$col == 0 ? $x2 : $x1}]
    rect metal4 $x1 [uy 0] $x2 [uy [expr {$rows - 1}]]
    for {set row 0} {$row < $rows} {incr row} {
        set y [uy $row]
        rect metal4 $inner [expr {$y - 1.0}] $plate [expr {$y + 1.0}]
        if {$row % 3 == 0} {
            set y [expr {$y - 1.2}]
            rect metal2 $x1 [expr {$y - 0.6}] $x2 [expr {$y + 1.8}]
            rect metal3 $x1 [expr {$y + 0.6}] $x2 [expr {$y + 3.0}]
            foreach via {via1 via2 via3} {
                rect $via [expr {$x1 + 0.2}] [expr {$y - 0.4}] [expr {$x2 - 0.2}] [expr {$y + 0.4}]
                set y [expr {$y + 1.2}]
            }
        }
    }
}

# FLATTEN AND PORTS
select top cell
flatten -nolabels bear_caps
load bear_caps

set port_boxes [list \
    inp metal3 [list $bus_left [lindex $inp_bus 0] [expr {$bus_left + 2.0}] [lindex $inp_bus 1]] \
    inn metal3 [list $bus_left [lindex $inn_bus 0] [expr {$bus_left + 2.0}] [lindex $inn_bus 1]] \
    xp metal5 [list [lindex $xp_bus 0] $bus_bottom [lindex $xp_bus 1] [expr {$bus_bottom + 2.0}]] \
    xn metal5 [list [lindex $xn_bus 0] $bus_bottom [lindex $xn_bus 1] [expr {$bus_bottom + 2.0}]] \
    outp metal2 [list $out_x1 [expr {$edge_high - 0.5}] $out_x2 $edge_high] \
    outn metal2 [list $out_x1 $edge_low $out_x2 [expr {$edge_low + 0.5}]] \
    vss metal4 [list [lindex $tap_left 0] [uy 0] [lindex $tap_left 1] [expr {[uy 0] + 1.0}]]]
foreach {name layer area} $port_boxes {
    lassign $area x1 y1 x2 y2
    box values [nm $x1] [nm $y1] [nm $x2] [nm $y2]
    label $name c $layer
    port make
}

save bear_caps
quit -noprompt
