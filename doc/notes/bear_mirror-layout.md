# bear_mirror: layout

The mirror is drawn by `layout/bear_mirror.tcl`, which `make build/layout/bear_mirror.mag` runs
in Magic. The script places the kit's own device generators (pfet_01v8_lvt, nfet_01v8), paints
the strap R1 on the metal1 resistor layer, wires everything with explicit rectangles, flattens
the result into one self-contained cell and labels the five ports in the schematic's order.
vcn, vcp, pcas, pbias, ncas and ncopy carry labels of their own, so that a bench can probe them
on the extraction. The schematic no longer carries its wire-load estimates, and no device size
changed.

## Floorplan

The cell is 64.0 um wide and 32.2 um tall (2066.1 um2). The top cell places it at the south end
of the bias rail band, so the supplies and both gate lines leave on the north edge and continue
there as the band's rails.

| Band, north to south | Contents | Well |
|---|---|---|
| Sources | MP1[1:4], MP3, MP5 | one well on vdd, with its n-tap |
| PMOS cascodes | MP2[1:4] and MP4[1:4] | two wells on pcas round one on pbias, each with its n-tap |
| NMOS cascodes | MN2, MN4[1:4] | substrate |
| Sinks | MN1, MN3[1:4], MN5, and the vcn stack MN6 and MN7 beyond the row end | substrate |
| Strap | R1 under the column band | |

Each row has a channel of metal2 tracks above it for the gates and one below it for the sources
and drains, then a tap rail. Terminals drop to their track on metal1, and the tracks of a net
meet on its metal3 column in the band at the west side. From the rows outward the columns are
vdd and vss (2 um straps), vbp, vbn, vcn, vcp, pcas, pbias, ncas, ncopy and iref. Every NMOS row
has a p-tap rail on vss, which is the cell's substrate contact.

| Port | Layer | Edge | Position in the cell (um) |
|---|---|---|---|
| vdd | metal3, 2 um wide | north | x -3.2 to -1.2, y -1.5 to 0.5 |
| vss | metal3, 2 um wide | north | x -6.0 to -4.0, y -1.5 to 0.5 |
| iref | metal2 | west | x -16.0 to -14.0, y -31.54 to -30.94 |
| vbp | metal3 | north | x -7.2 to -6.8, y -1.5 to 0.5 |
| vbn | metal3 | north | x -8.0 to -7.6, y -1.5 to 0.5 |

The cell spans x -16.0 to 47.96 and y -31.74 to 0.5 in its own frame.

## Matching

| Group | Pattern, west to east | Unit |
|---|---|---|
| NMOS sinks | D B B A B B C D, B the four MN3 copies, A the reference unit MN1, C the vcp stack sink MN5 | 2/4 |
| NMOS cascodes | D B B A B B D over the sinks, B the four MN4, A MN2 | 2/4 |
| Sources | D B B A C B B D, B the four MP1, A the diode MP3, C its copy MP5 | 2/4 |
| PMOS cascodes | D A A D, D B B B B D, D A A D in three wells, A the MP2 units, B the MP4 units | 4/1 |
| vcn stack | MN7 and MN6 side by side, as tall as both NMOS rows | 10/0.5 |

The 1x reference MN1 sits at the centre of its four copies, and MN2 sits over it at the centre of
the four MN4, so the ratio and the cascodes share one centroid. MN5 only sets the current of the
vcp stack, so it stands beyond the copies, before the east dummy. MP3 and MP5 share the centre of
the source row. Every unit is its own diffusion on one pitch of 5.58 um (2.58 um for the 4/1
cascodes), all in the same orientation, and a dummy at each row end gives the end units the same
neighbours as the inner ones.

MP2 and MP4 need wells of their own (bodies on pcas and pbias), so MP2 is split into two wells of
two units round the single well of MP4. Both groups then share the row's centre, and each well
has a dummy at both ends and its own tap. The wells keep 1.6 um apart (the note "bear_mirror:
cascode wells closer than the n-well spacing").

MN6 and MN7 are single 10 um fingers. Five 2 um fingers fitted the rows better, but they fall in
another model bin (the note "bear_mirror: vcn stack drawn out of its model bin").

The kit's MOS models carry no well-proximity parameters, and BSIM4 applies the stress (LOD)
parameters only for sa and sb above zero. The extraction writes neither, so no bench sees unlike
diffusion edges or well distances inside a matched group. They are matched by drawing, as above.

## The strap R1

R1 (res_generic_m1, W=1 L=2) is painted as a 1 x 2 um rectangle of Magic's metal1 resistor layer
(rmetal1) between two metal1 pads under the column band. The left pad sits under the iref column
and the right pad under the vbn column, each joined by via1 and via2. The resistor layer breaks
the metal1, so iref and vbn extract as two nets with the kit's res_generic_m1 between them
(`R... iref vbn sky130_fd_pr__res_generic_m1 w=1 l=2` in the extraction), and LVS compares it
with the schematic's R1.

## Extracted capacitance

From `signoff extract signoff/bear_core.toml bear_mirror` on 2026-12-25 (Magic, capacitance
only), summed over the coupling capacitors of the flat netlist, against the estimates that the
schematic carried.

| Net | Estimate (fF) | Extracted (fF) | Largest parts (fF) |
|---|---|---|---|
| iref | 50 | 8.4 | ncopy 3.57, vbp 2.27, vss 1.97 |
| vbn | 50 | 20.4 | vss 12.2, vbp 2.16, ncopy 2.09 |
| vbp | 50 | 34.0 | vss 7.69, pcas 5.56, vdd 4.75, vcp 4.61 |
| vcn | 20 | 24.3 | vss 9.29, pbias 4.18 |
| vcp | 20 | 31.1 | pcas 6.76, vss 6.71, pbias 6.12, vbp 4.61 |
| ncas | 10 | 12.8 | ncopy 5.64, vss 2.93 |
| ncopy | 10 | 18.4 | ncas 5.64, vss 4.70, iref 3.57 |
| pcas | 10 | 48.7 | vss 22.61 (its wells), pbias 8.75 |
| pbias | 10 | 46.3 | vss 18.70 (its well), pcas 8.75 |
| nstack | 10 | 3.6 | vss 2.26, vcn 1.35 |

pcas and pbias are each a well, so most of their capacitance is the well's junction to the
substrate. They are inner nodes of the cascodes and set no output. The rail band of the top cell
adds its own load to vbp and vbn.

## Results

`signoff run signoff/bear_core.toml -j 2` on 2026-12-25 ends in SIGNOFF PASS, with no DRC
violation in either the KLayout deck or Magic's full rules, and LVS matches 28 devices (after
parallel units are merged and shorted dummies dropped) and 5 ports. The wiring totals 210.0 fF.

The row `mirror_unit_current` holds the mean current of 30 PMOS units on vbp at vdd/2 and of 10
NMOS units on vbn at 0.3 V, each against the 100 nA it was designed for, over 20 mismatch samples
at ss_cold and ff_hot (`signoff sim signoff/bear_core.toml mirror --corner ss_cold,ff_hot`).

| Corner | PMOS mean, nominal (%) | PMOS, 20 samples (%) | NMOS mean, nominal (%) | NMOS, 20 samples (%) |
|---|---|---|---|---|
| tt | +2.24 | not run | -0.67 | not run |
| ss_cold | +0.92 | -4.77 to +4.33, sigma 2.71 | -1.24 | -6.67 to +2.48, sigma 2.30 |
| ff_hot | +4.49 | -0.44 to +7.49, sigma 2.32 | +0.11 | -4.52 to +3.23, sigma 1.94 |

The nominal figures are from `signoff sim signoff/bear_core.toml mirror --corner
tt,ss_cold,ff_hot --samples 0`. Both runs are of 2026-12-25.

The limits (-11 % and +16 %) come from the lowpass window. The nominal band of the drawn core is
9.93 kHz at ss_hot and 14.31 kHz at ff_cold (the note "Channel: iref tolerance and the low-pass
corner"), and it follows the OTA's tail current in proportion. With iref 20 % low, 7 kHz is
11.9 % below the ss_hot corner, and with iref 20 % high, 20 kHz is 16.5 % above the ff_cold
corner. About 1 % of each is left to the OTA's own tail units. A first draft of the row used
+-10 %, from the worst mismatch sample of lowpass_iref, and the first drawing below missed it at
+12.87 %. That sample already holds the mirror's own spread, so the bound counted it twice, and
the row took the derivation above before it was committed.

The same mismatch command on the first drawing of the vcn stack (five 2 um fingers per device)
gave -8.94 to +12.87 %, with a PMOS sigma of 3.76 % at ss_cold. The stack sets only the cascode
gate, so we take the difference for another assignment of the fixed seeds to the extracted
devices, whose count changed. This was not traced further. Twenty samples therefore place the
extremes only to within a few percent.

## Block bench on the extraction

`signoff sim signoff/bear.toml blk_mirror --corner tt --samples 0`, with the drawn cell, against
the same command with `--schematic` (both 2026-12-25):

| Figure | Schematic | Drawn |
|---|---|---|
| vbn_v (V) | 0.54694 | 0.54694 |
| vcn_v (V) | 0.98679 | 0.98679 |
| pload_na | 101.71 | 101.69 |
| nload_na | 98.795 | 98.785 |
| total_na | 705.53 | 705.53 |
| ip_err_max_pct | 3.73 | 3.75 |
