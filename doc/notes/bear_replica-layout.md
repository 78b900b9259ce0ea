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
| Replica units | MR[1:100] as five rows of 20 single units, a dummy at each row end | one well on vcm_ref, an n-tap under each row |
| Fold, PMOS | D MP1 MP2 D | vdd |
| Fold, NMOS | D MN1 MN2 D | substrate |
| Ladder | the 46 MLA, MLB and MLS units as five rows of twelve places | substrate |
| Switches | MSH1, MSH2, MSL1, MSL2, MIN, MT2, MT1, then MIP, MT3 and MS | substrate, then a well on vdd |

Each row has a channel of metal2 tracks above it for the gates and one below it for the sources
and drains, then a tap rail. Terminals drop to their track on metal1, and the tracks of a net
meet on its metal3 column in the band east of the rows. From the rows outward the columns are
settle, hp_sel, tmid, hp_b, tl, th, y, vgate, vres, x, vbn, vcm_ref, then vdd and vss as 2 um
straps on the east edge. hp_sel and settle run down to the south edge. The vgate and vres tracks
of the top channel run across the cell to the west edge. Every NMOS row has a p-tap rail on vss,
which is the cell's substrate contact.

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
| Replica units | five rows of D, 20 units, D on one pitch of 3.0 um, drains on x and sources on the rail | 0.42/2 pfet_01v8_lvt |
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
only), summed over the coupling capacitors of the flat netlist, against the estimates that the
schematic carried.

| Net | Estimate (fF) | Extracted (fF) | Largest parts (fF) |
|---|---|---|---|
| vres | 20 | 159.0 | vcm_ref 92.6, x 28.4, vgate 13.0, vdd 8.7, vss 8.0 |
| x | 10 | 88.5 | vcm_ref 41.4, vres 28.4, vss 10.1 |
| y | 5 | 23.1 | vss 8.1, x 5.1, vres 5.0 |
| vgate | 10 | 27.7 | vres 13.0, vss 7.9, tmid 2.0 |
| th | | 19.3 | vss 6.7, vdd 3.8, tl 3.2 |
| tl | | 13.7 | vss 4.4, th 3.2, hp_b 2.6 |
| vcm_ref | | 269.3 | vss 132.2 (the units' well), vres 92.6, x 41.4 |

Most of vres and x lies in the 100 units, their gate straps and drain stubs over the units' well,
and in the five x tracks that cross the rows. Each unit row's tap reaches the vcm_ref column from
its east end only, so no vcm_ref track runs along the x track. That took x from 96.5 to 88.5 fF,
and vres now sees more of x. vgate sees 0.06 fF of hp_sel and 0.11 fF of settle, and vres
0.14 fF and 0.49 fF.

## Results

`signoff run signoff/bear_core.toml -j 2` on 2026-12-25 ends in SIGNOFF PASS, with no DRC
violation in either the KLayout deck or Magic's full rules, and LVS matches 160 devices (after
parallel units are merged and shorted dummies dropped) and 9 ports. The wiring totals 642.0 fF.

The rows `replica_highpass_low` and `replica_highpass_high` read the high-pass corner that the
drawn cell's gate line sets, with settle low and both pseudo-resistors in the channel's Cin/Cf
network around an ideal amplifier (`signoff sim signoff/bear_core.toml replica --corner
tt,ss_cold,ff_hot --samples 0`, 2026-12-25). Their limits are those of the channel's rows
highpass_low and highpass_high.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| fhp_low_hz | 0.149 | 0.139 | 0.218 | at most 1 |
| fhp_high_hz | 21.42 | 20.48 | 23.01 | at least 10 |
| vgate_low_v | 0.937 | 0.632 | 1.291 | |
| vgate_high_v | 0.754 | 0.465 | 1.085 | |

At tt the channel's own hpf bench gives 0.148 and 21.40 Hz on the same cells, so the ideal
amplifier does not move the corner.

`signoff sim signoff/bear.toml blk_replica --corner tt,ss_cold,ff_hot --samples 0` on the
drawn cell, against the same command with `--schematic` (both 2026-12-25):

| Figure | tt, schematic | tt, drawn | ss_cold, schematic | ss_cold, drawn | ff_hot, schematic | ff_hot, drawn |
|---|---|---|---|---|---|---|
| vres_low_end_v (V) | 0.93693 | 0.93678 | 0.63229 | 0.63231 | 1.2911 | 1.2911 |
| vres_high_end_v (V) | 0.75374 | 0.75374 | 0.46460 | 0.46459 | 1.0853 | 1.0853 |
| vres_low_settle_ms | 5.30 | 6.07 | 7.29 | 25.53 | 6.34 | 7.37 |
| vgate_low_settle_ms | 5.47 | 6.35 | 50.27 | 26.16 | 6.35 | 7.44 |
| vres_high_settle_ms | 1.12 | 1.21 | 0.52 | 0.76 | 1.13 | 1.23 |

The operating point is that of the schematic, and `blk_pr` at ff_hot gives the schematic's
fhp_low_hz (0.2274) and fhp_high_hz (24.14). The low setting at ss_cold settles three to four
times more slowly, because x carries 88.5 fF of wiring against the 10 fF estimate, and x is the
diode node of the fold, which runs on 3 pA at that setting. In a copy of the ss_cold deck of the
drawing before the tap rails were cut back (x at 96.5 fF, vres settling in 28.6 ms), run by hand
in ngspice, dropping the extracted capacitors of x alone gave 10.6 ms, and dropping those of
vres alone 29.8 ms. The channel's startup row follows (below). Pairing the replica rows about
one shared x track would shorten that track further, which was not tried.

## In the channel

`signoff sim signoff/bear.toml BENCH --corner tt --samples 0` for ac, hpf, settle and startup,
first with the mirror and the replica from their schematics and then extracted, and startup also
at ss_cold and ff_hot (all 2026-12-25):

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

vres is the last signal to settle in every startup run above. The startup row (at most 50 ms)
keeps 25 ms of margin at ss_cold.
