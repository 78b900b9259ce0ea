# bear_cmfb: nf=2 sense device off the reference by 1.4 mV

The first netlist of the averager drew the sense device as one pfet_01v8_lvt of W = 4, L = 4,
nf = 2 against the 2/4 reference diode MREF at half its current. `signoff sim signoff/bear.toml
blk_cmfb --corner ss_cold --at vdd=1.4 --schematic` gave an output CM error of -2.07 mV against
vcm_ref (-1.39 mV at ss_hot, +1.06 mV at ff_hot), where the first cut had -0.94 mV. The drops
on mid and refmid agreed within 0.01 mV, so the resistors were not the cause.

## Cause

At equal current density the kit's model gives the nf=2 device a different Vsg from a single
2/4 unit. Two diodes forced at 0.544 and 0.272 nA at ss_cold, with the kit's spinit
(ngbehavior=hsa), read 518.3 mV for 4/4 nf=2 and 519.7 mV for 2/4. A 4/4 device with nf=1 falls
in another bin and reads 527.6 mV. Without the kit's spinit the nf=2 device is 8.8 mV off, so a
hand-run deck must load it.

## Fix

MSEN is two repeated 2/4 units (MSEN[1:2]) with the same junction areas as MREF. The error is
now -1.02 mV at ss_cold and within 0.3 mV at the other corners, at 1.4 V and at each corner's own
supply.
