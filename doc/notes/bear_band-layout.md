# bear_band: layout

## Floorplan

The band-limiting capacitors are drawn by the Magic script `layout/bear_band.tcl` from the kit's cap_mim_m3_1 generator and flattened into bear_band. The 18 active units are the schematic's, 9 of W=20 L=20 um on each output, in 3 rows of 6. A ring of 22 dummies goes around them, so the array is 5 rows by 8 columns:

```
D D D D D D D D
D P N N P P N D
D N P P N N P D
D P N N P P N D
D D D D D D D D
```

P is an outp unit, N an outn unit and D a dummy. The top plate (metal4 over capm) of every active unit is on outp or outn and the bottom plate (metal3) on vss, as the schematic has it (c0 on the output, c1 on vss). Each dummy has its top plate tied to its own bottom contact strip, so both plates are on vss.

The dummies are 8 um deep instead of 20 um (20 x 8 um in the top and bottom rows, 8 x 20 um in the side columns, 8 x 8 um at the corners). A dummy only has to repeat the edge that an outer unit would see from an active neighbour: the same capm gap, the same bottom contact strip on the west and the same metal3 around it. Full 20 um dummies would have added about 6900 um2.

The pitch is 22.0 um across and 23.0 um up. Across, the generator's bottom contact strip (metal4, 1.16 to 1.64 um east of capm) has to stay 0.4 um from the next top plate, which leaves 0.555 um at a 2.0 um capm gap. Up, the 3.0 um gap holds one 1.6 um metal4 stripe, 0.56 um from the contact strips.

Every bottom plate is on vss, so the metal3 plates are filled into one plane that also covers the tap ring and the south strap. The metal3 around each capm is then its own plate, and the 1.34 um of capm.11 that sets the pitch in bear_caps and bear_cmfb (the note "bear_cmfb layout: MIM pitch too small for capm.11") does not apply here.

The cell is 165.6 by 99.1 um (16418 um2). The p+ tap ring (li, metal1 and metal2 with contacts and via1 and via2 to the plane) runs 2.3 to 3.5 um outside the capm of the ring, and the buses of the top plates lie west of it.

## Matching

All 40 units have the same orientation, so every unit has its bottom contact strip on the east and the strip of its western neighbour on the west. Every active unit has a unit on all four sides at the same spacing.

Turned by 180 degrees about the array centre, the pattern maps each outp unit on an outn unit, and the stripes map onto the other net's stripes. Mirrored top to bottom, it maps onto itself. The two sides therefore have the same mix of neighbours and the same centroid in y. Across, the centroids are 2.44 um apart (a ninth of the pitch). Nine units a side on six columns cannot share the centroid exactly, because the column numbers of each side would have to add up to 22.5. A checkerboard would have put them a third of a pitch apart.

## Wiring

| Net | Route |
|---|---|
| outp | metal4 stripes in the gaps above the bottom active row and above the top active row, to a metal5 bus west of the tap ring over via4; the top stripe runs on to its pad at the west edge |
| outn | metal4 stripes in the gaps below the bottom active row and above the middle row, under the outp bus to a metal4 bus at the west edge |
| vss | bottom plates as one metal3 plane, dummy top plates tied to their contact strips, p+ tap ring, south strap on metal3 |

Each active unit reaches the stripe of its own net through a 4 um metal4 tab across its north or south edge, so no via4 lands on the capm contact (the note "bear_caps: via4 on the capm contact was lost") and no stripe runs over a top plate of the other side (the note "bear_caps: the first top-plate stripes coupled xp to xn"). Every stripe runs from the west buses to 1 um past the capm of the last active column. The only crossing of outp and outn is the outp bus over the middle outn stripe, 2.0 by 1.6 um from metal5 to metal4.

## Ports

Coordinates are in the cell's own frame, in um.

| Port | Layer | Edge | x | y |
|---|---|---|---|---|
| outp | metal3 (via3 to its metal4 stripe) | west, upper half | 0 to 2.0 | 84.0 to 88.0 |
| outn | metal3 (via3 to its metal4 bus) | west, lower half | 0 to 2.0 | 16.2 to 20.2 |
| vss | metal3 strap | south | 0 to 165.5 | 0 to 4.0 |

## Extracted capacitance

From `signoff extract signoff/bear_core.toml bear_band` on 2026-12-25 (Magic, capacitance only). LVS finds the 18 active units and 22 dummies.

| Coupling | outp (fF) | outn (fF) |
|---|---|---|
| output to vss, wiring | 430.29 | 429.47 |
| outp to outn | 23.57 | 23.57 |

About 323 fF of each output's wiring to vss is Magic's coupling from the top plate's metal4 to the metal3 plate under the capm, 35.8 fF for a lone 20 x 20 um unit extracted the same way in a scratch Magic run. The capm between the two sits at the top plate's potential, so this part is probably counted twice with the kit's device value, and the extraction is on the high side by about 4 %. We keep it as the sign-off flow extracts it. The remaining 107 fF a side is the stripes, tabs, buses and pads.

`signoff sim signoff/bear_core.toml band --corner tt,ss_cold,ff_hot --samples 0 --out build/dev/band` (2026-12-25) drives both outputs in opposite phase at 1 kHz on the extracted cell, so the coupling between them counts twice:

| Corner | outp (pF) | outn (pF) | outp less outn (fF) |
|---|---|---|---|
| tt | 7.78583 | 7.78501 | 0.82 |
| ss_cold | 8.70331 | 8.70249 | 0.82 |
| ff_hot | 6.92071 | 6.91989 | 0.82 |

The sides differ by 0.011 %. The difference is the west routing, where the lower outp stripe ends 4.5 um short of the edge on its bus and the two buses lie on different layers. The row band_capacitance holds them between 5.3 and 9.8 pF. The 9 units alone are 7.31 pF at tt, so the drawn array adds 0.48 pF a side (6.5 %).

## Results

`signoff run signoff/bear_core.toml --only drc,lvs,pex -v` on 2026-12-25: no violation in the kit's KLayout deck or in Magic's full rules, 40 devices and 3 ports match, 16418 um2 and 883.3 fF of wiring. No mismatch or gradient simulation was made on the array.

The channel benches at tt with bear_band extracted against the same benches with the band as 18 MIM lines in the channel (`signoff sim signoff/bear.toml BENCH --corner tt --samples 0`, 2026-12-25):

| Figure | Before | After |
|---|---|---|
| ac.gain_db | 33.757 | 33.754 |
| ac.flp_khz | 11.937 | 11.420 |
| ac.flp_khz, iref 80 and 120 nA | 9.829, 14.025 | 9.389, 13.391 |
| noise.vin_uvrms | 4.4671 | 4.4671 |
| noise.vin_eeg_uvrms | 2.0427 | 2.0427 |
| stability.dm_pm_deg | 92.366 | 92.308 |
| stability.cm_pm_deg | 75.914 | 76.754 |
| stability.dm_settle_pm_deg | 110.60 | 110.37 |
| stability.cm_settle_pm_deg | 95.641 | 96.42 |
| stability.dm_aol_db | 71.052 | 71.051 |
| model.flp_transistor_khz | 11.937 | 11.419 |
| model.flp_model_khz | 11.882 | 11.391 |
| model.noise_model_uvrms | 4.597 | 4.597 |
| model.noise_error_pct | 2.909 | 2.909 |

The low-pass corner falls by 4.3 % with the extra 0.48 pF a side at tt. In `signoff run signoff/bear.toml` of 2026-12-25, with every leaf extracted, the worst sample of lowpass_iref (ss_hot, 80 nA) is 7.32 kHz against its 7 kHz limit, down from 7.53 kHz with the schematic array.
