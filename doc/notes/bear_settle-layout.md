# bear_settle: layout

The settle switch is drawn by `layout/bear_settle.tcl`, which `make layout` runs in Magic. The
script places the kit's generators for the two switches and the inverter, wires them with
explicit rectangles, flattens the result into one cell and labels the five ports on metal2 in
the schematic's order. mid and settle_b carry labels of their own on metal1.

## Floorplan

The cell is 9.70 um wide and 5.93 um tall (57.5 um2), and the vertical line through mid
(x = 4.85 um) is its axis.

| Band | Contents | Well |
|---|---|---|
| North | MSP west of the axis and MSN east of it, gate pads below, each with its n tap at the outer end and the output stub above | one each, on outp and on outn, 1.30 um apart |
| Middle | the settle_b line from the inverter drains up the axis to the strap under the switch gates | |
| South | MIN west of the axis with its p tap to vss, MIP east of it with its n tap to vdd, gates joined under them | MIP's well on vdd |
| Straps | vss (west), settle (middle) and vdd (east) on metal2 along the south edge | |

## Matching

- MSP and MSN are the same unit (W=0.42 L=0.5, one finger) placed as mirror images about the
  axis. Each well, tap, outer contact, port stub and gate pad has its image on the other side.
- mid is one metal1 strip between the two inner contacts across the well gap, and the settle_b
  strap runs under both gate pads at the same distance from mid.
- The inverter is not mirrored, so MIN lies under MSP and MIP under MSN. The extraction gives
  outp 0.812 fF to vss, and outn 0.777 fF to vss plus 0.036 fF to vdd, so both outputs see
  0.81 fF to AC ground.
- As in the other drawn cells, no bench sees well edges or diffusion edges (sa = sb = 0 and no
  well-proximity parameters), so they are matched by drawing only.

Each switch well has its own contacted n tap, tied on metal1 to its output as the schematic ties
it. The p tap beside MIN is the cell's substrate tap, tied to vss.

Each output rises on metal2 from its tap to a stub 0.64 um above the wells, so no well comes
closer than 0.64 um to an edge of the cell, half the 1.27 um well spacing. The switch wells keep
1.62 um from the west and east edges and MIP's well 0.94 um from the south edge.

## Ports

In the cell's own frame (origin at the south-west corner):

| Port | Layer | Edge | x (um) | y (um) |
|---|---|---|---|---|
| vdd | metal2 | south | 6.15 to 9.70 | 0 to 0.80 |
| vss | metal2 | south | 0 to 3.55 | 0 to 0.80 |
| settle | metal2 | south | 3.85 to 5.85 | 0 to 0.40 |
| outp | metal2 | west | 0 to 2.00 | 5.63 to 5.93 |
| outn | metal2 | east | 7.70 to 9.70 | 5.63 to 5.93 |

## Extracted capacitance

Run: `signoff extract signoff/bear_core.toml bear_pseudores bear_settle` (2026-12-25), capacitance
only. The total wiring is 5.13 fF (pex figure of `signoff run signoff/bear_core.toml`, same day,
which ends in SIGNOFF PASS).

| Net | Total (fF) | Largest parts (fF) |
|---|---|---|
| mid | 0.57 | settle_b 0.29, vss 0.15, outp 0.063, outn 0.063 |
| outp | 1.04 | vss 0.81, settle_b 0.14 |
| outn | 1.04 | vss 0.78, settle_b 0.14, vdd 0.04 |
| settle_b | 1.56 | vss 0.61, mid 0.29, vdd 0.21 |

The schematic's estimates were 0.5 fF on mid and 5 fF on settle_b.

## Results

`signoff sim signoff/bear_core.toml settle --corner tt,ss_cold,ff_hot` on the extraction and with
`--schematic` (2026-12-25):

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| ron_mohm, extracted | 0.1200 | 0.3632 | 0.0697 | at most 1.6 |
| ron_mohm, schematic | 0.1233 | 0.3665 | 0.0730 | |

The extraction reads 0.9 to 4.6 % lower because Magic does not write nrd and nrs, which the
schematic sets to 0.69 squares. A copy of the schematic's tt deck without them gave 0.11995 MOhm,
the extracted value.

Channel benches at tt with both new cells extracted, against both on their schematics with wire
load estimates at revision b71da4a (`signoff sim signoff/bear.toml BENCH --corner tt --samples 0`,
2026-12-25):

| Figure | Before | After |
|---|---|---|
| stability dm_settle_peak_db | 8.963 | 8.723 |
| stability dm_settle_pm_deg | 110.60 | 111.31 |
| stability cm_settle_pm_deg | 95.64 | 95.78 |
| stability dm_pm_deg | 92.366 | 92.366 |
| stability cm_pm_deg | 75.914 | 75.912 |
| settle settled_ms | 1.3759 | 1.3807 |
| settle settle_margin | 3.634 | 3.621 |

The settle-high loop gain falls by 0.24 dB, which is the 2.7 % lower on-resistance at tt. The
other corners were not run on the drawn cell.
