# bear_cmfb layout: MIM pitch too small for capm.11

With the four 10 x 10 um capacitors on a 12.6 um pitch, Magic's full rules in
`signoff run signoff/bear_core.toml --only drc,lvs,pex -v` reported 306 violations of capm.11
(MIM capacitor spacing to unrelated metal3 under 1.34 um) along the edges between neighbours.

## Cause

The generator's capm layer is not centred in its metal3 bottom plate. It lies 0.2 um inside the
left edge of the plate and 1.66 um inside the right edge. A neighbour's bottom plate counts as
unrelated metal3, so on a 12.6 um pitch the right edge of one plate came 0.94 um from the capm
of the next.

## Fix

The capacitors sit on a 13.2 um pitch, which leaves 1.54 um. The top plate pads (metal3 under
the via3 to the metal4 lead) are kept more than 1.34 um from every capm as well.
