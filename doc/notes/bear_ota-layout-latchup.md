# bear_ota: latch-up distance in the first cut

The first placement tied the n-well and the substrate only through tap columns at the two cell
edges, 90 um apart. Magic's full rule set (DRC style drc(full)) then flagged 99 areas of
pdiff farther than 15 um from an n-tap (LU.3) and 138 areas of ndiff farther than 15 um from a
p-tap (LU.2), which covered the middle of every row. The KLayout deck was not run on that cut.

## Fix

A tap strip now runs across the cell between every pair of rows, joined to the edge columns.
The strips are drawn in li only, without mcon, so the gate straps and the input stubs cross
them in m1.

The NMOS input and cascode rows are 28.33 um tall, and the reach of a strip in Magic's check
came out at about 14.8 um from its edge, so the middle of such a row is covered only if the
strips above and below it are at most about 29.6 um apart. With the generator's gate contacts
on both ends of the row and 0.3 to 0.45 um of clearance to the poly, they were 29.8 to 30.2 um
apart, and a band at the middle of the NMOS cascode row still failed LU.2. Two changes closed it:

- Each NMOS input and cascode unit is drawn with gate contacts on one end only (botc 0 for the
  input row, topc 0 for the cascode row), which shortens the poly by 0.31 um on the other end.
- The strips sit 0.15 to 0.31 um from the poly. The poly contacts of the cascode row stay
  0.275 um from the p-tap, against the 0.235 um of licon.9 and psdm.5a.

The strips are now 29.35 um apart around the input row and 29.4 um around the cascode row, and
both decks pass.
