snap internal
load bear_settle_work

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
# The switches MSP and MSN are mirror images about the vertical axis through mid, each in a
# well of its own with its tap at the outer end. The inverter sits under them, MIN west of the
# axis and MIP east of it, over the supply straps.
set axis 4.85
set edge_e [expr {2 * $axis}]
set y_inv 1.45
set y_switch [expr {$y_inv + 3.05}]
set x_switch 1.59

foreach side {-1 1} {
    place pfet_01v8_lvt [expr {$axis + $side * $x_switch}] $y_switch w 0.42 l 0.5 nf 1 topc 0 botc 1
}
place nfet_01v8 [expr {$axis - 0.7}] $y_inv w 0.42 l 0.15 nf 1 topc 0 botc 1
place pfet_01v8 [expr {$axis + 0.7}] [expr {$y_inv + 0.23}] w 0.84 l 0.15 nf 1 topc 0 botc 1 ;# gate pad level with MIN

# SWITCH PAIR
# mid joins the inner contacts across the well gap, settle_b the gate pads under them. The
# output stubs run 0.64 um above the wells, half the well spacing, so that no well comes closer
# than that to any edge of the cell.
set y_port_top [expr {$y_switch + 0.79 + 0.64}]
rect m1 [expr {$axis - 1.31}] [expr {$y_switch - 0.03}] [expr {$axis + 1.31}] [expr {$y_switch + 0.39}]
rect m1 [expr {$axis - 1.82}] [expr {$y_switch - 0.465}] [expr {$axis + 1.82}] [expr {$y_switch - 0.235}]
foreach side {-1 1} {
    set x_outer [expr {$axis + $side * ($x_switch + 0.395)}]
    set tap_x [expr {$axis + $side * ($x_switch + 0.54 + 0.3)}]
    set tap_far [expr {$tap_x + $side * 0.5}]
    tap n $tap_x [expr {$y_switch - 0.03}] $tap_far [expr {$y_switch + 0.39}]
    rect m1 $x_outer [expr {$y_switch - 0.03}] $tap_x [expr {$y_switch + 0.39}]
    rect nwell [expr {$axis + $side * 0.65}] [expr {$y_switch - 0.6}] \
        [expr {$tap_far + $side * 0.3}] [expr {$y_switch + 0.79}]
    set x_via [expr {($tap_x + $tap_far) / 2.0}]
    via1 $x_via [expr {$y_switch + 0.18}]
    set edge [expr {$side < 0 ? 0 : $edge_e}]
    rect m2 [expr {$x_via - 0.15}] $y_switch [expr {$x_via + 0.15}] $y_port_top
    rect m2 $edge [expr {$y_port_top - 0.3}] [expr {$x_via + $side * 0.15}] $y_port_top
}

# INVERTER
# Drains join on the axis and rise to the settle_b strap. Gates join under the devices and
# drop to the settle pin, so each source reaches its strap through its tap.
rect m1 [expr {$axis - 0.595}] $y_inv [expr {$axis + 0.595}] [expr {$y_inv + 0.365}]
rect m1 [expr {$axis - 0.13}] $y_inv [expr {$axis + 0.13}] [expr {$y_switch - 0.235}]
rect m1 [expr {$axis - 0.845}] [expr {$y_inv - 0.445}] [expr {$axis + 0.845}] [expr {$y_inv - 0.215}]
rect m1 [expr {$axis - 0.2}] 0.05 [expr {$axis + 0.2}] [expr {$y_inv - 0.215}]
via1 $axis 0.2

tap p [expr {$axis - 1.865}] [expr {$y_inv - 0.055}] [expr {$axis - 1.365}] [expr {$y_inv + 0.365}]
rect m1 [expr {$axis - 1.4}] [expr {$y_inv - 0.055}] [expr {$axis - 0.9}] [expr {$y_inv + 0.365}]
via1 [expr {$axis - 1.615}] [expr {$y_inv + 0.155}]
rect m2 [expr {$axis - 1.78}] 0.5 [expr {$axis - 1.45}] [expr {$y_inv + 0.335}]

tap n [expr {$axis + 1.365}] [expr {$y_inv - 0.01}] [expr {$axis + 1.865}] [expr {$y_inv + 0.83}]
rect m1 [expr {$axis + 0.9}] [expr {$y_inv - 0.01}] [expr {$axis + 1.4}] [expr {$y_inv + 0.83}]
rect nwell [expr {$axis + 0.155}] [expr {$y_inv - 0.51}] [expr {$axis + 2.1}] [expr {$y_inv + 1.14}]
via1 [expr {$axis + 1.615}] [expr {$y_inv + 0.4}]
rect m2 [expr {$axis + 1.45}] 0.5 [expr {$axis + 1.78}] [expr {$y_inv + 0.58}]

# STRAPS
rect m2 0 0 [expr {$axis - 1.3}] 0.8
rect m2 [expr {$axis - 1.0}] 0 [expr {$axis + 1.0}] 0.4
rect m2 [expr {$axis + 1.3}] 0 $edge_e 0.8

# FLATTEN AND LABEL
flatten bear_settle
load bear_settle
proc pin {name x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c metal2
    port make
}
pin vdd [expr {$axis + 1.3}] 0 $edge_e 0.8
pin vss 0 0 [expr {$axis - 1.3}] 0.8
pin settle [expr {$axis - 1.0}] 0 [expr {$axis + 1.0}] 0.4
pin outp 0 [expr {$y_port_top - 0.3}] 2.0 $y_port_top
pin outn [expr {$edge_e - 2.0}] [expr {$y_port_top - 0.3}] $edge_e $y_port_top

# inner nets, for the benches
foreach {net y} [list mid [expr {$y_switch + 0.18}] settle_b [expr {$y_switch - 0.35}]] {
    box [um [expr {$axis - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$axis + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c metal1
}
save bear_settle
quit -noprompt
