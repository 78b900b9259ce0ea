# bear_cmfb layout: n-well notch above the vbp row

The first DRC run (`signoff run signoff/bear_core.toml --only drc,lvs,pex -v`) failed on the
drawn cell with two nwell.2a violations in the kit's KLayout deck (minimum n-well spacing 1.27 um)
and four hvi.5 violations in Magic's full rules, all on one line at the top of the vbp row.

## Cause

The generator draws its own n-well around each pfet_01v8_lvt, reaching 0.065 um beyond the gate
pads. The main well was drawn with its top edge below those pads, so the device wells stood out
of it. Between the end dummies and the four-finger device of the vbp row the two device wells
left a 0.245 um gap, which the decks read as two wells too close together.

## Fix

The main well's top edge is drawn above every device well of the first PMOS row, and the divider
wells end 1.4 um above it, so the wells of the main rows merge into one and keep 1.27 um from the
divider's. The next run had no violation.
