# bear_pseudores: DIBL made the PR carry half the replica current

## Design

Each PR unit conducts with Vds near zero, while every replica copy runs in saturation with Vsd between 0.22 and 0.79 V. The replica sets the forward current of a copy, and the PR is meant to carry the same forward current at the same Vsg.

## Failure

The first cut used a two-finger unit of W=0.84 L=1 with the ladder taps on legs 7 and 14 (390.6 pA and 3.05 pA for 100 copies). f_HP came out at half the expected value and the high setting sat under 18 Hz at every corner.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ff_hot at 1.4 V |
|---|---|---|---|---|---|---|
| fhp_low_hz | 0.116 | 0.111 | 0.363 | 0.110 | 0.437 | 0.473 |
| fhp_high_hz | 17.1 | 17.2 | 16.3 | 17.8 | 17.9 | 21.2 |

At tt the replica drew 2.99 pA from vcm_ref at the low setting (0.448 uV across the 150 kOhm), or 29.9 fA a copy, while the PR's resistance of 3.33 TOhm gives a forward current 2 Ut / R of 15.5 fA. At the high setting the figures were 3.99 pA against 2.30 pA. The copies gain current from DIBL at their large Vsd, which the PR does not see. Run: `signoff sim signoff/bear.toml blk_pr` at the six corners on that variant of both schematics.

## Fix

The unit is now one finger of W=0.42 L=2. The longer channel halves the DIBL loss (at tt 29.4 fA a copy against 21.0 fA in the PR, taps unchanged), and the single minimum-width finger has the same drain diffusion as the interior drain of the old two-finger unit at half its gate area. The taps moved one stage up, to legs 6 and 13 (781 pA and 6.1 pA), which puts tt at 0.32 and 45.6 Hz.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ff_hot at 1.4 V |
|---|---|---|---|---|---|---|
| fhp_low_hz | 0.320 | 0.298 | 0.451 | 0.334 | 0.545 | 0.612 |
| fhp_high_hz | 45.6 | 43.8 | 40.2 | 51.0 | 48.7 | 54.2 |
| ron_mohm | 0.54 | 1.79 | 1.05 | 0.32 | 0.32 | 0.52 |

The on-resistance during settle doubles with L but stays at 1.79 MOhm at ss_cold, against 4.5 MOhm allowed. The remaining DIBL loss moves with Vsd, so it is part of the corner spread above.
