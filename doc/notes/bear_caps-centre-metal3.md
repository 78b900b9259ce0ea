# bear_caps: metal3 spacing between the mirrored centre columns

## Failure

Once the right half was mirrored, the two centre columns faced each other with their bottom-plate contacts. At 12.2 um between their origins the metal3 plates were 0.34 um apart, and Magic's DRC flagged met3.3d along the centre: metal3 wider than 3 um needs 0.4 um to unrelated metal3.

## Fix

The two centre columns are 12.4 um apart, which leaves 0.54 um between the plates. The facing bottom contacts sit on dummies and on the Cf quad only, so the wider gap does not change the surroundings of any Cin unit.
