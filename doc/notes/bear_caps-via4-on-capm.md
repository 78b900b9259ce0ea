# bear_caps: via4 on the capm contact was lost

## Failure

The first script placed each top-plate via4 at the centre of the unit, on the capm contact. Magic cannot stack via4 on the MiM cap contact (its tech file declares MiM contacts not stackable), so when the units were flattened into bear_caps the contact took the place of every via4. The metal5 stripes were left with holes where the vias had been, and Magic's DRC gave 677 met5.1 width and 816 met5.2 spacing errors.

A first fix drew the unit with the generator's contact coverage at 80 % and put the via4 on a metal4 patch over the bare capm beside the contact. The dummy ties were still drawn for the full top plate, missed the shorter one, and left most dummies floating, so LVS found 69 distinct capacitors against 4.

## Fix

The unit keeps the kit's full contact. Each via4 now sits on a metal4 tab that extends the top plate into the row gap, clear of the capm, and the metal5 stripes run in the gaps (the note "bear_caps: layout", section Wiring).
