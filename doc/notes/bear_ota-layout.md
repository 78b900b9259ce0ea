# bear_ota: layout

The cell is drawn by layout/bear_ota.tcl, which places the kit's Magic generators and wires them
with explicit paths, then flattens the devices into bear_ota. It is 90 um wide and 206 um tall.
The width is set by the PMOS cascodes (W 360, L 8 a side), which take almost half the area, so
the rows below them are narrower and the cascode-gate bias strings sit beside the input pairs.

## Floorplan

From top to bottom, every row is centred on the cell's vertical centre line:

| Rows | Devices | Unit drawn | Pattern |
|---|---|---|---|
| 4 | MPCP, MPCN | 2 fingers, 22.5/8 | D A B B A D over D B A A B D, alternating |
| 2 | 20 tail units | 10 fingers, 2/4 | D, ten units, D in each row |
| 1 | MPP, MPN | 2 fingers, 20.5/2 | D A B B A A B B A D |
| 1 | MNP, MNN | 3 fingers, 28.33/1.2 | D A B B A A B B A D |
| 2 | 20 sink units | 10 fingers, 2/4 | D, ten units, D in each row |
| 1 | MNCP, MNCN | 2 fingers, 28.33/1.2 | D A B B A A B B A A B B A D |

A is side p (xp, outn) and B is side n (xn, outp). D is a one-finger dummy of the row's size
with its gate, source and drain on the row's supply, which LVS drops. The two input rows sit next
to each other, apart from the stack order, so xp and xn never leave the space between them.
The three-finger NMOS input units to the right of the centre line are drawn mirrored, so each
device has two units in each orientation and the rows are mirror images about the centre line.
In both cascode rows the output takes the middle contact of each two-finger unit and the
cascode source the two outer ones, so the output junction is no larger than in a single
multi-finger device.

The bias strings sit left of the input pairs: MNBK1, MNBK2 and MPBS in the main well, then
the pshift island (MPBD1 to MPBD4 in series and MPBF with its own n-well and tap on pshift),
then MPBK1, MPBK2 and MNBS on vbn, MNBF and the eight MNBD diodes in two rows. The space on
the right of the same rows is empty.

## Matching

- Every pattern is a common centroid in the row, and the four PMOS cascode rows alternate, so
  that pattern is also a centroid over the rows.
- Each row has a dummy at both ends, spaced from the outer unit as the units are from each
  other, so every active unit sees the same neighbourhood.
- The tail and sink units are drawn as two rows of ten fingers. The schematic's units share all
  four nets, so LVS merges them into the 20 units.
- MNP and MNN are drawn as four units of three fingers, and MNCP and MNCN as six units of two
  fingers (nf 12 in all), at 28.33 um a finger: 339.96 um in total against 340 um in the
  schematic. The schematic is unchanged.

## Routing

Each row carries its own m2 tracks over the diffusion, one per net, with a via1 on every contact
of that net. Rows join on m3 verticals: psource and nsource on the centre line, the drain pairs
at plus and minus 6 um, and outn and outp over the row ends at minus and plus 43 um. Each p and
n pair of verticals spans the same length. The PMOS cascode rows swap their track order along
with their pattern, so each net meets the same neighbours over the four rows.

The input gates are joined by one m1 stub per unit between the PMOS and NMOS input rows, which
line up slot for slot. xp and xn each run on one m2 track of the same length across the stubs,
with a vdd shield above and a vss shield below, both over the tap strips. The outputs never come
near this space.

The pcasc, vcm_ref, ncasc and vss lines run on m4 over the left row ends, and vdd over the right
ones.

## Wells and taps

The PMOS rows share one n-well, tied by tap columns at both cell edges and by li tap strips
between the rows. The NMOS rows have the matching p-tap columns and strips on vss, which is the
only substrate tap of the cell. The strips keep every device within the latch-up distance (the
note "bear_ota: latch-up distance in the first cut"). MPBF and MPBD1 to MPBD4 have their bodies on
pshift, so they sit in an n-well island of their own, tied to pshift and 5.5 um from the main
well.

## Ports

| Pin | Layer | Place |
|---|---|---|
| vdd | m4 | vertical over the right row ends |
| vss | m4 | vertical over the left row ends, NMOS part |
| xp, xn | m2 | tracks between the input rows |
| outp, outn | m3 | verticals at plus and minus 43 um |
| vbp | m2 | link from the tail gates to MNBK and MPBS |
| vbn | m1 | gate strap of MPBK1, MPBK2 and MNBS |
| vcm_ref | m4 | short vertical between MPBF and MNBF |
| vsink | m2 | link between the two sink rows |

## Results

From `signoff run signoff/bear_core.toml --only drc,lvs,pex -v`: DRC has no violation in the
kit's KLayout deck or in Magic's full rules, LVS matches 78 devices and 10 ports, and the
capacitance-only extraction gives 2693 fF of wiring. bear_ota.area_um2 is 18533.

Wire capacitance of the signal nets, from the same extraction (the gate and junction
capacitance of the devices is not included):

| Net | Side p | Side n |
|---|---|---|
| xp, xn | 101.9 fF | 100.9 fF |
| outn, outp | 165.6 fF | 161.3 fF |
| pdrain | 170.6 fF | 167.3 fF |
| ndrain | 136.2 fF | 131.2 fF |

xp couples 4.0 fF to xn and nothing to either output. outn and outp couple 6.3 fF to each
other. The 102 fF at each input is about 5 % of the pair's own gate capacitance (1.9 pF). The
small differences between the sides come from the track order in the single NMOS rows, which
cannot be mirrored about the centre line, and from the bias lines on the left, which add about
3 fF to outn. Against the 13 pF that loads each output in the OTA benches, the 4.3 fF between the
sides is 0.03 %.

With the CMFB and the array drawn as well, `signoff run signoff/bear_core.toml` (2026-12-24)
runs the `ota` bench on the extracted cells: the open-loop gain at 10 Hz is 66.1 dB at its worst
(ff_hot at 1.4 V) and 70.4 dB at its best, against the row's 60 dB.

The first cut, with the bias strings in rows above and below the cell, the long verticals
outside the rows and the outputs on the outer contacts, was 22513 um2 with 2955 fF of wiring,
of which 250 fF on each output.
