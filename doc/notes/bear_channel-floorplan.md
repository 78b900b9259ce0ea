# bear_channel: floorplan

## Tile

The top cell bear_channel is drawn by `layout/bear_channel.tcl`. It places the eight drawn leaves as subcells, read from `build/layout`, and wires them with explicit paths. The script reads each leaf's port rectangles from its `.mag`, so the paths follow the leaves' own pins. The tile is 605.0 by 600.0 um (363,000 um2), with its origin at the south-west corner.

The electrode inputs enter on the south edge, and the outputs leave on the north edge towards the multiplexed ADC. vdd, vbp, vbn and vss run west to east across the whole tile as metal4 rails, so channels abut side by side, and the channel pitch in an array is the tile's width, 605 um. The mirror sits under the west end of the rails.

| Block | Instance | Place (x, y in um) | Size (um) |
|---|---|---|---|
| Cin/Cf array | xcaps | 26.3 to 354.3, 26.0 to 184.8 | 328 x 159 |
| pseudo-resistors | xprp, xprn | 176.1 to 185.6 and 195.0 to 204.5, from 253.0 | 9.5 x 5.3 each |
| replica | xreplica | 285.0 to 370.4, 189.4 to 258.3 | 85 x 69 |
| OTA | xota | 145.3 to 235.3, 275.1 to 542.5 | 90 x 267 |
| CMFB | xcmfb | 280.0 to 599.1, 329.3 to 542.5 | 319 x 213 |
| band capacitors | xband | 415.0 to 580.5, 200.0 to 299.0 | 166 x 99 |
| settle switch | xsettle | 185.5 to 195.2, 556.0 to 561.9 | 9.7 x 5.9 |
| mirror | xmirror | 4.0 to 68.0, 540.3 to 572.5 | 64 x 32 |

| Rail | Layer | Centre y (um) | Width (um) |
|---|---|---|---|
| vss | metal4 | 576.0 | 4.0 |
| vbn | metal4 | 581.2 | 1.6 |
| vbp | metal4 | 585.2 | 1.6 |
| vdd | metal4 | 590.0 | 4.0 |

| Port | Layer | Edge | x (um) |
|---|---|---|---|
| vdd, vss | metal4 | the whole rail, west to east | 0 to 605 |
| inp | metal3 | south | 60.0 |
| inn | metal3 | south | 4.0 |
| outn | metal5 | north | 240.0 |
| outp | metal5 | north | 243.2 |
| hp_sel | metal5 | north | 265.6 |
| settle | metal5 | north | 268.8 |
| iref | metal5 | north | 1.5 |

## Quiet region

The Cin/Cf array, xp and xn, both pseudo-resistors, Cf (inside the array), the replica and its settle switch share one region in the south half of the tile. A contacted substrate ring on vss (p+ diffusion, local interconnect and metal1, 1.2 um wide, from 12 to 400 um across and 12 to 268 um up) surrounds it, so every net crosses the ring on metal2 or above. The ring meets vss at the vss track of the channel, at the OTA's west vss line and at the array's tap strap.

The OTA stands on the array's centre line (x = 190.3 um), so xp and xn run from the array's metal5 buses at its two sides to the OTA's gate lines on paths of equal length: up the side of the array, along y = 196 um on metal4 and up the centre line on metal5, 3.4 um apart. The two pseudo-resistors face each other across that centre line, the one on xp mirrored, with their inputs and gates on the inner edges and their outputs on the outer edges. Their gate line leaves the pair's centre on metal3 and runs about 120 um to the replica's gate pin, east of the channel tracks. The replica's hp_sel and settle pins are at its south-east corner, about 100 um from the end of the gate line and 160 um from the pair. Their tracks leave the channel above the ring and come down inside its east side, 15 um east of the replica, so they cross neither the gate line nor xp and xn (0.06 and 0.11 fF to the gate line). The outputs reach the pair on two metal4 lines above it.

The array's outp leaves its top and joins its track. The array's outn leaves its bottom and runs round the east side of the ring, outside it, to its track.

## Wiring

Top-level wiring runs horizontally on metal4 and vertically on metal5. The OTA fills both of its sides with its own metal4 lines, so its nets leave on metal5 over the cell and drop to metal4 just east of it. Every net between the OTA, the CMFB, the rails and the quiet region then has one metal5 track in the 40 um channel between the OTA and the CMFB (outn, outp, vdd, vbp, vbn, vcm_ref, vsink, vss, hp_sel and settle, west to east, 3.2 um apart). The CMFB brings each net out on a metal3 column along its west edge, which is tapped at its own height. The replica's bias lines cross over the cell on metal4, which it does not use.

## Top-level wiring capacitance

`doc/top_wiring.py` (`make top_wiring`) subtracts each leaf's own extraction from the flat extraction of the top cell, so what is left is the top-level wiring. Run on 2026-12-25 after `signoff extract` of every leaf and of bear_channel:

| Net | Top-level wiring (fF) | To vss (fF) | To its partner (fF) |
|---|---|---|---|
| inp | 2.8 | 2.8 | 0.0 |
| inn | 23.7 | 23.3 | 0.0 |
| xp | 49.4 | 25.5 | 15.5 |
| xn | 49.8 | 24.0 | 15.5 |
| outp | 118.5 | 46.3 | 33.8 |
| outn | 151.5 | 97.4 | 33.8 |
| vgate | 14.1 | 13.2 | |

- xp and xn differ by 0.4 fF of about 20 pF each, and no top-level net couples more than 1.7 fF to either (vsink to xp). hp_sel and settle couple 0.14 and 0.24 fF to xn and nothing to xp.
- outn carries 33 fF more than outp, from its path round the ring, against 7.8 pF of band capacitance and the 1 pF ADC load a side.
- inn carries 21 fF more than inp, because it runs up the west edge to its bus. With the 20 and 22 kOhm electrode leads this is a pole near 300 MHz.
- vgate carries 14.1 fF, against the 20 fF that the schematic used to estimate.

## Rows on the drawn channel

`signoff run signoff/bear_channel.toml` on 2026-12-25 ends in SIGNOFF PASS: DRC finds nothing, LVS matches 679 devices and 9 ports, the abstract passes the `lef` check, and the rows run on the extraction of the whole tile (10,672 fF of wiring), top-level wiring included:

| Row | Limit | Worst (corner) |
|---|---|---|
| channel_gain | 32 to 36 dB | 33.67 dB (ff_hot) |
| channel_lowpass | 7 to 20 kHz | 9.36 kHz (ss_hot) |
| channel_noise | at most 8 uVrms | 4.88 uVrms (ff_hot) |
| channel_highpass_low | at most 1 Hz | 0.185 Hz (ff_hot) |
| channel_highpass_high | at least 10 Hz | 18.9 Hz (ss_hot) |

The planted fault gate_line_cut, the gate line stopped 20 um short of the replica, is caught by LVS. The rows of `signoff/bear.toml` simulate the extracted leaves joined by ideal nets, so the top-level wiring reaches only these rows.

## Pitch and array

The width is set by the Cin/Cf array and the CMFB side by side (328 and 319 um). The leaves take 169,000 um2 of the 363,000, and the rest is routing channel and empty corners: west of the OTA, and south-east below the band capacitors. Stacking the CMFB above the array would bring the pitch to about 400 um at about the same area, at the cost of longer paths from the CMFB to the OTA's outputs. That was not drawn.

Every tile carries its own mirror, replica and settle switch. Tiles that abut join vdd, vss, vbp and vbn, so the mirrors of an array run in parallel on one pair of bias rails, and settle and vres stay local to each tile. An array that keeps the mirror in one tile only needs a tile variant without it, whose vbp and vbn then become ports. The port table of this channel has neither, so that variant is not drawn.
