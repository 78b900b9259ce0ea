# bear_ota: layout

The cell is drawn by layout/bear_ota.tcl, which places the kit's Magic generators and wires them
with explicit paths, then flattens the devices into bear_ota. It is 90 um wide and 267.5 um tall
(24077 um2). The width is set by the PMOS cascodes (W 360, L 8 a side). The height grew from
206 um in the first layout because the NMOS input pair is now 453/1.6 and takes two rows, and
because the cascode-gate bias strings moved from beside the input pairs to below the NMOS
cascodes.

## Floorplan

From top to bottom, every row is centred on the cell's vertical centre line:

| Rows | Devices | Unit drawn | Pattern |
|---|---|---|---|
| 4 | MPCP, MPCN | 2 fingers, 22.5/8 | D A B B A D over D B A A B D, alternating |
| 2 | 20 tail units | 10 fingers, 2/4 | D, ten units, D in each row |
| 1 | MPP, MPN | 2 fingers, 20.5/2 | D A B B A B A A B D, inside an n-tap guard ring |
| | xp, xn | m2 tracks between two vss shields | |
| 2 | MNP, MNN | 2 fingers, 28.31/1.6 | D A B B A B A A B D in both rows, inside a p-tap guard ring |
| 2 | 20 sink units | 10 fingers, 2/4 | D, ten units, D in each row |
| 1 | MNCP, MNCN | 3 fingers, 28.33/1.2 | D A B B A B A A B D |
| | bias strings | as in the schematic | below the cascodes on the left |

A is side p (xp, outn) and B is side n (xn, outp). D is a dummy. In the input and NMOS cascode
rows it is a copy of the row's unit at the unit pitch (5.37 um), with its gate, source and drain
on the ring or the row's supply, which LVS drops. MNP and MNN have 16 fingers of 28.31 um each
(452.96 um against 453 um in the schematic), MNCP and MNCN 12 fingers of 28.33 um (339.96 um
against 340 um).

The bias strings (MNBK1, MNBK2 and MPBS in an n-well of their own on vdd, the pshift island,
MPBK1, MPBK2, MNBS, MNBF and the MNBD diodes) keep the relative placement of the first layout,
except that MNBK1, MNBK2 and MPBS now sit just above the pshift island.
The pshift island is now about 50 um from the nearest NMOS input row, against 4.5 um before.

## Matching

- ABBABAAB is a common centroid and turns into its own complement under the mirror about the
  centre line. The layout of the input pairs, the NMOS cascodes and their wiring is mirror
  symmetric with A and B exchanged, so every side-p net has a side-n image.
- Every input and NMOS cascode unit has a neighbour at the same 5.37 um pitch on both sides,
  either another unit or a dummy of the same size. Each side has the same number of units and
  fingers (MPP and MPN 4 x 2 fingers, MNP and MNN 8 x 2, MNCP and MNCN 4 x 3).
- The three-finger NMOS cascode units right of the centre line are drawn mirrored, so each
  cascode has two units in each orientation.
- The PMOS cascode rows are unchanged: each row is a common centroid and the four rows
  alternate, so each side has the row ends and the centre slots equally often.

The kit's MOS models carry no well-proximity effect, and their stress (LOD) parameters take
effect only for sa and sb above zero, while the extraction writes sa = sb = 0, so no bench sees
unlike diffusion edges or well distances inside a matched device.
They are matched by drawing only.

## Routing

Each row carries m2 tracks over the diffusion, one per net, with a via1 on every contact of
that net. In the PMOS input row psource takes the middle track. The two NMOS input rows swap
their drain tracks, and in the NMOS cascode row the outputs take the two middle tracks.

The input gates are joined by one m3 column per slot, from the PMOS gates down to the lower
NMOS row, each with a via2 onto its own track. xp and xn run on two m2 tracks of the same
length between two vss shields, over an m1 plate on vss. The plate covers the n-well edge of
the PMOS ring, which otherwise gave xp 0.48 fF more to vdd than xn (the note "bear_ota: xp and
xn unequal to vdd at the n-well edge").

Rows join on m3 verticals: psource and nsource on the centre line, the drain pairs at plus and
minus 6 um, and outn and outp at minus and plus 43 um. Each p and n pair of verticals spans the
same length.

On m4, vbp, vss, pcasc and vdd run on both sides at 34.4, 36.0, 37.6 and 40.8 um from the
centre line, over the same length past the outputs, so outp and outn pass the same nets (the
note "bear_ota: vdd dummy lines unbalance the outputs"). vcm_ref and ncasc run only in the bias
area on the left, below the outputs.

## Wells and taps

The PMOS rows share one n-well, tied by tap columns at both cell edges and by li tap strips
between the rows. The NMOS rows have the matching p-tap columns and strips on vss, which is the
only substrate tap of the cell. The strips keep every device within the latch-up distance (the
note "bear_ota: latch-up distance in the first cut").

Each input pair sits in a guard ring: the strips above and below the pair and a tap column at
each row end, 0.6 to 1.0 um from the dummies. These are contacted along their length and strapped in
m1. The PMOS ring is an n-tap ring on vdd, the NMOS ring a p-tap ring on vss with a third strip
between its two rows. The other strips are left on li, so the gate straps of their rows can
cross them in m1.

## Ports

| Pin | Layer | Place |
|---|---|---|
| vdd | m4 | vertical at plus 40.8 um |
| vss | m4 | vertical at minus 36 um, NMOS part |
| xp, xn | m2 | tracks between the input rows |
| outp, outn | m3 | verticals at plus and minus 43 um |
| vbp | m2 | link between the two tail gate straps |
| vbn | m1 | gate strap of MPBK1, MPBK2 and MNBS |
| vcm_ref | m4 | short vertical between MPBF and MNBF |
| vsink | m2 | link between the two sink rows |

## Results

`signoff run signoff/bear_core.toml --only drc,lvs` and `--only pex` (2026-12-25): DRC has no
violation in the kit's KLayout deck or in Magic's full rules, LVS matches 78 devices and 10
ports, and the capacitance-only extraction gives 2952 fF of wiring (bear_ota.wiring_fF). The
full `signoff run signoff/bear_core.toml -j 3` on the same day ends in SIGNOFF PASS, with both
planted faults caught by LVS.

Wire capacitance of the differential nets, from `signoff extract signoff/bear_core.toml
bear_ota` on 2026-12-25, summed from build/extracted/bear_ota.spice (fF, device gate and
junction capacitance not included):

| Pair | Side p | Side n | Difference | To vdd, p and n | To vss, p and n |
|---|---|---|---|---|---|
| xp, xn | 148.41 | 148.52 | -0.11 | 8.60, 8.59 | 27.02, 27.14 |
| pdrain_p, pdrain_n | 171.59 | 171.55 | 0.04 | 35.93, 35.48 | 5.14, 5.92 |
| ndrain_p, ndrain_n | 166.29 | 166.61 | -0.32 | 0.03, 0.04 | 27.47, 27.55 |
| outn, outp | 182.06 | 181.83 | 0.23 | 34.04, 34.12 | 29.06, 28.76 |

The same extraction of the first layout (its script and schematic restored in a scratch build)
gave, in the same order:

| Pair | Side p | Side n | Difference | To vdd, p and n | To vss, p and n |
|---|---|---|---|---|---|
| xp, xn | 101.95 | 100.91 | 1.04 | 11.78, 9.10 | 10.06, 12.44 |
| pdrain_p, pdrain_n | 170.60 | 167.27 | 3.33 | 36.95, 33.95 | 5.19, 5.61 |
| ndrain_p, ndrain_n | 136.24 | 131.23 | 5.01 | 0.00, 0.00 | 18.94, 10.12 |
| outn, outp | 165.59 | 161.30 | 4.29 | 30.71, 31.43 | 21.59, 21.47 |

Each output now couples 73.8 to 74.0 fF to the bias nets (77.2 and 73.2 fF before), almost all
of it to the cascode gates under its own tracks (pcasc 51.2 and 51.3 fF, ncasc 22.5 fF each).

xp carries 148 fF of wiring, 46 fF more than before. The NMOS pair's second row adds 26 fF to
ndrain_p and nsource (71 fF against 45 fF), and the vss shields and plate add 17 fF to vss. With it, blk_ota_noise on the extracted cell gives Cp = 3.50 pF
and a noise gain of 1.195 at tt.

`signoff sim signoff/bear_core.toml ota --corner tt,ss_cold,ff_hot --at vdd=1.4,1.8` on the
extracted cells gives an open-loop gain of 66.0 dB at its worst (ff_hot at 1.4 V) and 70.3 dB
at its best, against the row's 60 dB.
