# bear_cmfb: layout

The CMFB is drawn by `layout/bear_cmfb.tcl`, which `make build/layout/bear_cmfb.mag` runs in
Magic. The script places the kit's own device generators (pfet_01v8_lvt, nfet_01v8,
cap_mim_m3_1, res_xhigh_po_0p35), wires them, flattens the result into one self-contained cell
and labels the eight ports on metal3. mid and refmid carry labels of their own so that the block
bench can read them on the extraction.

## Floorplan

The cell is 319.1 um wide and 213.3 um tall (68079 um2). The transistors and capacitors keep the
62 x 70 um block of the first cut at the top left, and the resistor row fills the rest.

| Band | Contents | Well |
|---|---|---|
| Divider | MDIVT and MDIVB side by side, drain and gate tied | one well each, on vdd and on vcm_ref |
| Sense and tail | on the left the sense row (MSEN1, MREF, MSEN2) over the vbp feed, one diffusion holding MTAIL x2, MBIASS2 and MBIASS1; on the right MTAILQ | main well, vdd |
| Error pair | MERRS and MERRR | main well |
| Sink stacks | MSINKA, MSINKR, MSINKB, one row each, with the clamps MCLAMPM and MCLAMPR at the right-hand ends of the first two | substrate |
| Bias diodes | MBIAS[1:20] in two rows of ten, with CSENP, CREF1, CREF2, CSENN on top | substrate |
| Cascodes and loads | MCASA and MCASR, and beside them MLOADA and MLOADR | substrate |
| Resistor row | RAVGP, RREF and RAVGN, three serpentines of 100 runs of 0.35 x 200 um, right of all the above | substrate |
| End channel | outp, outn, mid, refmid, vcm_ref from the resistor ends to the columns, under the row | |

Each transistor row has a channel of metal2 tracks beside it and a tap rail below it. Terminals
drop to their track on metal1, and the tracks of a net meet on its metal3 column at the left
edge. The columns run, from the cell's edge inward, vsink, dummy, vss, outn, refmid, outp, vss,
mid, nbias, vcm_ref, refarm and sense, so outp and outn each lie between a vss column and refmid.
The end channel under the resistor row runs mid, vss, outp, refmid, outn, vss, vcm_ref from the
top, and the capacitor plate channel runs sense, vss, outp, refarm, outn, vss, vcm_ref. In both
the outp track is drawn as far as the outn track. The sense channel runs mid, sense, an empty place, refarm and
refmid, and the channels of the MSINKA and MSINKR rows run sense and mid, and refarm and refmid.

The resistor row sits on the generator's own pitch of 0.83 um. Each resistor is one serpentine
of the kit's generator, with both ends at the bottom, next to the end channel. The mid ends of
RAVGP and RAVGN face each other across RREF.

## Matching

| Group | Pattern, left to right | Unit |
|---|---|---|
| Averager and reference resistors | D D A R B D D, A and B mirrored about R | serpentine of 100 runs of 0.35/200, dummies single runs |
| Sense and reference | D S R S D, separate units on one pitch | 2/4 |
| Sink stacks | three identical rows A, R, B of ten fingers in series, an end unit at both ends (a dummy, or the clamp on the right of rows A and R) | 2/4 |
| Error pair | D S R R S D, separate units on one pitch, neighbours mirrored | 1/5 |
| Cascodes | D AA RR RR AA D, two-finger pieces on one spacing | 8.5/1.2 |
| Loads | D A R D, sharing the vss contact | 2/4 |
| Bias diodes | D, ten fingers, D, in two stacked rows | 2/4 |
| Divider | MDIVT and MDIVB side by side, the same orientation, each in its own well | 1.5/20 |
| Capacitors | CSENP CREF1 CREF2 CSENN, identical leads | 10 x 10 um |

The mean of RAVGP and RAVGN has RREF's centroid, so a linear gradient along the row leaves the
averager's drop and the reference drop equal, which is what sets the CM error. A gradient does
part RAVGP from RAVGN, which only turns a little differential swing into common mode. The
resistors are not interleaved. A chain of interleaved segments has an inner node at every link,
and the kit's model then finds false operating points (the note "bear_cmfb: false operating
point of the averager in the channel"). The two dummy runs at each end are tied together at
the top and to vss at the bottom, and LVS drops them.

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
| RAVGP, RAVGN, RREF | 0.35/20000 | one serpentine each, extracted as 0.35/20014 | |

MLOADR is the vsink master of the OTA's twenty 2/4 sinks, so it and MLOADA stay single 2/4
units.

## Extracted capacitance

From `signoff extract signoff/bear_core.toml bear_cmfb` on 2026-12-25 (Magic, capacitance only),
summed over the coupling capacitors of the flat netlist.

| Net | Total (fF) | To vss | To its partner's neighbours (fF) |
|---|---|---|---|
| outp | 117.3 | 57.9 | refmid 34.67, sense 9.68, nbias 4.25, outn 4.18, refarm 3.60, vcm_ref 2.29, mid 0.11 |
| outn | 114.4 | 59.9 | refmid 34.67, sense 9.67, nbias 1.83, outp 4.18, refarm 3.14, vcm_ref 0.71, mid 0.04 |
| sense | 55.3 | 10.0 | outp 9.68, outn 9.67, refarm 7.36, mid 3.33, refmid 0.55, vdd 8.94 |
| refarm | 52.6 | 3.7 | outp 3.60, outn 3.14, sense 7.36, mid 0.22, refmid 2.58, vcm_ref 23.13, vdd 6.13 |
| mid | 77.1 | 56.6 | sense 3.33, refmid 0.93, vcm_ref 8.69, nbias 5.25, outp 0.11, outn 0.04 |
| refmid | 92.0 | 13.9 | refarm 2.58, mid 0.93, outp 34.67, outn 34.67, nbias 2.09 |

Each averager leg is one device, so the two legs have no wiring of their own: their ends are
outp and outn against mid, above. outp and outn differ by 2.9 fF in 115 fF, against the 10 pF
that each carries in the channel. Most of it comes from CSENP's bottom-plate lead, which runs
over the nbias strap of the bias diodes. refmid couples to outp and outn alike (34.67 fF each),
refarm within 0.46 fF. sense sees mid with 0.75 fF more than refarm sees refmid, which shifts
nothing at DC. The kit's resistor model adds its own body capacitance on top of these (about
1.35 pF at each end of a 114 MOhm resistor).

## Results

`signoff run signoff/bear_core.toml -j 3` on 2026-12-25 ends in SIGNOFF PASS, with both planted
faults caught. For the drawn CMFB:

| Check | Result |
|---|---|
| drc (KLayout deck and Magic full rules) | no violation |
| lvs | 75 devices and 8 ports match |
| bear_cmfb.area_um2 | 68079 (the first cut was 4241) |
| bear_cmfb.wiring_fF | 802.1 (the first cut was 511.9) |
| cmfb_output_cm, 20 samples at ss_cold and ff_hot, 1.4 V, 0 and 70 C | -17.41 mV at worst, at ss_cold, 70 C, sample 18 (limit 100 mV) |
| ota_open_loop_gain | 66.37 dB at ff_hot, 1.4 V, the lowest (limit 60 dB) |

The resistor row takes 52000 um2 of the area. Note that the 62 x 140 um below the transistor
block is empty, because the row's height is set by its 200 um runs.
