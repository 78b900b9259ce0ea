# bear_caps: the first top-plate stripes coupled xp to xn

## Failure

The first cut ran two metal5 stripes, xp and xn, over the middle of every row, with the xp bus on the left and the xn bus on the right. `signoff extract signoff/bear_core.toml bear_caps` gave 611 fF from xp to xn, because each stripe passes over the top plates of the other side. It also gave 146.0 fF from xp to vss against 160.5 fF from xn to vss. The generator's unit has its bottom contact on the right only, so the left end of the array, where xp leaves, differed from the right end, where xn leaves.

In differential use a coupling from xp to xn counts twice at each OTA input, so 611 fF made up 5.3 % of the 23.0 pF on each input (Cin, Cf and the extracted wiring), and the input-referred OTA noise rises in the same proportion.

## Fix

The stripes moved into the row gaps, one net a gap and two in a wider centre gap, and each unit reaches its stripe through a tab at the edge of its top plate. The right half of the array is now the mirror image of the left. The same extraction gives 265.5 fF from xp to xn (2.3 % of 22.8 pF) and 201.8 fF from each of xp and xn to vss.

A trial with a row pitch of 12.2 um instead of 11.6 um brought xp to xn down to 211 fF for about 5 % more area, which we did not keep.
