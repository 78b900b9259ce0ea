# bear_replica: first cut

## Design

The replica sets the PR gate line so that each PR unit carries the forward current of one of 100 copies of that unit. The copies MR[1:100] have their gates on vres and their sources and wells on vcm_ref. Their drains go to x, the diode MN1 of an NMOS mirror, and MN2, MP1 and MP2 fold the same current back into vres. An R-2R ladder of vbn sink units pulls the tap current out of vres, so vres settles where the 100 copies carry exactly the tap. The fold lets vres rise above vcm_ref, which the lvt unit needs at the low setting (the note "bear_replica: the lvt unit needs its gate above its source at the low setting").

Every ladder device is the mirror's unit sink (nfet_01v8 W=2 L=4) with its gate on vbn. R is one unit and 2R two in series, and the ladder's input node is vss, so it draws exactly one unit current and leg k carries 100 nA / 2^(k+1). Legs 7 and 14 are the taps (391 pA and 3.05 pA, ratio 128). They were legs 6 and 13 (781 pA and 6.1 pA) until the note "bear_replica: both taps one leg lower for full-scale distortion", and the other legs and the termination dump to vdd. hp_sel steers each tap leg to vres or to vdd through NMOS switches, with the complement from an inverter in the cell.

While settle is high the lvt pass device MS is off and the stack MT1 and MT2 ties vgate to vss. vres is never discharged, and the loop keeps regulating it. While settle is low MS joins vgate to vres, and MT3 lifts the middle of the stack to vdd, so MT1 sees a negative Vgs and takes no leakage from the gate line.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | |
| vcm_ref | input | VDD/2 reference, feeds the copies' sources and wells (6 pA to 0.8 nA) |
| vbp | input | not used |
| vbn | input | unit NMOS sink gate line, feeds the ladder |
| hp_sel | input | CMOS level, high selects the high setting |
| settle | input | CMOS level, high ties vgate to vss and isolates it from vres |
| vres | output | replica node, the PR gate voltage |
| vgate | output | PR gate line, equal to vres while settle is low |

| Device | Type | W/L (um) | Role | Current at tt, low and high setting |
|---|---|---|---|---|
| MR[1:100] | pfet_01v8_lvt | 0.42/2 | PR unit copies, wells on vcm_ref | 59.5 fA and 8.0 pA each |
| MN1, MN2 | nfet_01v8 | 0.42/8 | NMOS fold, Vgs above 4 Ut at 6 pA at ff_hot | 5.9 pA and 0.80 nA |
| MP1, MP2 | pfet_01v8 | 0.42/4 | PMOS fold, off current far below the low tap | 5.9 pA and 0.80 nA |
| MLA, MLB, MLS (43) | nfet_01v8 | 2/4 | R-2R ladder on vbn | 100 nA in all |
| MSH1, MSH2, MSL1, MSL2 | nfet_01v8 | 0.42/0.5 | tap steering | tap current |
| MIP, MIN | pfet_01v8, nfet_01v8 | 0.84/0.5, 0.42/0.5 | hp_sel inverter | leakage |
| MS | pfet_01v8_lvt | 0.42/1 | gate line pass device, body on vdd | charge only |
| MT1, MT2, MT3 | nfet_01v8, pfet_01v8 | 0.42/0.15 | gate line tie to vss | charge only |

The current per copy is read from the drop across the 150 kOhm of the bench's vcm_ref source. Wire load estimates are 20 fF on vres, 10 fF on x, 5 fF on y and 10 fF on vgate.

## Results

From `signoff sim signoff/bear.toml blk_pr blk_replica --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` and the same with `--corner ff_hot --at vdd=1.4`, on the schematic. f_HP is read on one PR side with `in` held as the OTA's virtual ground, `out` and the other output driven in antiphase and a 400 fF MIM Cf from `out` to `in`, the other side's PR on the same gate line. It is the frequency where the current through Cf equals that through the PR. The sensitivity moves both outputs and `in` by 3 mV either way against vcm_ref.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ff_hot at 1.4 V |
|---|---|---|---|---|---|---|
| fhp_low_hz | 0.319 | 0.299 | 0.351 | 0.334 | 0.415 | 0.482 |
| fhp_high_hz | 45.7 | 43.9 | 40.2 | 51.1 | 48.7 | 54.3 |
| sens_low_pct_per_mv | 2.73 | 3.01 | 2.14 | 3.01 | 2.13 | 2.15 |
| sens_high_pct_per_mv | 2.64 | 2.88 | 2.33 | 2.87 | 2.33 | 2.32 |
| vres, low setting (V) | 0.911 | 0.608 | 0.821 | 1.042 | 1.262 | 1.055 |
| vres, high setting (V) | 0.727 | 0.440 | 0.616 | 0.872 | 1.055 | 0.851 |
| x, low and high setting (V) | 0.224, 0.421 | 0.292, 0.476 | 0.188, 0.405 | 0.241, 0.422 | 0.138, 0.351 | 0.143, 0.354 |
| least tap leg Vds, both settings (V) | 0.589 | 0.312 | 0.461 | 0.743 | 0.900 | 0.696 |
| least tap top device Vds (V) | 0.569 | 0.295 | 0.440 | 0.725 | 0.877 | 0.675 |
| least copy Vsd (V) | 0.379 | 0.224 | 0.295 | 0.478 | 0.549 | 0.346 |
| least MP2 Vsd (V) | 0.689 | 0.792 | 0.580 | 0.758 | 0.538 | 0.345 |
| least MN2 Vds (V) | 0.864 | 0.596 | 0.727 | 1.030 | 1.155 | 0.754 |
| vcm_ref drop, low and high (uV) | 0.89, 120 | 0.87, 120 | 1.23, 128 | 0.79, 114 | 1.15, 124 | 1.27, 131 |
| replica supply current (nA) | 110 | 108 | 110 | 110 | 112 | 111 |

Every sink keeps 0.29 V or more. The ladder's inner devices are the resistive part of the network and run at tens of mV by design. The drop across vcm_ref's 150 kOhm is at most 131 uV, which moves the high setting by 0.4 % and the low setting by nothing measurable.

`blk_replica` ramps the supply, the bias currents and vcm_ref from 0 in 100 us, holds settle high for 1 ms after the ramp and releases it with a 1 us edge. The load is the channel's two PRs, each across its own Cf. Times are from the start of the ramp, and the final values agree with the operating point within 0.05 mV.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ff_hot at 1.4 V |
|---|---|---|---|---|---|---|
| vres within 3 mV, low (ms) | 3.3 | 3.0 | 3.4 | 3.3 | 3.7 | 3.5 |
| vgate within 3 mV, low (ms) | 3.6 | 3.1 | 4.0 | 3.3 | 3.7 | 3.5 |
| vres within 3 mV, high (ms) | 1.1 | 0.2 | 1.1 | 1.1 | 1.1 | 1.1 |
| vgate within 3 mV, high (ms) | 1.1 | 3.1 | 1.1 | 1.1 | 1.1 | 1.1 |
| vres dip at release, low (mV) | 93 | 55 | 76 | 123 | 137 | 113 |
| vres dip at release, high (mV) | 72 | 0.1 | 59 | 94 | 82 | 100 |
| vres minus final at release, low (mV) | -7.0 | 32.0 | -9.3 | -5.3 | -11.3 | -11.0 |

At release the gate line, held at vss, shares its charge with vres. vres then lies below its final value, where the copies conduct more and the fold recovers it quickly. At ss_cold the low setting overshoots during the ramp and is still 32 mV above its final value at release, which the tap alone removes only slowly. The charge shared at release takes it below, and it still settles by 3.0 ms. At ss_cold the high setting's vgate follows vres through MS at Vsg 0.44 V, slowly, and reaches 3 mV at 3.1 ms.

Mismatch, 20 samples with fixed seeds (`signoff sim signoff/bear.toml blk_pr --corner tt,ss_hot --samples 20 -j 2` and `--corner ff_hot --at vdd=1.4 --samples 20 -j 2`):

| Corner | fhp_low_hz mean, sigma, max | fhp_high_hz mean, sigma, min |
|---|---|---|
| tt | 0.301, 0.105, 0.543 | 43.7, 13.1, 22.9 |
| ss_hot | 0.331, 0.099, 0.563 | 38.6, 10.3, 22.1 |
| ff_hot at 1.4 V | 0.455, 0.136, 0.771 | 52.1, 13.9, 29.8 |

## Integration

- At the low setting vgate is above VDD/2 (by up to 0.36 V at ff_hot), so nothing on the gate line may assume that it sits below the PR sources.
- The channel's gate line capacitance adds to the charge shared at release (the bench carries two PRs and a 10 fF estimate). The dip always leaves vres below its final value, where the fold recovers fastest.
- f_HP moves 2.1 to 3.0 % per mV of output common mode against vcm_ref.
- At ff_hot with 1.4 V the low setting is 0.48 Hz nominal and 0.77 Hz in the worst of 20 samples. The diode-data conductance of the input diffusions cancels in the differential mode (the note "bear_replica and bear_pseudores: well and junction leakage at 70 C"), so this corner no longer depends on it.
