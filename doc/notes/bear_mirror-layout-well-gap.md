# bear_mirror: cascode wells closer than the n-well spacing

The PMOS cascodes sit in three wells, two on pcas for the MP2 halves and one on pbias for MP4.
The first drawing failed DRC with two violations of nwell.2a (1.27 um between wells), at
(12.57, -12.895) and (29.07, -12.895) in KLayout and at the same edges in Magic's full rules.
Run: `signoff run signoff/bear_core.toml --only drc -j 1`, 2026-12-25.

## Cause

Each well reaches 1.3 um beyond the centre of its outer dummy, and the outer dummies of two
neighbouring wells were 3.6 um apart, so the wells were only 1.0 um apart.

## Fix

The gap between the outer dummies is now 4.2 um, which leaves 1.6 um between the wells. The
same run now reports no violation.
