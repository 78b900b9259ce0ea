# bear_cmfb layout: resistor links drawn as one track

The first extraction with the resistor row did not match the schematic. `signoff extract
signoff/bear_core.toml bear_cmfb` reported 15 res_xhigh_po in the layout against 3 in the
schematic, and 58 nets against 46. In the flat netlist the top and bottom heads of 48 to 50
segments shared one net each.

## Cause

The links were added to the script's tracks like any other net, and the track drawing paints one
metal2 strip from the leftmost to the rightmost via of a track. A chain's links on one track are
disjoint pieces (from period p to p + 1, then p + 2 to p + 3), so the single strip joined every
second link of the chain and shorted half of its segments in parallel.

## Fix

Each link paints its own piece of metal2 between its two vias, and only the shields and the
terminal nets use the shared track drawing. The next extraction matched, with 73 devices and the
8 ports. The segmented chains were later replaced by one serpentine a resistor (the
note "bear_cmfb: false operating point of the averager in the channel"), which has no links.
