# bear_pseudores: first cut

## Design

One side of the balanced pseudo-resistor is two pfet_01v8_lvt units in series, M1 from `out` to the middle node and M2 from `in` to the middle node, both gates on `gate`. The pair is a mirror image about the middle node, so the resistance is the same for either sign of the voltage across it. The n-well of both units is tied to `out`, which makes the OTA output supply the well leakage. A 0.5 fF wire load estimate sits on the middle node.

| Pin | Direction | Description |
|---|---|---|
| out | inout | OTA output side, also the n-well |
| in | inout | OTA input node (xp or xn) |
| gate | input | PR gate line, vgate of bear_replica |

| Device | Type | W/L (um) | Role |
|---|---|---|---|
| M1 | pfet_01v8_lvt | 0.42/2, nf=1 | PR unit, out to middle node, well on out |
| M2 | pfet_01v8_lvt | 0.42/2, nf=1 | PR unit, in to middle node, well on out |

The unit is the one copied 100 times in bear_replica. Minimum width gives the smallest diffusions and gate, and L=2 keeps the DIBL difference between the PR (Vds near zero) and the replica copies (in saturation) small (the note "bear_pseudores: DIBL made the PR carry half the replica current").

## Results

From `signoff sim signoff/bear.toml blk_pr` with bear_replica on the gate line. R is the small-signal resistance with both ends at VDD/2, and R_on is taken with settle high, so with the gate line on vss.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ff_hot at 1.4 V |
|---|---|---|---|---|---|---|
| R, low setting (TOhm) | 1.20 | 1.14 | 0.75 | 1.32 | 0.81 | 0.72 |
| R, high setting (GOhm) | 8.44 | 7.74 | 8.43 | 8.64 | 9.04 | 8.12 |
| R_on (MOhm) | 0.54 | 1.79 | 1.05 | 0.32 | 0.32 | 0.52 |
| R_on times 22 pF (ms) | 0.012 | 0.039 | 0.023 | 0.007 | 0.007 | 0.011 |
| gate line minus out, low setting (V) | 0.111 | -0.092 | 0.121 | 0.142 | 0.362 | 0.355 |

At the low setting the gate line sits above `out` at every corner except ss_cold. At 70 C the PR's in diffusion conducts against its well on `out` at zero bias, in parallel with the channel, which is why R at the low setting falls at the hot corners (the note "bear_replica and bear_pseudores: well and junction leakage at 70 C").
