# bear_ota: NMOS pair area against flicker noise

The channel's 0.5 to 150 Hz band (vin_eeg_uvrms) was 2.36 uVrms at tt with the 340/1.2 NMOS
pair, almost all of it flicker, and most of that flicker comes from the NMOS pair, because
nfet_01v8 carries several times the flicker coefficient of pfet_01v8_lvt. We scaled W and L of
MNP and MNN by the same factor. W/L stays at 283, so the inversion level, gm and Vgs hold
(vgs_n 0.476 V before, 0.469 V after at tt) and the stack headroom is unchanged.

The cost is input capacitance. Cp at each OTA input sets the noise gain (Cin + Cf + Cp)/Cin,
which multiplies every noise source of the OTA. With Cin at 20 pF and Cf at 0.4 pF, the noise
gain must stay under 1.2, so Cp under 3.6 pF including the wiring of the drawn cell.

## Sweep

Area factor is the gate area of one NMOS input device against the first cut's 408 um2. The
channel figures are from `signoff sim signoff/bear.toml noise --corner tt --schematic`, and Cp
and the noise gain from `signoff sim signoff/bear.toml blk_ota_noise --corner tt --schematic`,
which reads Cp from the current into one input at 100 Hz with the outputs held at AC ground.
The rows other than 1.78 were run with nf 12.

| Area factor | MNP, MNN W/L (um) | vin_eeg_uvrms | vin_uvrms | Cp (pF) | Noise gain |
|---|---|---|---|---|---|
| 1 | 340/1.2 | 2.36 | 4.72 | 2.16 | 1.128 |
| 1.5 | 416/1.47 | 2.07 | 4.40 | 2.90 | 1.165 |
| 1.78, chosen | 453/1.6, nf 16 | 1.97 | 4.31 | 3.31 | 1.185 |
| 2 | 481/1.7 | 1.91 | 4.26 | 3.64 | 1.202 |
| 2.5 | 538/1.9 | 1.81 | 4.21 | 4.38 | 1.239 |
| 3 | 589/2.08 | 1.75 | 4.20 | 5.11 | 1.275 |
| 4 | 680/2.4 | 1.67 | 4.25 | 6.54 | 1.347 |

Each doubling of the area adds about 1.5 pF to Cp, not the 1 pF that was assumed, because
the pair's gate capacitance is most of Cp. At area 2 the schematic alone reaches 1.2. We took
453/1.6 with 16 fingers of 28.31 um (the finger width of the first cut), which leaves 0.29 pF
for the wiring of the drawn cell.

## Result

- vin_eeg_uvrms falls from 2.36 to 1.97 uVrms at tt, and vin_uvrms from 4.72 to 4.31 uVrms, on
  the schematic.
- With the redrawn cell, `signoff sim signoff/bear.toml noise --corner tt` gives 2.04 and
  4.47 uVrms, and blk_ota_noise gives Cp = 3.50 pF and a noise gain of 1.195, because xp and
  xn carry about 148 fF of wiring each (the note "bear_ota: layout").
- 1.5 uVrms in the 0.5 to 150 Hz band is not reached. The sweep flattens because the noise gain
  grows with the area and the PMOS pair's flicker is left, and even a fourfold area gives only
  1.67 uVrms. A further step needs a lower-flicker NMOS device or a smaller Cp per unit of gate
  area, neither of which was tried.
- The branch current stays at 2 uA (i_stack_ua 1.97 at tt).
- The limit of 1.2 is taken on blk_ota_noise's figure, with the OTA's own Cp and the nominal
  20 pF and 0.4 pF. The model bench (`signoff sim signoff/bear.toml model --corner tt`) counts
  every capacitance at xp in the channel, including the array's wiring and the pseudo-resistors
  against the drawn Cin of 21.6 pF, and gives 1.224 at tt (cp_ff 3.70 pF). The first cut's
  schematic and layout, restored in a scratch build, give 1.168 there (cp_ff 2.49 pF). If the
  limit is meant on the model's figure, the area factor has to come down to about 1.4
  (estimated from the sweep, not run).

## Effect on the channel

The larger Cp lowers the feedback factor Cf/(Cin + Cf + Cp) by about 5 %, which lowers the loop
gain and the DM crossover with it. From `signoff sim signoff/bear.toml noise thd stability
--corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` and `signoff sim signoff/bear.toml ac
--corner ss_hot`, on the redrawn cell with the rest of the channel as schematic (2026-12-25):

| Row | Worst now (corner) | Worst before, from the README |
|---|---|---|
| noise, vin_uvrms | 4.87 uVrms (ff_hot) | 5.27 uVrms (ff_hot) |
| noise_iref | 5.13 uVrms (ff_hot, 80 nA) | 5.48 uVrms (ff_hot, 80 nA) |
| thd_fullscale | 0.806 % (ff_hot, 1.4 V) | 0.668 % (ff_hot) |
| lowpass | 9.51 kHz (ss_hot) | 9.93 kHz (ss_hot) |
| lowpass_iref, 50 samples | 7.25 kHz (ss_hot, 80 nA) | 7.65 kHz (ss_hot, 80 nA) |
| ota_gain | 67.8 dB (ff_hot) | 67.9 dB (ff_hot) |

Every row run is met, and noise_stretch (5 uVrms) is now met at every corner run. The low-pass
rows lose about 5 %, as the feedback factor predicts, which leaves lowpass_iref 0.25 kHz above
its 7 kHz limit. A Cband about 5 % smaller would restore the earlier margin.
