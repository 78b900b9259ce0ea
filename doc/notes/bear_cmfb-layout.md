# bear_cmfb: layout

The CMFB is drawn by `layout/bear_cmfb.tcl`, which `make build/layout/bear_cmfb.mag` runs in
Magic. The script places the kit's own device generators (pfet_01v8_lvt, nfet_01v8,
cap_mim_m3_1, res_xhigh_po_0p35), wires them, flattens the result into one self-contained cell
and labels the eight ports on metal3. mid and refmid carry labels of their own so that the block
bench can read them on the extraction.

## Floorplan

The cell is 319.1 um wide and 219.6 um tall (70085 um2). The transistors and capacitors keep the
62 x 70 um block of the first cut at the top left, and the resistor row fills the rest.

| Band | Contents | Well |
|---|---|---|
| Terminal channel | outp, outn, mid, refmid, vcm_ref from the columns to the resistor row, above everything | |
| Divider | MDIVT and MDIVB side by side, drain and gate tied | one well each, on vdd and on vcm_ref |
| Sense and tail | on the left the sense row (MSEN1, MREF, MSEN2) over the vbp feed, one diffusion holding MTAIL x2, MBIASS2 and MBIASS1; on the right MTAILQ | main well, vdd |
| Error pair | MERRS and MERRR | main well |
| Sink stacks | MSINKA, MSINKR, MSINKB, one row each | substrate |
| Bias diodes | MBIAS[1:20] in two rows of ten, with CSENP, CREF1, CREF2, CSENN on top | substrate |
| Cascodes and loads | MCASA and MCASR, and beside them MLOADA and MLOADR | substrate |
| Resistor row | RAVGP, RAVGN and RREF, 304 segments of 0.35 x 200 um, right of all the above | substrate |

Each transistor row has a channel of metal2 tracks beside it and a tap rail below it. Terminals
drop to their track on metal1, and the tracks of a net meet on its metal3 column at the left
edge. The columns run, from the cell's edge inward, vsink, dummy, vss, outn, refmid, outp, vss,
mid, nbias, vcm_ref, refarm and sense, so outp and outn each lie between a vss column and refmid.
The terminal channel runs vcm_ref, vss, outn, refmid, outp, vss, mid from the top, and the
capacitor plate channel runs sense, vss, outp, refarm, outn, vss, vcm_ref, with the outp track
drawn as far as the outn track. The sense channel runs mid, sense, an empty place, refarm and
refmid.

The resistor row sits on the generator's own pitch of 0.83 um. Each resistor is a chain of 100
segments that goes out along one slot of every period and back along another, so all six ends
are at the left, next to the terminal channel. The links between segments alternate between the
top and the bottom of the row, each on a track of its own chain. Those tracks run A R B between
vss shields at both ends (A for RAVGP, B for RAVGN, R for RREF).

## Matching

| Group | Pattern, left to right | Unit |
|---|---|---|
| Averager and reference resistors | D D, then 50 periods of A R B B R A, then D D | 0.35/200 segment |
| Sense and reference | D S R S D, separate units on one pitch | 2/4 |
| Sink stacks | three identical rows A, R, B of ten fingers in series, dummies at both ends | 2/4 |
| Error pair | D S R R S D, separate units on one pitch, neighbours mirrored | 1/5 |
| Cascodes | D AA RR RR AA D, two-finger pieces on one spacing | 8.5/1.2 |
| Loads | D A R D, sharing the vss contact | 2/4 |
| Bias diodes | D, ten fingers, D, in two stacked rows | 2/4 |
| Divider | MDIVT and MDIVB side by side, the same orientation, each in its own well | 1.5/20 |
| Capacitors | CSENP CREF1 CREF2 CSENN, identical leads | 10 x 10 um |

Every period of the resistor row is mirror-symmetric, so the three resistors share one
centroid in each period and a gradient along the row leaves their ratio in place. A and B each
have one segment beside R and one beside a segment of their own. The two dummy segments at each
end are tied to vss at both heads, and LVS drops them.

The error pair is six identical separate units, so each of its four active units has a
diffusion edge on both sides, as its partner has. The first cut drew it as one four-finger
diffusion that gave MERRS both end fingers. The cascodes went from single and double pieces
(D A RR AA RR A D) to two-finger pieces only, in ABBA order. The sense row is mirror-symmetric
about MREF, and the reference sink stack sits between the two sense stacks.

The kit's MOS models carry no well-proximity parameters. pfet_01v8_lvt and nfet_01v8 do carry
stress (LOD) parameters (ku0 and kvth0), but BSIM4 applies them only for sa and sb above zero. The
schematic gives sa = sb = 0, and the extraction writes neither, so no bench sees unlike diffusion
edges or well distances. They are matched by drawing, as above.

## Finger widths

LVS merges parallel fingers, so some devices are drawn in other finger widths than the
schematic's single device. Each choice keeps the finger in the model bin of the schematic's
finger width:

| Device | Schematic | Drawn | Bin of the finger width |
|---|---|---|---|
| MTAILQ | 41/2, nf 2 | 4 x 10.25/2 | 7 to 100 um |
| MCASA, MCASR | 34/1.2 | 2 pieces of 2 x 8.5/1.2 each | 7 to 100 um |
| MERRS, MERRR | 2/5 | 2 units of 1/5 each | 1 to 3 um |
| RAVGP, RAVGN, RREF | 0.35/20000 | 100 segments of 0.35/200 in series each | |

MLOADR is the vsink master of the OTA's twenty 2/4 sinks, so it and MLOADA stay single 2/4
units.

## Extracted capacitance

From `signoff extract signoff/bear_core.toml bear_cmfb` on 2026-12-25 (Magic, capacitance only),
summed over the coupling capacitors of the flat netlist. The legs are the 99 inner nets of each
resistor chain. The kit's resistor model adds its own body capacitance on top of these (about
1.35 pF at each end of a 114 MOhm resistor, spread over the segments in the extraction).

| Net or group | Total (fF) | To vss | To its partner's neighbours (fF) |
|---|---|---|---|
| outp | 51.8 | 21.8 | sense 9.68, refmid 6.94, nbias 4.26, refarm 3.60, vcm_ref 2.87, outn 2.02, mid 0.05 |
| outn | 49.6 | 23.6 | sense 9.67, refmid 7.24, nbias 1.84, refarm 3.14, vcm_ref 1.39, outp 2.02, mid 0.58 |
| leg A (RAVGP) | 263.6 | 121.8 | leg R 129.2, leg B 12.1, mid 0.48 |
| leg B (RAVGN) | 262.4 | 120.2 | leg R 130.1, leg A 12.1, mid 0 |
| leg R (RREF) | 335.9 | 76.7 | leg A 129.2, leg B 130.1 |
| sense | 54.9 | 10.4 | outp 9.68, outn 9.67, refarm 7.25, mid 2.70, refmid 0.27, vdd 8.94 |
| refarm | 52.1 | 4.0 | outp 3.60, outn 3.14, sense 7.25, mid 0.17, refmid 1.89, vcm_ref 23.02, vdd 6.13 |
| mid | 19.4 | 10.7 | sense 2.70, refmid 1.23, vcm_ref 2.04, outp 0.05, outn 0.58 |
| refmid | 22.4 | 2.6 | refarm 1.89, mid 1.23, outp 6.94, outn 7.24 |

outp and outn differ by 2.2 fF in 50 fF, against the 10 pF that each carries in the channel.
Most of it comes from CSENP's bottom-plate lead, which runs over the nbias strap of the bias
diodes. The two averager legs agree within 1.2 fF in 263 fF and see RREF's chain alike. refarm
couples to outp and outn within 0.46 fF of each other, and refmid within 0.30 fF.

## Results

From `signoff run signoff/bear_core.toml --only drc,lvs -v` on the drawn cell:

| Check | Result |
|---|---|
| drc (KLayout deck and Magic full rules) | no violation |
| lvs | 73 devices and 8 ports match |
| bear_cmfb.area_um2 | 70085 (the first cut was 4241) |
| extracted coupling capacitance, summed | 1253 fF |

The resistor row takes 52000 um2 of the area. Note that the 62 x 140 um below the transistor
block is empty, because the row's height is set by its 200 um segments.
