# bear_ota: first cut

bear_ota is a current-reuse OTA with one branch a side. From vdd down, side p holds the PMOS
tail, the PMOS input device MPP (gate xp), the PMOS cascode MPCP, the output outn, the NMOS
cascode MNCP and the NMOS input device MNP (gate xp) over the NMOS common source. Side n mirrors
it with gate xn and output outp, so each side inverts. Both common sources are shared: 20 unit
PMOS sources on vbp feed the PMOS one, and 20 unit NMOS sinks on vsink pull the NMOS one. The
CMFB raises vsink when the output common mode is high.

The cascode gates are made from vcm_ref, so they follow the output common mode. On the PMOS side
a unit source lifts node pshift one follower Vsg above vcm_ref, and a stack of four diodes at 16
times the follower's density drops pcasc about 2.8 n Ut below vcm_ref. The NMOS side is the
mirror image with a density ratio of 64. The shift is PTAT, so every input device sits at
0.12 to 0.16 V of Vds at every corner (table below).

## Ports

| Pin | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.4 to 1.8 V |
| xp, xn | input | summing nodes; xp drives outn, xn drives outp |
| outp, outn | output | differential output at the vcm_ref level |
| vbp, vbn | input | unit bias lines from bear_mirror |
| vcm_ref | input | from bear_cmfb, gates only, draws no DC current |
| vsink | input | sink gate from bear_cmfb |

## Devices

| Device | Type | W/L (um), fingers | Count | Current (tt) |
|---|---|---|---|---|
| MTAIL | pfet_01v8_lvt | 2/4 | 20 | 99 nA each |
| MPP, MPN | pfet_01v8_lvt | 164/2, 8 | 1 each | 0.99 uA |
| MPCP, MPCN | pfet_01v8_lvt | 360/8, 16 | 1 each | 0.99 uA |
| MNCP, MNCN | nfet_01v8 | 340/1.2, 12 | 1 each | 0.99 uA |
| MNP, MNN | nfet_01v8 | 453/1.6, 16 | 1 each | 0.99 uA |
| MSINK | nfet_01v8 | 2/4 | 20 | 99 nA each |
| MPBS | pfet_01v8_lvt | 2/4 | 1 | 100 nA |
| MPBF | pfet_01v8_lvt | 4/1 | 4 | about 12 nA each |
| MPBD1 to 4 | pfet_01v8_lvt | 4/1, series | 4 | 50 nA |
| MPBK1, 2 | nfet_01v8 | 2/4, series on vbn | 2 | 50 nA |
| MNBS | nfet_01v8 | 2/4 | 1 | 100 nA |
| MNBF | nfet_01v8 | 2/1 | 8 | about 6 nA each |
| MNBD1 to 8 | nfet_01v8 | 2/1, series | 8 | 50 nA |
| MNBK1, 2 | pfet_01v8_lvt | 2/4, series on vbp | 2 | 50 nA |

The bias branches draw 0.20 uA from vdd (i_bias_ua), so the OTA takes 2.17 uA at tt. The
input pair has 328 um2 of pfet_01v8_lvt and 725 um2 of nfet_01v8 gate a side, and each
input has 3.31 pF to AC ground on the schematic (cp_ff in blk_ota_noise). The NMOS pair was
340/1.2 in the first cut and was scaled for flicker noise (the note "bear_ota: NMOS pair area
against flicker noise"). The cascodes were 180/4 in the first cut and were lengthened for gain at fs (the note "bear_ota:
stack headroom at every process"). The cell is drawn, and its wiring capacitance comes from the
extraction instead of the first cut's estimates.

## Results

These figures are from the first cut (180/4 cascodes, 340/1.2 NMOS pair, estimated wire loads). From `signoff sim signoff/bear.toml blk_ota blk_ota_noise blk_cmfb --corner C` on the
schematic netlists, with ff_hot also run at `--at vdd=1.4`. The benches close the DC loop
through 1e15 H from each output to the opposite input, load each output with 13 pF and include
bear_cmfb, so its sense devices load the outputs.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ff_hot 1.4 V |
|---|---|---|---|---|---|---|
| i_stack_ua | 1.97 | 1.84 | 1.95 | 2.00 | 2.03 | 2.01 |
| gm_side_us | 46.1 | 45.7 | 41.3 | 49.9 | 43.5 | 42.5 |
| gain_db | 68.5 | 68.8 | 67.8 | 68.9 | 65.5 | 63.2 |
| gain_swing_db | 71.3 | 72.2 | 70.3 | 71.8 | 68.7 | 66.6 |
| dm_pm_deg | 92.8 | 92.8 | 92.9 | 92.8 | 93.3 | 93.9 |
| dm_fc_khz | 9.37 | 9.23 | 8.36 | 10.2 | 8.86 | 8.61 |
| vin_uvrms | 4.78 | 4.64 | 5.14 | 4.56 | 5.07 | 5.14 |
| chan_1hz_nv | 815 | 802 | 839 | 801 | 837 | 847 |
| ota_1hz_nv | 725 | 711 | 747 | 712 | 747 | 754 |
| ota_1khz_nv | 47.3 | 46.0 | 50.4 | 45.5 | 50.1 | 50.5 |
| ota_100khz_nv | 27.1 | 25.7 | 30.6 | 24.8 | 30.1 | 30.4 |

vin_uvrms is the channel-like figure from 1 Hz to 10 kHz, with the source ahead of Cin, so it
carries the (Cin + Cf + Cp)/Cin penalty. ota_100khz_nv is the OTA's own thermal floor. The
channel integral is about 21 times the 1 Hz density of the 1/f part, as the kit's exponents
predict.

Stack headroom is in the note "bear_ota: stack headroom at ss_cold and ff_hot", the gain history in the note "bear_ota: open-loop gain below 60 dB in the first cut" and the
transconductance shortfall in the note "bear_ota: transconductance below the first budget".

## Mismatch

`signoff sim signoff/bear.toml blk_ota --corner ss_cold,ff_hot --at vdd=1.4 --samples 30`:

| Figure | ss_cold, 1.4 V | ff_hot, 1.4 V |
|---|---|---|
| gain_db, min | 67.9 | 62.7 |
| cmdm_pct, mean and max | 0.016, 0.076 | 0.020, 0.097 |
| vds_tail, min (V) | 0.139 | 0.386 |
| vds_pcasc, min (V) | 0.405 | 0.151 |

cmdm_pct is the differential output for a common-mode input at 50 Hz against the
differential gain, with the loop open. Nominal runs give zero by symmetry.

## For the channel

- Polarity: xp drives outn and xn drives outp, so Cf goes from outn to xp and from outp to xn.
- vcm_ref and vsink must come from bear_cmfb. The OTA has no DC path of its own at xp and xn,
  so the pseudo-resistors (or the settle switch) set the inputs.
- The DM loop crossover with 13 pF a side is 8.4 kHz at ss_hot with the bench's fixed loads.
  Cband at its high corner lowers it further, see the note "bear_ota: transconductance below the first budget".
