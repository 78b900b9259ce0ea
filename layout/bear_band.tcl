snap internal
drc off

# FLOORPLAN
# P = outp unit, N = outn unit, D = dummy on vss. Top row first. The pattern
# turned by 180 degrees swaps P and N, and mirrored top to bottom it stays.
set plan {
    DDDDDDDD
    DPNNPPND
    DNPPNNPD
    DPNNPPND
    DDDDDDDD
}
set rows [llength $plan]
set cols [string length [lindex $plan 0]]
set unit_size 20.0
set dummy_depth 8.0 ;# the ring only has to repeat the outer units' neighbours
set gap_x 2.0       ;# capm to capm, set by the bottom contact to the next top plate
set gap_y 3.0       ;# capm to capm, room for one metal4 stripe
set stripe_half 0.8
set ring_outer 3.5  ;# tap ring from the capm of the dummies
set ring_inner 2.3
set bus_reach 8.5   ;# tap ring to the west edge, room for both buses
set strap_width 4.0

# capm extents of each column and row, from the west and the south
set col_x {}
set x [expr {$bus_reach + $ring_outer}]
for {set col 0} {$col < $cols} {incr col} {
    set span [expr {$col == 0 || $col == $cols - 1 ? $dummy_depth : $unit_size}]
    lappend col_x [list $x [expr {$x + $span}]]
    set x [expr {$x + $span + $gap_x}]
}
set row_y {}
set y [expr {$strap_width + $ring_outer}]
for {set row 0} {$row < $rows} {incr row} {
    set span [expr {$row == 0 || $row == $rows - 1 ? $dummy_depth : $unit_size}]
    lappend row_y [list $y [expr {$y + $span}]]
    set y [expr {$y + $span + $gap_y}]
}
proc capm {row col} {
    global col_x row_y
    return [concat [lindex $col_x $col 0] [lindex $row_y $row 0] \
        [lindex $col_x $col 1] [lindex $row_y $row 1]]
}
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

# UNITS
# The generator puts capm at x -w/2-0.73 .. w/2-0.73 and y -l/2 .. l/2 of the
# cell origin, with the bottom contact strip 1.16 to 1.64 um east of capm.
load bear_band_work
set unit_cells {}
foreach {w l} [list $unit_size $unit_size $unit_size $dummy_depth \
        $dummy_depth $unit_size $dummy_depth $dummy_depth] {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit_${w}_${l} w $w l $l
    dict set unit_cells [format "%g %g" $w $l] [instance list celldef unit_${w}_${l}]
    select cell unit_${w}_${l}
    delete
}
for {set row 0} {$row < $rows} {incr row} {
    for {set col 0} {$col < $cols} {incr col} {
        lassign [capm $row $col] x1 y1 x2 y2
        set w [expr {$x2 - $x1}]
        set l [expr {$y2 - $y1}]
        set origin_x [expr {$x1 + $w / 2.0 + 0.73}]
        set origin_y [expr {$y1 + $l / 2.0}]
        box values [nm $origin_x] [nm $origin_y] [nm $origin_x] [nm $origin_y]
        getcell [dict get $unit_cells [format "%g %g" $w $l]] child 0 0
    }
}

set capm_left [lindex [capm 0 0] 0]
set capm_bottom [lindex [capm 0 0] 1]
set capm_right [lindex [capm [expr {$rows - 1}] [expr {$cols - 1}]] 2]
set capm_top [lindex [capm [expr {$rows - 1}] [expr {$cols - 1}]] 3]

# TOP PLATES
# One metal4 stripe in each gap above and below an active row, outn and outp
# alternating from the south. Each unit reaches the stripe of its own net
# through a 4 um tab across its north or south edge.
set stripe_nets {}
for {set row 0} {$row < $rows - 1} {incr row} {
    set y [expr {([lindex $row_y $row 1] + [lindex $row_y [expr {$row + 1}] 0]) / 2.0}]
    lappend stripe_nets [expr {$row % 2 ? "outp" : "outn"}] $y
}
proc stripe_of {net row dir} {
    # the stripe in the gap above (dir 1) or below (dir -1) a row, if it is the net's
    global stripe_nets
    set index [expr {$dir > 0 ? $row : $row - 1}]
    lassign [lrange $stripe_nets [expr {2 * $index}] [expr {2 * $index + 1}]] owner y
    return [expr {$owner eq $net ? $y : ""}]
}
for {set row 1} {$row < $rows - 1} {incr row} {
    for {set col 1} {$col < $cols - 1} {incr col} {
        set net [expr {[kind $row $col] eq "P" ? "outp" : "outn"}]
        lassign [capm $row $col] x1 y1 x2 y2
        set centre [expr {($x1 + $x2) / 2.0}]
        set y [stripe_of $net $row 1]
        if {$y ne ""} {
            rect metal4 [expr {$centre - 2.0}] [expr {$y2 - 1.0}] [expr {$centre + 2.0}] $y
        } else {
            set y [stripe_of $net $row -1]
            rect metal4 [expr {$centre - 2.0}] $y [expr {$centre + 2.0}] [expr {$y1 + 1.0}]
        }
    }
}

# WEST BUSES
# outp stripes end on a metal5 bus over via4, outn stripes pass under it to a
# metal4 bus at the west edge. The top outp stripe runs on to the edge for
# its port, above the end of the outn bus.
set ring_west [expr {$capm_left - $ring_outer}]
set cell_west [expr {$ring_west - $bus_reach}]
set outp_bus [list [expr {$ring_west - 4.0}] [expr {$ring_west - 2.0}]]
set outn_bus [list $cell_west [expr {$cell_west + 2.0}]]
set stripe_east [expr {[lindex [capm 1 [expr {$cols - 2}]] 2] + 1.0}]
set outp_ys {}
set outn_ys {}
foreach {net y} $stripe_nets {
    lappend ${net}_ys $y
}
foreach y $outp_ys {
    set west [lindex $outp_bus 0]
    if {$y == [lindex $outp_ys end]} { set west $cell_west }
    rect metal4 $west [expr {$y - $stripe_half}] $stripe_east [expr {$y + $stripe_half}]
    rect via4 [expr {[lindex $outp_bus 0] + 0.2}] [expr {$y - 0.6}] \
        [expr {[lindex $outp_bus 1] - 0.2}] [expr {$y + 0.6}]
}
foreach y $outn_ys {
    rect metal4 $cell_west [expr {$y - $stripe_half}] $stripe_east [expr {$y + $stripe_half}]
}
rect metal5 [lindex $outp_bus 0] [expr {[lindex $outp_ys 0] - $stripe_half}] \
    [lindex $outp_bus 1] [expr {[lindex $outp_ys end] + $stripe_half}]
rect metal4 [lindex $outn_bus 0] [expr {[lindex $outn_ys 0] - $stripe_half}] \
    [lindex $outn_bus 1] [expr {[lindex $outn_ys end] + $stripe_half}]

# port pads on metal3, over via3
set outp_pad [list [lindex $outn_bus 0] [expr {[lindex $outp_ys end] - 2.0}] \
    [lindex $outn_bus 1] [expr {[lindex $outp_ys end] + 2.0}]]
set outn_pad [list [lindex $outn_bus 0] [expr {[lindex $outn_ys 0] - $stripe_half}] \
    [lindex $outn_bus 1] [expr {[lindex $outn_ys 0] - $stripe_half + 4.0}]]
foreach pad [list $outp_pad $outn_pad] {
    lassign $pad x1 y1 x2 y2
    rect metal4 $x1 $y1 $x2 $y2
    rect metal3 $x1 $y1 $x2 $y2
    rect via3 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

# DUMMIES
# Each dummy ties its top plate to its own bottom contact strip.
for {set row 0} {$row < $rows} {incr row} {
    for {set col 0} {$col < $cols} {incr col} {
        if {[kind $row $col] ne "D"} { continue }
        lassign [capm $row $col] x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2.0}]
        rect metal4 [expr {$x2 - 1.0}] [expr {$y - 1.0}] [expr {$x2 + 1.64}] [expr {$y + 1.0}]
    }
}

# BOTTOM PLATES, SUBSTRATE TAP AND VSS STRAP
# Every bottom plate is on vss, so the metal3 plates are filled into one plane
# that also covers the tap ring and the south strap.
set ring_x1 $ring_west
set ring_x2 [expr {$capm_right + $ring_outer}]
set ring_y1 [expr {$capm_bottom - $ring_outer}]
set ring_y2 [expr {$capm_top + $ring_outer}]
set cell_south [expr {$ring_y1 - $strap_width}]
set ring_width [expr {$ring_outer - $ring_inner}]
foreach side [list \
        [list $ring_x1 $ring_y1 [expr {$ring_x1 + $ring_width}] $ring_y2] \
        [list [expr {$ring_x2 - $ring_width}] $ring_y1 $ring_x2 $ring_y2] \
        [list $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + $ring_width}]] \
        [list $ring_x1 [expr {$ring_y2 - $ring_width}] $ring_x2 $ring_y2]] {
    lassign $side x1 y1 x2 y2
    rect psd $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect metal2 $x1 $y1 $x2 $y2
    foreach cut {psc mcon via1 via2} {
        rect $cut [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    }
}
rect metal3 $ring_x1 $cell_south $ring_x2 $ring_y2
rect metal3 $cell_west $cell_south $ring_x1 [expr {$ring_y1 + $ring_width}]

# FLATTEN AND PORTS
select top cell
flatten -nolabels bear_band
load bear_band

set port_boxes [list \
    outp metal3 $outp_pad \
    outn metal3 $outn_pad \
    vss metal3 [list $cell_west $cell_south $ring_x2 [expr {$cell_south + $strap_width}]]]
foreach {name layer area} $port_boxes {
    lassign $area x1 y1 x2 y2
    box values [nm $x1] [nm $y1] [nm $x2] [nm $y2]
    label $name c $layer
    port make
}

save bear_band
quit -noprompt
