# bear_cmfb: layout

The CMFB is drawn by `layout/bear_cmfb.tcl`, which `make build/layout/bear_cmfb.mag` runs in
Magic. The script places the kit's own device generators (pfet_01v8_lvt, nfet_01v8,
cap_mim_m3_1), wires them, flattens the result into one self-contained cell and labels the eight
ports on metal3. The schematic was not changed.

## Floorplan

The cell is 61.9 um wide and 68.5 um tall. From top to bottom:

| Band | Contents | Well |
|---|---|---|
| Divider | MDIVT and MDIVB side by side, drain and gate tied | one well each, on vdd and on vcm_ref |
| Sense and tail | on the left the sense row (MSENP, MREF, MSENN) over the vbp feed, one diffusion holding MTAIL x2, MBIASS2 and MBIASS1; on the right MTAILQ | main well, vdd |
| Error pair | MERRS and MERRR | main well |
| Sink stacks | MSINKA, MSINKR, MSINKB, one row each | substrate |
| Bias diodes | MBIAS[1:20] in two rows of ten, with CSENP, CREF1, CREF2, CSENN on top | substrate |
| Cascodes and loads | MCASA and MCASR, and beside them MLOADA and MLOADR | substrate |

The error pair, the sink stacks and the capacitors follow each other down the cell, one band
below the sense row, so that sense and refarm, the two high-impedance nodes at 0.28 nA, stay in
the upper middle of the cell on the two columns closest to the devices. The capacitors are
metal3 and metal4 only, so they cover the bias diodes, whose own wiring is metal1 and metal2 and
whose nodes (nbias and vss) are low impedance.

Each row has a channel of metal2 tracks beside it and a tap rail below it (ntap on vdd in the
wells, ptap on vss outside). Terminals drop to their track on metal1, and the tracks of a net meet
on its metal3 column at the left edge. vdd, vbp and tail stay within the PMOS rows and have short
columns beside them. tailrep, qdummy and qsink never leave their shared channel. The substrate is
tapped only to vss, and the eight ports are labelled on the metal3 columns.

## Matching

| Group | Pattern, left to right | Unit |
|---|---|---|
| Sense and reference | D SP R SN D | 2/4 |
| Sink stacks | three identical rows A, R, B of ten fingers in series, dummies at both ends | 2/4 |
| Error pair | D S R R S D in one diffusion | 1/5, two fingers a side |
| Cascodes | D A RR AA RR A D | 8.5/1.2, four fingers a side |
| Loads | D A R D, sharing the vss contact | 2/4 |
| Bias diodes | D, ten fingers, D, in two stacked rows | 2/4 |
| Divider | MDIVT and MDIVB side by side, the same orientation, each in its own well | 1.5/20 |
| Capacitors | CSENP CREF1 CREF2 CSENN, identical leads | 10 x 10 um |

The sense row is mirror-symmetric about MREF, so a gradient across the row shifts MSENP and
MSENN in opposite directions and leaves their mean, which the loop compares with MREF, in place.
The error pair and the cascodes are common-centroid in one dimension, which cancels a linear
gradient between the two sides. The reference sink stack sits between the two sense stacks for
the same reason. Every dummy has its gate, source and drain on its rail, so LVS drops it.

## Finger widths

LVS merges parallel fingers, so some devices are drawn in other finger widths than the
schematic's single device. Each choice keeps the finger in the model bin of the schematic's
finger width:

| Device | Schematic | Drawn | Bin of the finger width |
|---|---|---|---|
| MTAILQ | 41/2, nf 2 | 4 x 10.25/2 | 7 to 100 um |
| MCASA, MCASR | 34/1.2 | 4 x 8.5/1.2 each | 7 to 100 um |
| MERRS, MERRR | 2/5 | 2 x 1/5 each | 1 to 3 um |

MLOADR is the vsink master of the OTA's twenty 2/4 sinks, so it and MLOADA stay single 2/4
units. An early draft split them into 1 um fingers, which would have put the master in another
model bin than the sinks it sets.

## Results

From `signoff run signoff/bear_core.toml --only drc,lvs,pex -v` on the drawn cell:

| Check | Result |
|---|---|
| drc (KLayout deck and Magic full rules) | no violation |
| lvs | 70 devices and 8 ports match |
| bear_cmfb.area_um2 | 4240.6 (the first clean cut was 6821.3) |
| bear_cmfb.wiring_fF | 511.9 |

In the extracted netlist sense carries 53.7 fF of wiring and refarm 51.3 fF. outp carries 31.7 fF
and outn 38.3 fF, because the outn plate of CSENN is the farthest from the columns. Against the
0.2 pF of each sense capacitor and the band-limiting capacitors on the outputs this is
negligible.

With the OTA and the array drawn as well, `signoff run signoff/bear_core.toml` (2026-12-24) runs
the `cmfb` bench on the extracted cells. Over 20 mismatch samples at ss_cold and ff_hot, both at
1.4 V and at 0 and 70 C, the output common mode stays within -11.9 and +12.8 mV of VDD/2 (the
row allows 100 mV), the worst at ff_hot, 70 C, sample 16.
