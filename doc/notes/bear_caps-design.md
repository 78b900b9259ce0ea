# bear_caps: first cut

## Design

The array is made of one unit, cap_mim_m3_1 of W=10 L=10 um. Cin is 100 units from inp to xp and 100 from inn to xn, and Cf is 2 units from outn to xp and 2 from outp to xn, so Cin/Cf is 50 (34.0 dB). The top plate (c0) of every active unit is on xp or xn. The bottom plate and its parasitic to the substrate therefore sit on inp, inn, outp or outn, which are driven.

| Pin | Connects to |
|---|---|
| inp, inn | bottom plates of Cin+ and Cin- |
| xp, xn | top plates of Cin and Cf, to the OTA inputs |
| outp, outn | bottom plates of Cf- and Cf+ (outn feeds xp, outp feeds xn) |
| vss | both plates of the 84 dummies |

The layout plan is common centroid. The units form 55 cross-coupled quads (A B / B A) on a grid of 5 rows by 11 columns. 50 quads hold Cin+ and Cin-, the centre quad holds Cf+ and Cf-, and four dummy quads surround it. One ring of dummy units goes outside, so the array is 12 by 24 unit cells with 204 active units and 84 dummies (16 inside and 68 in the ring). The dummies are in the schematic as CDUM[1:84] with both plates on vss. The drawn array keeps these counts but puts the 16 inner dummies in a centre column (the note "bear_caps: layout").

The first cut carried wire load estimates of 60 fF on xp and xn, 20 fF on outp and outn and 350 fF on inp and inn, mostly the bottom plates, because the kit's MIM model has no bottom-plate parasitic. The drawn array replaced them with its extraction (the note "bear_caps: layout").

## Results

Run: `signoff sim signoff/bear.toml blk_caps --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`, at 1 kHz. The MIM model has no temperature coefficient, so the two temperatures of a process agree exactly.

| Figure | tt (nominal) | ss_* (high) | ff_* (low) |
|---|---|---|---|
| unit, 10 x 10 um (fF) | 206.0 | 234.1 (+13.6 %) | 180.0 (-12.6 %) |
| Cin+, Cin- (pF) | 20.60 | 23.41 | 18.00 |
| Cf+, Cf- (fF) | 412.1 | 468.1 | 359.9 |
| Cin/Cf | 50.00 | 50.00 | 50.00 |
| load on xp with every other pin grounded (pF) | 21.08 | 23.93 | 18.42 |
| Cf over the xp load, without the OTA | 0.01955 | 0.01956 | 0.01954 |

With 20 mismatch samples at tt (`--samples 20`), a unit has a sigma of 0.046 %, and the difference of Cin/Cf between the two sides has a sigma of 0.049 %, which is the Cf pair's share.

The area at a unit pitch of 11.5 to 12 um (capm spacing to unrelated metal3 of 1.34 um plus the 0.14 um metal3 surround, and room for the straps) is 276 to 288 um by 138 to 144 um, or 0.038 to 0.041 mm^2 with dummies.

## Cband

Cband is not part of bear_caps. We suggest 15 units of cap_mim_m3_1 of W=20 L=20 um per output, in parallel. The corners move the plate's edge bias as well as the capacitance per area, and the edge counts for less in a larger unit, so it moves less over the corners than the 10 um unit does.

| Figure | tt (nominal) | ss_* (high) | ff_* (low) |
|---|---|---|---|
| unit, 20 x 20 um (fF) | 812.0 | 914.0 | 715.9 |
| Cband, 15 units (pF) | 12.18 | 13.71 (+12.6 %) | 10.74 (-11.8 %) |

The same figures are printed by `blk_caps` (`cband_unit_ff`, `cband_pf`). 59 units of the 10 um array unit would give 12.15 pF at tt but move +13.6 % and -12.6 %. The 15 units take about 7000 um^2 per output at a pitch of 21.7 um.
