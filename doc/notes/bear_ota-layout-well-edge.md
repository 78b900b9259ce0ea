# bear_ota: xp and xn unequal to vdd at the n-well edge

In the first pass of the redrawn cell, xp and xn ran on two m2 tracks between two vss shields,
each shield over the tap strip of its guard ring. The extraction gave the two inputs the same
total capacitance, but 9.29 fF to vdd on xp against 8.81 fF on xn, and the opposite split to
vss. Supply ripple would have reached the inputs as a differential signal.

## Cause

The upper shield covers the n-tap strip of the PMOS ring, but the n-well edge lies only 0.4 um
from xp. The part of xp's fringe that ends on the well is extracted as capacitance to vdd, while
xn, one track further down, sees substrate. The plate below confirmed this: covering the well
edge removed the split. Widening both
shields past their strips moved the split only from 0.48 to 0.43 fF.

## Fix

An m1 plate on vss now lies under both tracks and covers the well edge, so both inputs look
down onto vss. A plate merged with the p strip was 3.85 um tall and fell under the wide-metal
spacing (0.28 um, met1.3b in Magic and m1.3ab in KLayout) against the n strip and the NMOS gate
vias. The plate is therefore 2.85 um tall, kept apart from the p strip and tied to the shields
by two via1. The split is now 0.02 fF to vdd and 0.13 fF to vss.
