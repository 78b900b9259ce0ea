# bear_caps: layout

## Floorplan

The array is drawn by the Magic script `layout/bear_caps.tcl` from 288 cap_mim_m3_1 units of W=10 L=10 um, placed with the kit's generator and flattened into bear_caps. It is 12 rows by 24 columns. The outer ring holds 68 dummies. Inside it, the two centre columns hold the four Cf units in the middle two rows and 16 dummies above and below them, and the remaining 10 by 20 units hold Cin+ and Cin- as a checkerboard. The unit counts are those of the schematic (CDUM[1:84] is unchanged), but the 16 inner dummies form a centre column instead of the four dummy quads of the first plan.

```
D D D D D D D D D D D D D D D D D D D D D D D D
D B A B A B A B A B A D D B A B A B A B A B A D
D A B A B A B A B A B D D A B A B A B A B A B D
D B A B A B A B A B A D D B A B A B A B A B A D
D A B A B A B A B A B D D A B A B A B A B A B D
D B A B A B A B A B A N P B A B A B A B A B A D
D A B A B A B A B A B P N A B A B A B A B A B D
D B A B A B A B A B A D D B A B A B A B A B A D
D A B A B A B A B A B D D A B A B A B A B A B D
D B A B A B A B A B A D D B A B A B A B A B A D
D A B A B A B A B A B D D A B A B A B A B A B D
D D D D D D D D D D D D D D D D D D D D D D D D
```

A is Cin+ (xp over inp), B is Cin- (xn over inn), P is Cf+ (xp over outn), N is Cf- (xn over outp) and D is a dummy with both plates on vss.

The unit pitch is 13.1 um across and 11.6 um up. Across, it is set by the generator's bottom-plate contact on the right of each unit, whose metal3 must stay 1.34 um from the next unit's capm (capm.11). Up, it leaves a 2 um gap between top plates for one metal5 stripe. The right half is the mirror image of the left, so both centre columns face each other with their bottom contacts, 12.4 um apart. The gap between the two middle rows is 14.8 um wide because it holds two stripes.

## Matching

The checkerboard puts the centroid of each Cin side on the array centre and spreads each side over the whole area, so a linear gradient in either direction cancels and a curved one is averaged over both sides alike. The two centre columns that were taken out hold equal numbers of A and B positions placed symmetrically about the centre, so the centroids stay there. Cf is a cross-coupled quad on the same centre. Every active unit has a unit on all four sides, either active or dummy.

## Wiring

| Net | Route |
|---|---|
| xp | metal5 stripes in the row gaps to a metal5 bus on the left |
| xn | metal5 stripes in the row gaps to a metal5 bus on the right |
| inp | a metal2 line under every Cin column, via2 to each Cin+ bottom plate, down to a metal3 bus below the array |
| inn | the same for Cin-, up to a metal3 bus above the array |
| outn, outp | metal2 lines under the centre dummy columns, out at the bottom and top edges |
| vss | dummy plates joined on metal4, straps left and right, p-tap ring (li and metal1) around the array |

Each row gap carries one stripe, xp and xn alternating, and the centre gap carries one of each, so both nets have six stripes of the same length. A unit reaches the stripe of its own net through a metal4 tab and via4 on the edge of its top plate. No stripe runs over a top plate of the other side. The metal2 lines run under the metal3 of the bottom plates, beside their contact strips, where the top plates cannot see them. The top-plate buses are on the left and right and the bottom-plate buses at the bottom and top, so xp and xn never run beside inp or inn. Both stripes and lines cross only at right angles, two or more layers apart.

## Results

From `signoff run signoff/bear_core.toml --only drc,lvs,pex -v` on the drawn layout, bear_caps is clean in both DRC decks, its 288 devices and 7 ports match in LVS, and its area is 52096 um^2 (about 328 by 159 um) with 4269 fF of extracted wiring. The area is above the 0.038 to 0.041 mm^2 estimated for the schematic because of the wider pitch across and the buses around the array.

Couplings from `signoff extract signoff/bear_core.toml bear_caps` (Magic, capacitance only, drawn layout):

| Coupling | Cin+ / Cf+ side (fF) | Cin- / Cf- side (fF) |
|---|---|---|
| input to own top plate (inp-xp, inn-xn) | 991.4 | 991.4 |
| input to other top plate (inp-xn, inn-xp) | 80.2 | 80.1 |
| output to own top plate (outn-xp, outp-xn) | 19.96 | 19.97 |
| output to other top plate (outp-xp, outn-xn) | 0.78 | 0.78 |
| top plate to vss | 201.8 | 201.8 |
| input to vss | 403.3 | 403.3 |
| output to vss | 25.2 | 25.9 |

xp to xn is 265.5 fF and inp to inn is 547.7 fF. The coupling of about 9.9 fF a unit between top and bottom plate is the same for Cin and Cf units, so it scales both. In differential use the cross terms subtract, and the extracted values give a Cin/Cf of 49.9.

`signoff sim signoff/bear_core.toml caps --corner tt -j 2 --out build/sim` on the extracted layout gives 33.9932 dB on the Cin+ side and 33.9931 dB on the Cin- side (limits 32 to 36 dB). That bench drives both inputs in phase, so the cross terms add there. `signoff run signoff/bear_core.toml` (2026-12-24) gives 33.992 to 33.995 dB over its three corners. No mismatch or gradient simulation was made on the array.
