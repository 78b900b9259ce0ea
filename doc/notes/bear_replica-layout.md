# bear_replica: layout

The replica is drawn by `layout/bear_replica.tcl`, which `make build/layout/bear_replica.mag`
runs in Magic. The script places the kit's own device generators (pfet_01v8_lvt, pfet_01v8,
nfet_01v8), wires them with explicit rectangles, flattens the result into one self-contained
cell and labels the nine ports in the schematic's order. x, y, th and tl carry labels of their
own for the benches. The schematic no longer carries its wire-load estimates, and no device size
changed.

## Floorplan

The cell is 85.4 um wide and 68.9 um tall (5881.4 um2). The top cell places it west of the bias
rail band, in a quiet region next to the pseudo-resistors, so the supplies and bias lines leave
on the east edge and the gate line on the west edge.

| Band, north to south | Contents | Well |
|---|---|---|
| Replica units | MR[1:100] as five rows of 20 single units, a dummy at each row end, the upper four rows in two mirrored pairs | one well on vcm_ref, an n-tap rail in each pair and under the last row |
| Fold, PMOS | D MP1 MP2 D | vdd |
| Fold, NMOS | D MN1 MN2 D | substrate |
| Ladder | the 46 MLA, MLB and MLS units as five rows of twelve places | substrate |
| Switches | MSH1, MSH2, MSL1, MSL2, MIN, MT2, MT1, then MIP, MT3 and MS | substrate, then a well on vdd |

Each row has a channel of metal2 tracks above it for the gates and one below it for the sources
and drains, then a tap rail. The replica rows are paired instead (see Matching). Terminals drop
to their track on metal1, and the tracks of a net meet on its metal3 column in the band east of
the rows. From the rows outward the columns are settle, hp_sel, tmid, hp_b, tl, th, y, vgate,
vres, an unused place, vbn, vcm_ref, then vdd and vss as 2 um straps on the east edge. x has a
short metal3 column of its own at the west edge (x -3.9), from the top x track down to the
diode's row, and MN2's gate joins the diode's gate on a metal1 strap. hp_sel and settle run
down to the south edge. The vgate and vres tracks of the top channel run across the cell to the
west edge. Every NMOS row has a p-tap rail on vss, which is the cell's substrate contact.

| Port | Layer | Edge | Position in the cell (um) |
|---|---|---|---|
| vdd | metal3, 2 um wide, full height | east | x 75.88 to 77.88, label at y -35.15 to -33.15 |
| vss | metal3, 2 um wide, full height | east | x 78.48 to 80.48, label at y -35.15 to -33.15 |
| vcm_ref | metal2 | east | x 78.48 to 80.48, y -17.48 to -17.18 |
| vbp | metal2 | east | x 78.48 to 80.48, y -34.37 to -34.07 |
| vbn | metal2 | east | x 78.48 to 80.48, y -40.56 to -40.26 |
| hp_sel | metal3 | south | x 66.68 to 67.08, y -68.59 to -66.59 |
| settle | metal3 | south | x 65.88 to 66.28, y -68.59 to -66.59 |
| vres | metal2 | west | x -4.50 to -2.50, y -1.25 to -0.95 |
| vgate | metal2 | west | x -4.50 to -2.50, y -0.65 to -0.35 |

The cell spans x -4.7 to 80.68 and y -68.59 to 0.3 in its own frame. vcm_ref and vbn reach the
east edge under the two straps. vbp has no device in the cell, so its pin is a bare piece of
metal2 at the edge. hp_sel and settle sit at the east end of the south edge, the end farthest
from the vgate pin.

## Matching

| Group | Pattern | Unit |
|---|---|---|
| Replica units | five rows of D, 20 units, D on one pitch of 3.0 um, drains on x and sources on the rail, rows 1 and 2 and rows 3 and 4 mirrored about a shared x track and rail | 0.42/2 pfet_01v8_lvt |
| Ladder | five rows of twelve 2/4 places, each row D, nine or ten units, D (the rows of nine end in two dummies) | 2/4 nfet_01v8 |
| Fold | D A B D in each pair, the diode on the west | 0.42/4 and 0.42/8 |

Every replica unit is the pseudo-resistor's own unit, pfet_01v8_lvt W=0.42 L=2, with its gate
poly running vertically, so the channel length lies along x. The pseudo-resistor units must be
drawn the same way. Each unit is its own diffusion, so its source and drain junctions are those
of the schematic's unit (ad = as = 0.1218 um2 in the extraction). Copies that shared their
diffusions moved the low setting by a fifth at 70 C (the note "bear_replica: shared unit
diffusions moved the low setting at 70 C"). All units face the same way, a dummy at each row
end gives the end units the same neighbours as the others, and the well of all 100 is one piece
on vcm_ref, as the schematic ties their bodies.

The upper four rows form two pairs. In each pair the x track and then the n-tap rail run between
the two rows, and the lower row is mirrored about its own axis, so its gate contacts and strap
face down. Its drains climb to the x track on metal2 over the rail, and its sources take metal1
stubs up to the rail. The fifth row is drawn as before, with its own x track and the rail that
carries the vcm_ref pin. Every unit keeps the same source-to-drain direction along x and the
same neighbours in its row, and only the side of its gate contact differs between rows.

The ladder is one regular array of the mirror's 2/4 unit on a pitch of 5.58 um. The units follow
the chain order of the schematic (per stage MLB, MLA, MLS), three stages a row and the rest in the
last, and the rows run
in alternate directions, so the chain node that passes from one row to the next jumps on metal3
at the row end. A unit that shares a node with its neighbour is bridged to it on metal1, and the
nodes that reach a third unit run on one shared lane under the row (the note "bear_replica:
ladder nodes shorted on the shared lane"). The taps th (stage 7) and tl (stage 14) have a lane of
their own and a column to the steering switches.

The steering switches, the hp_sel inverter, the tie MT1, MT2, MT3 and the pass device MS are in
one band in the south-east corner, next to their control pins and away from the vgate pin. As
in the other drawn cells, no bench sees diffusion edges or well distances, because the kit's
models apply neither at sa = sb = 0, so the matching is by drawing only.

## Extracted capacitance

From `signoff extract signoff/bear_core.toml bear_replica` on 2026-12-25 (Magic, capacitance
only), summed over the coupling capacitors of the flat netlist that touch each net, against the
estimates that the schematic carried. The first drawing had five x tracks running east to a
column in the column band.

| Net | Estimate (fF) | First drawing (fF) | Paired rows (fF) | Largest parts now (fF) |
|---|---|---|---|---|
| vres | 20 | 159.0 | 136.8 | vcm_ref 82.6, x 15.4, vgate 12.9, vdd 8.9, vss 8.6 |
| x | 10 | 88.5 | 60.0 | vcm_ref 33.5, vres 15.4, vss 8.7, vdd 1.3, y 1.0 |
| y | 5 | 23.1 | 20.6 | vss 9.0, vres 5.1, vdd 3.8, x 1.0 |
| vgate | 10 | 27.7 | 27.3 | vres 12.9, vss 8.0, tmid 2.0 |
| th | | 19.3 | 19.3 | vss 6.7, vdd 3.8, tl 3.2 |
| tl | | 13.7 | 13.7 | vss 4.4, th 3.2, hp_b 2.6 |
| vcm_ref | | 269.3 | 252.2 | vss 133.0 (the units' well), vres 82.6, x 33.5 |

We tried three drawings of x, each extracted the same way.

| Drawing | x (fF) | Kept |
|---|---|---|
| x column moved to the west edge, MN2's gate strapped to the diode | 73.5 | in the next |
| and the rows paired, three x tracks for five rows | 60.0 | yes |
| and every drain on a metal2 stub, the paired rows 0.5 um closer to their rail | 59.9 | no, vres rose to 140.7 fF |

Most of x now lies in the three tracks over the units' well and in the units themselves. With
every metal2 and metal3 shape erased from a scratch copy of the cell, the drains alone still
couple 3.3 fF (mirrored rows) to 5.1 fF (the others) a row to their own gates, which no routing
removes. With only the last x track erased, x fell by 12.6 fF, which is that track with the
drains of its 20 units. The part on vss lies in the fold, the west column and the track ends
outside the well, and was not broken down further. The estimate of 10 fF cannot be reached
with the units as drawn, and our aim of 35 fF was not reached either.
vgate sees 0.06 fF of hp_sel and 0.10 fF of settle, and vres 0.14 fF and 0.49 fF.

## Results

`signoff run signoff/bear_core.toml --only drc,lvs,pex -v` on 2026-12-25 passes all three, with
no DRC violation in either the KLayout deck or Magic's full rules, and LVS matches 160 devices
(after parallel units are merged and shorted dummies dropped) and 9 ports. The cell's wiring
totals 607.2 fF (642.0 fF for the first drawing in the same run). The bounding box (x -4.7 to
80.68, y -68.585 to 0.3) and every port label are those of the first drawing, and the cell uses
no metal4 or metal5. With it placed, the top cell has no DRC violation (`signoff run
signoff/bear_channel.toml --only drc -v`) and matches LVS (`signoff extract
signoff/bear_channel.toml bear_channel`), both on 2026-12-25.

The rows `replica_highpass_low` and `replica_highpass_high` read the high-pass corner that the
drawn cell's gate line sets, with settle low and both pseudo-resistors in the channel's Cin/Cf
network around an ideal amplifier (`signoff sim signoff/bear_core.toml replica --corner
tt,ss_cold,ff_hot --samples 0 -j 2`, 2026-12-25, on both drawings). Their limits are those of
the channel's rows highpass_low and highpass_high.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| fhp_low_hz, first drawing | 0.14816 | 0.13869 | 0.18824 | at most 1 |
| fhp_low_hz, paired rows | 0.14816 | 0.13862 | 0.18807 | at most 1 |
| fhp_high_hz, both | 21.43 | 20.486 | 22.974 | at least 10 |
| vgate_low_v, both | 0.93691 | 0.63231 | 1.2911 | |
| vgate_high_v, both | 0.75374 | 0.46459 | 1.0853 | |

`signoff sim signoff/bear.toml blk_replica --corner tt,ss_cold,ff_hot --samples 0 -j 2` on both
drawings (2026-12-25):

| Figure | tt, first | tt, paired | ss_cold, first | ss_cold, paired | ff_hot, first | ff_hot, paired |
|---|---|---|---|---|---|---|
| vres_low_end_v (V) | 0.93678 | 0.93681 | 0.63231 | 0.63231 | 1.2911 | 1.2911 |
| vres_high_end_v (V) | 0.75373 | 0.75373 | 0.46459 | 0.46459 | 1.0853 | 1.0853 |
| vres_low_settle_ms | 6.32 | 6.55 | 24.62 | 13.81 | 7.37 | 7.91 |
| vgate_low_settle_ms | 6.57 | 6.79 | 24.93 | 14.03 | 7.44 | 7.89 |
| vres_high_settle_ms | 1.20 | 1.17 | 0.79 | 0.62 | 1.23 | 1.15 |
| vgate_high_settle_ms | 1.21 | 1.16 | 2.63 | 2.62 | 1.22 | 1.15 |

The operating point does not move. The low setting at ss_cold settles in 13.8 ms instead of
24.6 ms, because x is the diode node of the fold, which runs on 3 pA at that setting. At tt and
ff_hot the low setting is 0.2 to 0.5 ms slower, which we did not trace further. The schematic
gave 7.29 ms at ss_cold in an earlier run of the same bench, which was not repeated. In a
copy of the ss_cold deck of an earlier drawing (x at 96.5 fF, vres settling in 28.6 ms), run directly
in ngspice outside signoff, dropping the extracted capacitors of x alone gave 10.6 ms, and dropping those
of vres alone 29.8 ms.

## In the channel

`signoff sim signoff/bear.toml BENCH --corner tt --samples 0` for ac, hpf, settle and startup,
first with the mirror and the replica from their schematics and then extracted, and startup also
at ss_cold and ff_hot (all 2026-12-25, with the first drawing of the replica):

| Figure | Schematics | Extracted |
|---|---|---|
| gain_db | 33.757 | 33.756 |
| flp_khz | 11.937 | 11.935 |
| iref_pin_v | 0.54767 | 0.54766 |
| fhp_low_hz | 0.1484 | 0.1484 |
| fhp_high_hz | 21.398 | 21.397 |
| settled_ms (settle) | 1.3759 | 1.3783 |
| settle_ms (startup), tt | 9.81 | 10.88 |
| settle_ms (startup), ss_cold | 9.15 | 25.19 |
| settle_ms (startup), ff_hot | 10.80 | 10.67 |
| settle_ms (startup, iref 2 ms late), tt | 11.80 | 13.21 |
| settle_ms (startup, iref 2 ms late), ss_cold | 11.16 | 25.32 |
| settle_ms (startup, iref 2 ms late), ff_hot | 12.79 | 12.66 |

vres is the last signal to settle in every startup run above.

The startup row was run again on both drawings with every leaf extracted, with `signoff sim
signoff/bear.toml startup --corner tt,ss_cold --samples 0 -j 2` and `signoff sim
crossings/bear_crossings.toml startup --corner sf_cold --samples 0` (2026-12-25). The ff_hot
corner and the ac, hpf and settle benches were not run again.

| settle_ms (startup) | First drawing | Paired rows |
|---|---|---|
| tt | 11.34 | 10.76 |
| ss_cold | 26.37 | 18.79 |
| tt, iref 2 ms late | 14.07 | 12.95 |
| ss_cold, iref 2 ms late | 26.48 | 19.68 |
| sf_cold (crossing) | 41.39 | 34.29 |

The startup row (at most 50 ms) now keeps 31 ms of margin at ss_cold and 15.7 ms at the sf_cold
crossing.
