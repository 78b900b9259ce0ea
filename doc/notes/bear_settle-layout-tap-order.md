# bear_settle layout: tap contacts outside the west tap

The first DRC run on the drawn cell (`signoff run signoff/bear_core.toml --only drc,lvs -v`,
2026-12-25) failed with difftap.3 and mcon enclosure violations in the kit's KLayout deck and
diff/tap.3, met1.4 and licon.7 in Magic's full rules, all around the n tap of the outp well.
LVS matched.

## Cause

The switch pair is drawn once for each side of the axis, with x coordinates that run from the
device outward, so on the west side the tap's first x is larger than its second. The tap helper
insets its contact and mcon from the first x by adding 0.12 um and from the second by
subtracting it. With the corners in that order the contact came out 0.24 um wider than the tap
instead of narrower, reaching 0.12 um past it on both sides and into the spacing to the outer
diffusion of MSP.

## Fix

The tap helper now orders its x corners before it draws, as the OTA script's does. The next run
had no violation in either cell.
