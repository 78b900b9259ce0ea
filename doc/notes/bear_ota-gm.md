# bear_ota: transconductance below the first budget

The first budget takes a slope factor of 1.41 for both pairs, which gives 54.8 uS a side at 1 uA and
27 C. blk_ota gives 46.1 uS a side at tt: 19.7 uS from the PMOS device and 26.4 uS from the
NMOS device. An earlier version of this note put the shortfall down to a slope factor of about
1.9 in pfet_01v8_lvt. That was wrong. The PMOS pair is simply not in weak inversion.

## Where the pairs sit

blk_ota now prints each pair's gm/Id beside that of a copy of the same device at the same source,
drain and body voltages with its gate 0.4 V nearer the source, where it carries a few tens of pA
and sits on its weak-inversion plateau. The slope factor is taken from that plateau and the
inversion coefficient from gm/Id = 2/(1 + sqrt(1 + 4 IC)) times the plateau.

`signoff sim signoff/bear.toml blk_ota --corner tt --schematic`:

| Pair | gm/Id (/V) | Plateau (/V) | Slope factor | Inversion coefficient |
|---|---|---|---|---|
| MPP, pfet_01v8_lvt 164/2 | 19.9 (gmid_p) | 28.7 (gmid_p_wi) | 1.35 | 0.63 (ic_p) |
| MNP, nfet_01v8 453/1.6 | 26.7 (gmid_n) | 28.4 (gmid_n_wi) | 1.36 | 0.06 (ic_n) |

Both slope factors are close to the 1.41 that the budget assumed. The NMOS pair is in weak inversion
and reaches 94 % of its plateau. The PMOS pair is in moderate inversion (IC about 0.6) and
reaches 69 %.

## Why the PMOS pair stays in moderate inversion

Moving MPP toward weak inversion means a larger W/L and so a smaller Vsg. The outputs and the
OTA inputs share one DC level, so the Vsd of the pair plus the Vsd of its cascode equals the
pair's own Vsg. That sum is 0.252 V at fs, 1.4 V and 70 C, just above the 0.24 V that the two
devices need (the note "bear_ota: stack headroom at every process"). A wider pair would take
that margin, so W/L stays at 82.

## What it costs

| Figure | tt | ss_hot | Budget |
|---|---|---|---|
| gm_side_us | 46.1 | 41.2 | 54.8 at 27 C |
| ota_100khz_nv, thermal floor | 26.6 | | 19 |
| dm_fc_khz, 13 pF a side | 8.90 | 7.95 | 11.6 and 9.1 (with Cband) |

These are from blk_ota and blk_ota_noise on the schematic with the 453/1.6 NMOS pair (ss_hot at
1.4 V and 70 C). The lowpass row (7 to 20 kHz) follows the DM crossover. blk_ota holds each
output at a fixed 13 pF, while the channel's Cband is a MIM capacitor that rises about 13.6 % at
ss, so Cband was kept below the 12 pF of the first budget.

The noise rows still hold, see the note "bear_ota: NMOS pair area against flicker noise".
