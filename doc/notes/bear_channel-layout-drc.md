# bear_channel: first DRC runs of the top cell

The top cell's script was checked with Magic's full rules (`drc style drc(full)`, `drc check`) after each block of wiring was added, before `signoff run signoff/bear_channel.toml` ran its own DRC, LVS and abstract. These failures were met on the way, each with its fix in `layout/bear_channel.tcl`.

## Metal5 narrower than its minimum at every via

The kit's `sky130::via4_draw` paints a metal5 pad of 1.42 um, under the 1.6 um minimum width of metal5 (met5.1). Where a metal5 wire ended on the via, the pad stuck out past the wire's end as a narrow tongue, and at L-shaped corners the two wires left a notch. 57 boxes were flagged. The `via` procedure now paints a 1.6 um metal5 square over every via4, and metal5 wires have square ends that run half a width past their end points. Isolated pads that no wire reached yet (the OTA's input stacks, before xp and xn were drawn) were flagged by met5.4 (4 um2 minimum area) and went once the wires were in.

## A via on the wrong strip of vsink

The OTA's vsink label sits on a metal2 strip that another net's metal2 line enters from the east, 0.01 um from where the first stack was placed (met2.2). Had the two overlapped, vsink would have been shorted to that net, with DRC clean. The stack moved onto the vsink strip itself (x = -22.6 um in the OTA's frame), found by listing every metal2 shape around the label in the extracted GDS.

## Vias over a leaf's own vias

The band array's pins are metal3 and metal4 pads over a via3 of their own. A metal3 rectangle and a via3 drawn over them in the top cell overlapped the leaf's via3 partially, which Magic refuses between cells ("This layer can't abut or partially overlap between subcells", 16 boxes). The metal4 lines now end on the pads' outer 0.2 um rim, short of the leaf's via, and the top cell draws no via there.

## Two lines too close under the replica

hp_sel and settle first ran 1.2 um apart under the replica, and the via4 where settle met its track came 0.21 um from the hp_sel line (met4.2). They were moved 1.6 um apart. They have since been moved off the channel tracks altogether, down the ring's east side.

## Layer plan

Before any of this, the first plan ran xp and xn across the quiet region on metal5, where three channel tracks (outp, hp_sel and settle) also run on metal5 into the quiet region. Every crossing would have been a short. The crossing went to metal4, which the rule of the script keeps for horizontal runs, and the plan of metal4 across and metal5 up was kept everywhere outside the leaves.

## Renumbered devices in the crossings run

With every leaf taken from its layout, the block benches of `make crossings` failed, because they probe devices by their schematic names (`@m.x2.xmdivt...`) and the extraction renumbers them. The target now runs the block benches with `--schematic`, and the rows on the extracted leaves.
