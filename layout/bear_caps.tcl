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
set pitch_x 13.1
set pitch_y 11.6

proc kind {row col} {
    global plan rows
    return [string index [lindex $plan [expr {$rows - 1 - $row}]] $col]
}
proc ux {col} { global pitch_x; return [expr {$col * $pitch_x}] }
proc uy {row} { global pitch_y; return [expr {$row * $pitch_y}] }
proc nm {um} { return [expr {int(round($um * 200.0))}] }
proc rect {layer x1 y1 x2 y2} {
    box values [nm $x1] [nm $y1] [nm $x2] [nm $y2]
    paint $layer
}

# UNIT AND ARRAY
# Unit geometry relative to the cell origin: capm x -5.73..4.27, y -5..5,
# bottom contact strip x 5.43..5.91. Magic cannot stack via4 on the capm
# contact, so the contact covers 80 % from the left (x -5.53..2.15) and the
# via4 lands on a metal4 patch over the bare capm to its right.
load bear_caps_work
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit_0 w 10 l 10 ccov +80
set unit [lindex [cellname list children bear_caps_work] 0]
delete
for {set row 0} {$row < $rows} {incr row} {
    for {set col 0} {$col < $cols} {incr col} {
        box values [nm [ux $col]] [nm [uy $row]] [nm [ux $col]] [nm [uy $row]]
        getcell $unit child 0 0
    }
}

set capm_left [expr {[ux 0] - 5.73}]
set capm_right [expr {[ux [expr {$cols - 1}]] + 4.27}]
set capm_bottom [expr {[uy 0] - 5.0}]
set capm_top [expr {[uy [expr {$rows - 1}]] + 5.0}]

# TOP PLATES
# Two metal5 stripes a row, xp reaching the bus on the left and xn the bus on
# the right; the stripe order alternates so both nets see the same neighbours.
set stripe_end [expr {[ux [expr {$cols - 2}]] + 4.0}]
set stripe_start [expr {$capm_left + $capm_right - $stripe_end}]
set xp_bus [list [expr {$capm_left - 8.0}] [expr {$capm_left - 6.0}]]
set xn_bus [list [expr {$capm_right + 6.0}] [expr {$capm_right + 8.0}]]
for {set row 1} {$row < $rows - 1} {incr row} {
    set side [expr {$row % 2 ? 1.0 : -1.0}]
    set y_xp [expr {[uy $row] + 2.0 * $side}]
    set y_xn [expr {[uy $row] - 2.0 * $side}]
    rect metal5 [lindex $xp_bus 0] [expr {$y_xp - 0.8}] $stripe_end [expr {$y_xp + 0.8}]
    rect metal5 $stripe_start [expr {$y_xn - 0.8}] [lindex $xn_bus 1] [expr {$y_xn + 0.8}]
    for {set col 1} {$col < $cols - 1} {incr col} {
        switch [kind $row $col] {
            A - P { set y $y_xp }
            B - N { set y $y_xn }
            default { continue }
        }
        set x [expr {[ux $col] + 3.19}]
        rect metal4 [expr {$x - 1.19}] [expr {$y - 0.8}] [expr {$x + 0.81}] [expr {$y + 0.8}]
        rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    }
}
set bus_bottom [expr {[uy 1] - 3.0}]
set bus_top [expr {[uy [expr {$rows - 2}]] + 3.0}]
rect metal5 [lindex $xp_bus 0] $bus_bottom [lindex $xp_bus 1] $bus_top
rect metal5 [lindex $xn_bus 0] $bus_bottom [lindex $xn_bus 1] $bus_top

# BOTTOM PLATES
# Two metal2 lines a column under the bottom-plate contact, shielded from the
# top plates by metal3; inp runs down to its bus and inn up to its bus.
set line_a {4.45 4.73}
set line_b {4.95 5.23}
proc line_x {col which} {
    global line_a line_b
    set offsets [expr {$which eq "a" ? $line_a : $line_b}]
    return [list [expr {[ux $col] + [lindex $offsets 0]}] [expr {[ux $col] + [lindex $offsets 1]}]]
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
set bus_left [expr {[ux 1] - 1.0}]
set bus_right [expr {[ux [expr {$cols - 2}]] + 6.0}]
rect metal3 $bus_left [lindex $inp_bus 0] $bus_right [lindex $inp_bus 1]
rect metal3 $bus_left [lindex $inn_bus 0] $bus_right [lindex $inn_bus 1]

# CF OUTPUTS
# The cross-coupled Cf quad sits in the dummy column at the centre; outn
# leaves downward and outp upward on metal2 under the dummies.
set centre [expr {$cols / 2 - 1}]
set right [expr {$centre + 1}]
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
        set x [ux $col]
        set y [uy $row]
        set reach 5.91
        if {$col < $cols - 1 && [kind $row [expr {$col + 1}]] eq "D"} {
            set reach [expr {$pitch_x - 5.3}]
        }
        rect metal4 [expr {$x + 1.5}] [expr {$y - 1.0}] [expr {$x + $reach}] [expr {$y + 1.0}]
        if {$row < $rows - 1 && [kind [expr {$row + 1}] $col] eq "D"} {
            rect metal4 [expr {$x - 2.73}] [expr {$y + 4.7}] [expr {$x + 1.27}] [expr {$y + $pitch_y - 4.7}]
        }
    }
}

# SUBSTRATE TAP AND VSS STRAPS
set tap_left [list [expr {$capm_left - 3.5}] [expr {$capm_left - 2.3}]]
set tap_right [list [expr {$capm_right + 2.8}] [expr {$capm_right + 4.0}]]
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
foreach strap [list $tap_left $tap_right] bridge_x [list \
        [list [lindex $tap_left 1] [expr {[ux 0] - 5.3}]] \
        [list [expr {[ux [expr {$cols - 1}]] + 5.5}] [lindex $tap_right 0]]] {
    lassign $strap x1 x2
    rect metal4 $x1 [uy 0] $x2 [uy [expr {$rows - 1}]]
    for {set row 0} {$row < $rows} {incr row} {
        set y [uy $row]
        rect metal4 [lindex $bridge_x 0] [expr {$y - 1.0}] [lindex $bridge_x 1] [expr {$y + 1.0}]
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
