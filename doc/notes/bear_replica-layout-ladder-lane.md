# bear_replica: ladder nodes shorted on the shared lane

The ladder's chain nodes (n1 to n13, nh, nl) share one metal2 lane under each ladder row, each
drawn only over its own span. Neighbouring units that meet on a node are bridged on metal1, and
the node drops to the lane only where it reaches a third unit or the next row.

## Failure

LVS failed twice while the ladder was drawn (`signoff extract signoff/bear_core.toml
bear_replica`, 2026-12-25). The first drawing had 49 merged nfet_01v8 against 55, with 30
unmatched nets. The second had only 30, and vdd held the source or drain of five ladder units
that the schematic gives to inner nodes.

## Cause

- In the first drawing a node was dropped to the lane only once per row. A node that meets its
  three units as a bridged pair and one lone unit then lost the pair.
- In the second the script gave every net of the row the chain lane's height, vdd included, so
  the vdd track and the chain nodes were one line.

## Fix

Every bridged pair or lone terminal of a node now drops once, and only chain nodes take the
chain lane. vdd, vss and the taps th and tl keep lanes or rails of their own. LVS then matches.
