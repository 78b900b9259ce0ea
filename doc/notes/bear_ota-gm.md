# bear_ota: transconductance below the first budget

The first budget takes a slope factor of 1.41 for both pairs, which gives 54.8 uS a side at 1 uA and
27 C. blk_ota gives 46.1 uS a side at tt: 19.7 uS from the PMOS device and 26.4 uS from the
NMOS device. nfet_01v8 reaches its weak-inversion gm/Id, but pfet_01v8_lvt stays near 20 /V
(slope factor about 1.9) whatever its size. A sweep of single devices at 1 uA and tt gave a
gm/Id of 19.4 at 90/1.1, 19.9 at 164/2, 22.5 at 400/1.1 and 24.0 at 200/0.5. The wide ones
drop Vsg below 0.3 V at ff_hot (the note "bear_ota: stack headroom at ss_cold and ff_hot"), so we kept W/L 82.

## What it costs

| Figure | tt | ss_hot | Budget |
|---|---|---|---|
| gm_side_us | 46.1 | 41.3 | 54.8 at 27 C |
| ota_100khz_nv, thermal floor | 27.1 | 30.6 | 19 |
| dm_fc_khz, 13 pF a side | 9.37 | 8.36 | 11.6 and 9.1 (with Cband) |

The lowpass row (7 to 20 kHz) follows the DM crossover. blk_ota holds each output at a fixed
13 pF, while the channel's Cband is a MIM capacitor that rises about 13.6 % at ss. That would
put the ss_hot corner near 7.4 kHz, so Cband should be smaller than the 12 pF of the first budget.

The noise rows still hold. blk_ota_noise gives 4.78 uVrms at tt and 5.14 uVrms at ss_hot for
the channel-like figure, against 8 uVrms, because the larger NMOS pair (408 um2 a side) lowers
the flicker part.
