# bear_mirror: vcn stack drawn out of its model bin

The vcn stack is MN6 over MN7, each nfet_01v8 W=10 L=0.5. The first drawing made each of them
five parallel 2 um fingers, so that they fitted the height of the 2/4 rows. LVS merges the
fingers and matched, but the extracted netlist keeps five 2 um devices.

## Failure

`signoff sim signoff/bear.toml blk_mirror --corner tt --samples 0` on that drawing, against the
same command with `--schematic` (2026-12-25):

| Figure | Schematic | Five 2 um fingers |
|---|---|---|
| vcn_v (V) | 0.98679 | 1.0085 |
| mn1_vds_v (V) | 0.35807 | 0.37596 |
| mn2_vds_v (V) | 0.18887 | 0.17089 |

## Cause

The kit's nfet_01v8 is binned in width. A 2 um finger falls in the 1 to 3 um bin, and the
schematic's 10 um device in the bin from 7 um. The two bins give another Vgs at the same
current, and vcn moved by 22 mV. It moves the split of the input's headroom between MN1 and MN2.

## Fix

MN6 and MN7 are now single 10 um fingers beside the two NMOS rows, as tall as both, with their
gate pads level with those of the cascodes. The same run now gives vcn_v 0.98679 V, as on the
schematic.
