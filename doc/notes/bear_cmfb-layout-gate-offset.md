# bear_cmfb layout: gates left open by one-sided gate contacts

The first extraction of the drawn cell did not match the schematic. `signoff extract
signoff/bear_core.toml bear_cmfb` reported 37 nfet_01v8 in the layout against 35 in the
schematic and 13 pfet_01v8_lvt against 11, with the port vsink lacking an nfet_01v8 gate. In the
extracted netlist the gates of all four error pair fingers and of the load fingers were on nets
of their own.

## Cause

The rows are drawn with gate contacts on one side only (topc 1 botc 0, or the reverse), so that
the source and drain strips can leave on the other side. The generator then centres the cell's
bounding box, poly contact included, and no longer the diffusion. The diffusion sits 0.18 um
below the cell origin in a pfet_01v8_lvt and 0.155 um above it in a flipped nfet_01v8. The script
placed each device by its origin and started the gate stubs 0.3 um beyond the nominal diffusion
edge, which missed the 0.23 um pad. Rows with a gate strap across all pads still connected, which
hid the offset there.

## Fix

After generating each device the script measures the centre of its diffusion and places the
device by that point. Every row now matches, and the strips, pads and stubs line up with the
nominal geometry.
