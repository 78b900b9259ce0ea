snap internal
load bear_pseudores_work

# HELPERS

proc um {value} {return [expr {int(round($value * 200.0))}]}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y} {
    box [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    sky130::via1_draw
}

# one kit device with its origin at (x, y)
proc place {type x y args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type scratch {*}$args guard 0
    set cell [instance list celldef scratch]
    select cell scratch
    delete
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# tap with its contact, li and metal1, n for ntap and p for ptap
proc tap {kind x1 y1 x2 y2} {
    lassign [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]] x1 x2
    rect ${kind}sd $x1 $y1 $x2 $y2
    rect ${kind}sc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect li $x1 $y1 $x2 $y2
    rect mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect m1 $x1 $y1 $x2 $y2
}

# PLACEMENT
# The unit is W=0.42 L=2, so the contact pitch is 2.29 and a contact strip is 0.23 wide.
# M2 and M1 are the two fingers of one diffusion, in | M2 | mid | M1 | out, so mid is the
# shared inner diffusion. M3 sits under M2 in a well of its own, its in diffusion on the same
# x as that of M2 and with the same well enclosure on its west and inner sides.
set pitch 2.29
set x_in 2.0
set x_pair [expr {$x_in + $pitch}]
set x_dummy [expr {$x_in + $pitch / 2.0}]
set y_dummy 1.2
set y_pair [expr {$y_dummy + 2.85}]
set edge_e 9.5
set enclosure 0.4
set well_w [expr {$x_in - 0.145 - $enclosure}]

place pfet_01v8_lvt $x_pair $y_pair w 0.42 l 2 nf 2 topc 1 botc 0
place pfet_01v8_lvt $x_dummy $y_dummy w 0.42 l 2 nf 1 topc 0 botc 1

# WELLS AND TAPS
# The pair's well is on out and the dummy's on cross, 1.27 um apart, each with its own tap
# beside the device's far contact.
set x_out [expr {$x_pair + $pitch}]
set tap_out [expr {$x_out + 0.145 + 0.3}]
tap n $tap_out [expr {$y_pair - 0.39}] [expr {$tap_out + 0.5}] [expr {$y_pair + 0.03}]
rect m1 [expr {$x_out - 0.115}] [expr {$y_pair - 0.39}] $tap_out [expr {$y_pair + 0.03}]
rect nwell $well_w [expr {$y_pair - 0.39 - $enclosure}] [expr {$tap_out + 0.8}] [expr {$y_pair + 0.53}]

set x_cross $x_pair
set tap_cross [expr {$x_cross + 0.145 + 0.3}]
tap n $tap_cross [expr {$y_dummy - 0.03}] [expr {$tap_cross + 0.5}] [expr {$y_dummy + 0.39}]
rect m1 [expr {$x_cross - 0.115}] [expr {$y_dummy - 0.03}] $tap_cross [expr {$y_dummy + 0.39}]
rect nwell $well_w [expr {$y_dummy - 0.53}] [expr {$tap_cross + 0.8}] [expr {$y_dummy + 0.39 + $enclosure}]

# IN
# one metal1 strip between the two in contacts, and the shortest metal2 stub to the west edge
set y_in [expr {($y_dummy + 0.39 + $y_pair - 0.39) / 2.0}]
rect m1 [expr {$x_in - 0.115}] [expr {$y_dummy - 0.03}] [expr {$x_in + 0.115}] [expr {$y_pair + 0.03}]
via1 $x_in $y_in
rect m2 0 [expr {$y_in - 0.15}] [expr {$x_in + 0.18}] [expr {$y_in + 0.15}]

# GATE
# Strap over both gate pads, rising over the in contact to a metal2 stub to the west edge. The
# stub sits 0.64 um above the well, half the well spacing, so that no well comes closer than
# that to any edge of the cell.
set y_gate [expr {$y_pair + 1.02}]
rect m1 [expr {$x_in - 0.18}] [expr {$y_pair + 0.235}] [expr {$x_out - 0.165}] [expr {$y_pair + 0.6}]
rect m1 [expr {$x_in - 0.18}] [expr {$y_pair + 0.235}] [expr {$x_in + 0.18}] [expr {$y_gate + 0.13}]
via1 $x_in $y_gate
rect m2 0 [expr {$y_gate - 0.15}] [expr {$x_in + 0.18}] [expr {$y_gate + 0.15}]

# OUT AND CROSS
# from each tap to the east edge on metal2
set y_out [expr {$y_pair - 0.18}]
via1 [expr {$tap_out + 0.25}] $y_out
rect m2 [expr {$tap_out + 0.07}] [expr {$y_out - 0.15}] $edge_e [expr {$y_out + 0.15}]
set y_cross [expr {$y_dummy + 0.18}]
via1 [expr {$tap_cross + 0.25}] $y_cross
rect m2 [expr {$tap_cross + 0.07}] [expr {$y_cross - 0.15}] $edge_e [expr {$y_cross + 0.15}]

# VDD
# The dummy's gate pad drops to the strap along the south edge.
rect m1 [expr {$x_dummy - 0.2}] 0.2 [expr {$x_dummy + 0.2}] [expr {$y_dummy - 0.235}]
via1 $x_dummy 0.4
rect m2 0 0 $edge_e 0.8

# FLATTEN AND LABEL
# The generated device cells are flattened in, so that no subcell name can clash with the
# other drawn cells in the same folder.
flatten bear_pseudores
load bear_pseudores
proc pin {name x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c metal2
    port make
}
pin out [expr {$edge_e - 2.0}] [expr {$y_out - 0.15}] $edge_e [expr {$y_out + 0.15}]
pin in 0 [expr {$y_in - 0.15}] 2.0 [expr {$y_in + 0.15}]
pin gate 0 [expr {$y_gate - 0.15}] 2.0 [expr {$y_gate + 0.15}]
pin cross [expr {$edge_e - 2.0}] [expr {$y_cross - 0.15}] $edge_e [expr {$y_cross + 0.15}]
pin vdd 0 0 $edge_e 0.8

# middle node, for the benches
box [um [expr {$x_pair - 0.1}]] [um [expr {$y_pair - 0.3}]] [um [expr {$x_pair + 0.1}]] [um [expr {$y_pair - 0.06}]]
label mid c metal1
save bear_pseudores
quit -noprompt
