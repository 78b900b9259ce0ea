# bear_pseudores: layout

The pseudo-resistor side is drawn by `layout/bear_pseudores.tcl`, which `make layout` runs in
Magic. The script places the kit's pfet_01v8_lvt generator twice, wires the devices with
explicit rectangles, flattens the result into one cell and labels the five ports on metal2 in
the schematic's order. mid carries a label of its own on metal1.

## Floorplan

The cell is 9.50 um wide and 5.25 um tall (49.9 um2). It holds two rows over a vdd strap.

| Row | Contents | Well |
|---|---|---|
| North | M2 and M1 as the two fingers of one diffusion, in, M2, mid, M1, out from west to east, gate pads on top and strapped on metal1, with the gate stub above them | on out, n tap east of the out contact |
| South | the junction dummy M3, in on its west contact and cross on its east contact, gate pad below | on cross, n tap east of the cross contact |
| Strap | vdd on metal2 along the whole south edge, with M3's gate dropped onto it | |

The two wells are 1.27 um apart. The in contacts of M2 and M3 lie on the same x and are joined
by one metal1 strip across the gap, which also carries the via to the in port.

## Matching

- M1 and M2 share the mid diffusion, so the pair is a mirror image about mid with one inner
  contact, and both fingers have the same orientation and the same neighbours.
- M3 is the same unit (W=0.42 L=2, one finger) in the same orientation. Its in diffusion is an
  end diffusion of 0.29 by 0.42 um with one contact, like that of M2, and the extraction gives
  both ad = 0.1218 um2 and pd = 1.42 um. Each sits 0.4 um inside its well's west edge and 0.4 um
  from the well edge on the gap side.
- The kit's MOS models carry no well-proximity effect, and the extraction writes sa = sb = 0, so
  no bench sees the well edges. They are matched by drawing only.

Sharing the mid diffusion halves its junction to the well on out (ad = 0.0609 um2 a side in the
extraction, against 0.1218 in the schematic). That junction shunts M1, so at ff_hot the drawn
cell conducts less at the low setting than the schematic (table below). A copy of the
schematic's ff_hot deck with the mid junctions set to the drawn values gave 0.741 pS, against
0.744 pS extracted. The schematic keeps the symbol's values, because LVS does not compare them.

## Wells and taps

Each well has its own contacted n tap, tied on metal1 to the contact that the schematic puts the
well on (out for the pair, cross for the dummy). The cell has no vss port, so it has no
substrate tap, because an unported tap would be an extra net in LVS. The substrate beside it
must be tapped by the top cell's contacted guard ring around the quiet region.

No well comes closer than 0.64 um to an edge of the cell, half the 1.27 um well spacing, so the
cell can abut any cell that keeps the same margin. The distances are:

| Edge | Well on out (um) | Well on cross (um) |
|---|---|---|
| West | 1.455 | 1.455 |
| East | 1.675 | 3.965 |
| North | 0.67 | 3.26 |
| South | 3.26 | 0.67 |

## Ports

Every port is a metal2 stub that ends on the cell edge, in the cell's own frame (origin at the
south-west corner).

| Port | Layer | Edge | x (um) | y (um) |
|---|---|---|---|---|
| out | metal2 | east | 7.50 to 9.50 | 3.72 to 4.02 |
| in | metal2 | west | 0 to 2.00 | 2.475 to 2.775 |
| gate | metal2 | west | 0 to 2.00 | 4.92 to 5.22 |
| cross | metal2 | east | 7.50 to 9.50 | 1.23 to 1.53 |
| vdd | metal2 | south | 0 to 9.50 | 0 to 0.80 |

The channel's two sides xprp and xprn are the same cell, with xprn placed as the mirror image of
xprp about the channel's axis. Everything that sets a side's balance (the devices, both wells,
their taps and the port stubs) lies inside the cell, so the mirror copy carries the same loads on
the same nets. The in node is kept short, one metal1 strip and a 2.2 um metal2 stub, because it
is the OTA input (xp, xn).

## Extracted capacitance

Run: `signoff extract signoff/bear_core.toml bear_pseudores bear_settle` (2026-12-25), capacitance
only. The total wiring is 6.44 fF (pex figure of `signoff run signoff/bear_core.toml`, same day,
which ends in SIGNOFF PASS). The junctions are in the device models and not counted here.

| Net | Total (fF) | Largest parts (fF) |
|---|---|---|
| in | 0.63 | substrate 0.31, gate 0.11, vdd 0.10, cross 0.05, out 0.03 |
| mid | 0.15 | gate 0.09, out 0.03, in 0.01 |
| gate | 1.92 | substrate 1.04, out 0.53, in 0.11 |
| out | 1.94 | substrate 1.27, gate 0.53 |
| cross | 1.73 | substrate 0.88, vdd 0.67 |

The 0.5 fF estimate that the schematic carried on mid is replaced by 0.15 fF.

## Results

`signoff sim signoff/bear_core.toml pseudores --corner tt,ss_cold,ff_hot` on the extraction and
with `--schematic` (2026-12-25). The bench biases the gate line from bear_replica as the channel
does, holds in, out and cross at VDD/2 and drives out alone.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| g_low_ps, extracted | 0.406 | 0.429 | 0.744 | at most 2.26 |
| g_low_ps, schematic | 0.407 | 0.429 | 0.813 | |
| g_high_ps, extracted | 58.25 | 63.24 | 54.83 | at least 29.4 |
| g_high_ps, schematic | 58.25 | 63.24 | 54.93 | |

The channel rows that the cell affects, at tt with both new cells extracted, against the same
benches with both on their schematics and wire load estimates at revision b71da4a
(`signoff sim signoff/bear.toml BENCH --corner tt --samples 0`, 2026-12-25):

| Figure | Before | After |
|---|---|---|
| ac gain_db | 33.7565 | 33.7564 |
| ac flp_khz | 11.937 | 11.931 |
| hpf fhp_low_hz | 0.1484 | 0.1480 |
| hpf fhp_high_hz | 21.398 | 21.407 |
| thd_eeg thd_pct at 5 mVpp | 0.0608 | 0.0608 |
| thd_eeg thd_pct at 10 mVpp | 0.3735 | 0.3731 |
| thd_eeg gain_db at 10 mVpp | 33.770 | 33.774 |

The other corners of the channel were not run on the drawn cell.

## Planted fault

The dummy_well patch puts M3's well on out in the schematic. The channel's rows now simulate the
extraction, which the patch does not change, so it no longer reaches thd_eeg there. In
bear_core the fault dummy_well_lvs catches it in LVS (port out lacks one pfet_01v8_lvt body, and
cross has one more), from `signoff run signoff/bear_core.toml` on 2026-12-25.
