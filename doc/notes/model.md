# BEAR model: four effects fitted from block simulations

The model in `bear/model.py` describes the channel as a small-signal network around the OTA. It
covers the gain error from finite loop gain, the CMRR from capacitor-ratio and pair mismatch,
the OTA's thermal and flicker noise referred through the capacitive divider, and the high-pass
corner against the pseudo-resistor gate line. The command bench `model` (`bear/model_bench.py`)
takes every parameter from block simulations at the corner of the run, fits the model, and
runs the channel's ac and .noise beside it for comparison.

## Equations

Each side of the feedback network is read from the netlist that the bench is given, which is
the extracted array and OTA in `signoff/bear.toml`:

- Cin is the MIM units from x to the own input plus their wiring, and Cx the wiring from the
  other input. Cf is the MIM units from x to the opposite output plus the array's and the OTA's
  wiring between them, and Cfx the wiring to the own output. Cxx joins the two inputs.
- Cp is the array's wiring from x to vss plus the OTA's input capacitance, measured with both
  outputs held at AC ground, less the OTA's wiring to the outputs, which already sits in Cf and
  Cfx.
- A MIM unit's value is simulated at the corner (a 10 x 10 um unit is 0.206 pF at tt).

The OTA, its CMFB and the output load (Cband, the wire loads, 1 pF of ADC and bear_settle) form
a two-port, o_d = A_dm x_d + Z_dm i_d and o_c = A_cm x_c + Z_cm i_c, with all four terms
simulated from 0.01 Hz to 1 MHz. Kirchhoff's law at both OTA inputs and these two equations give
four node voltages, so the model has no further approximation for the response.
Cband is the bear_band cell of the same netlist, instanced in the OTA deck as the channel
instances it and beside the channel's wire loads. The load on each output in the common-mode
current term is the band's MIM units from outp to vss at the corner, the cell's wiring from
outp to vss, the wire load and the ADC:

- With infinite loop gain the gain is (Cin - Cx)/(Cf - Cfx). With a loop gain T it falls by
  1/(1 + 1/T), and the low-pass corner comes out of the same solve.
- The pseudo-resistor adds its conductance g across Cf, so f_HP = g/(2 pi Cf). g is the
  differential conductance of one `bear_pseudores` side swept against its gate line at the
  corner's temperature, with `in` at VDD/2 and `out` and `cross` moved in antiphase, so that
  the junction dummy cancels as it does in the channel.
- The OTA's input-referred density is fitted as S(f) = S_w + K/f^ef from the block's .noise
  between 1 Hz and 10 kHz, with ef found by a golden-section search (0.844 at every corner).
  It reaches the channel's input through the divider (Cin + Cx + Cf + Cfx + Cp + 2 Cxx)/(Cin - Cx),
  1.15 to 1.19. Each pseudo-resistor adds 4kTg into x, which appears at the input as
  4kTg/(w Cin)^2 at every frequency. The integral from 1 Hz to 10 kHz is in closed form.
- For CMRR the sides are drawn apart: Cin and Cf by the kit's MIM matching (sw_mm_cmim,
  4.7e-3 um on the etched size), each pseudo-resistor device by the kit's pfet_01v8_lvt
  threshold matching (10.89 mV um) through the slope of ln g against the gate, and both pairs
  by their threshold matching on the extracted gate areas. The pairs' mismatch sets a current
  split delta = (dVt_p + dVt_n)/(4 n Ut) between the halves, because each output forces its
  PMOS and NMOS halves to carry the same current. The common-mode current that the feedback
  network pushes into the outputs, less what the load takes, leaves through the NMOS halves,
  and delta turns it into a differential current. nUt is the current of one side over Gm,
  with the current summed from the PMOS input pair's drain currents at the operating point. The
  OTA's whole supply current also holds about 0.2 uA of bias strings, which put nUt and so the
  pair split about 10 % low in the first model (44.0 mV of nUt from the pair at tt, against
  48.5 mV from the whole supply current). The CMRR is read at 50 Hz with the electrode leads of the testbench fixture.

## Agreement with the transistors

Run: `make spectra`, which runs `signoff sim signoff/bear.toml model --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot -j 4 --out build/spectra`, 2026-12-24, with the OTA, CMFB and
array extracted and the other blocks on their schematics.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| noise, transistors (uVrms) | 4.894 | 4.687 | 5.176 | 4.758 | 5.270 |
| noise, model (uVrms) | 5.087 | 4.841 | 5.374 | 4.971 | 5.557 |
| noise_error_pct | 3.93 | 3.28 | 3.84 | 4.48 | 5.45 |
| gain at 1 kHz, transistors and model (dB) | 33.749, 33.767 | 33.752, 33.766 | 33.729, 33.745 | 33.759, 33.778 | 33.703, 33.725 |
| low-pass corner, transistors and model (kHz) | 12.06, 12.00 | 10.88, 10.88 | 9.93, 9.88 | 14.31, 14.26 | 12.68, 12.57 |
| f_HP low setting, transistors and model (Hz) | 0.305, 0.308 | 0.279, 0.291 | 0.334, 0.339 | 0.318, 0.321 | 0.392, 0.395 |
| f_HP high setting, transistors and model (Hz) | 43.5, 44.4 | 41.0, 44.0 | 38.3, 39.4 | 48.6, 49.3 | 46.1, 46.8 |
| flicker exponent | 0.844 | 0.844 | 0.844 | 0.844 | 0.844 |
| vgate, low and high setting (V) | 0.909, 0.726 | 0.607, 0.438 | 0.819, 0.614 | 1.041, 0.871 | 1.261, 1.054 |

The noise figures match within 3.3 to 5.5 %, so model_noise is met at every corner. Gain agrees
within 0.025 dB, the low-pass corner within 0.9 % and f_HP within 4.5 % at the low setting and
7.4 % at the high one (ss_cold). g/(2 pi Cf) alone, without the loop, reads 2 to 4 % higher than
the full solve.

## Pseudo-resistor noise in the simulator

The model's noise is higher than the transistors' by its pseudo-resistor term. Without it the
model reads 4.932 uVrms at tt against 4.894 uVrms (0.8 %), and it is within 0.64 to 0.91 % at the five corners (noise_error_ota_pct). The cause is in the simulator. With
the kit's models, ngspice gives a pseudo-resistor at Vds = 0 about 0.1 % of the channel noise
4kTg that its own conductance implies (`blk_pr_noise`, `signoff sim signoff/bear.toml
blk_pr_noise --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`, schematic):

| Corner | g of one side (pS) | noise as 4kT g_n (pS) | g_n / g |
|---|---|---|---|
| tt | 0.850 | 0.00127 | 0.0015 |
| ss_cold | 0.899 | 0.00143 | 0.0016 |
| ss_hot | 1.656 | 0.00152 | 0.0009 |
| ff_cold | 0.774 | 0.00108 | 0.0014 |
| ff_hot | 1.559 | 0.00123 | 0.0008 |

A channel at equilibrium carries 4kTg of thermal noise whatever its model, so the model keeps
that term. It adds 1.09 to 1.61 uVrms in quadrature at the five corners (1.245 uVrms at tt), which the `noise` row's .noise
figure does not hold. The noise row is still met with margin (5.56 uVrms at ff_hot by the
model, against 8), but the stretch row noise_stretch at tt (4.89 uVrms by .noise) would read
5.09 uVrms with this term. The trap is listed in `signoff/pending` as kit_pr_noise.

## CMRR

The first cut of the CMRR model held the capacitor ratios, the pseudo-resistors and the pairs'
current split, and its median sat about 10 dB above the transistors' at the low setting. A
mismatch run of the OTA block alone showed why. Its own conversion of input common mode into a
differential error is 130 to 160 ppm RMS over the PDK's mismatch, far above what the pairs'
split gives, because the pairs work with only 0.12 to 0.16 V across them and a common-mode
input moves that Vds. The bench now draws 20 fixed seeds of the OTA block at the corner (the
header with the PDK's mismatch switched on, 50 Hz), and the model draws that error from a
normal law of the same RMS and refers it through the noise gain.

Run: `make spectra` (`signoff sim signoff/bear.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
-j 4 --out build/spectra`, 2026-12-24), the four conditions of the model_cmrr_yield row:

| Condition (1.4 V) | model yield | model least, 2nd percentile, median (dB) | transistors, 50 samples: least, median (dB) |
|---|---|---|---|
| ss, 0 C | 100 % | 66.1, 70.4, 80.5 | 60.3, 78.3 |
| ss, 70 C | 100 % | 66.0, 70.4, 80.8 | 60.4, 78.9 |
| ff, 0 C | 100 % | 64.7, 69.0, 79.1 | 58.6, 76.9 |
| ff, 70 C | 100 % | 64.0, 68.3, 78.8 | 58.3, 77.1 |

The transistor columns come from the `cmrr` deck with 50 samples at each condition (`signoff sim
signoff/bear.toml cmrr --corner ss_cold,ff_hot --at vdd=1.4 --samples 50 -j 2`, extracted core,
2026-12-24). The medians agree within 2 dB. The transistors' low tail is heavier: their least of
50, about the 2nd percentile, is 10 dB below the model's 2nd percentile. The model takes the
OTA's error as normal from 20 block samples and the closed loop may convert more than the block
does, so the model's yield is optimistic at the tail. Both meet 50 dB in every sample, and the
transistor row cmrr_yield stays the binding one.

The spreads that the bench prints are 0.0046 % for Cin and 0.033 % for Cf a side, 0.60 mV and
0.17 mV for a PMOS and an NMOS pair half, and 0.25 to 0.36 for ln g of one pseudo-resistor
device. With hp_sel high the pseudo-resistors take over, since g is then near w Cf at 50 Hz:

The transistor figures below come from a variant of the `cmrr` deck with its hp_sel source at
vdd, run with 10 samples at tt and not committed. The model figures are from `signoff sim
signoff/bear.toml model --corner tt --samples 0` (2026-12-24).

| Setting, tt | transistors, 10 samples (dB) | model, 2000 samples (dB) |
|---|---|---|
| high | 41.7 to 52.1 (median 48.6) | least 33.3, median 48.9 |

The mismatch of the OTA's input capacitance (about 1 fF between sides in the block samples) and
of the CMFB's sense devices are not separate terms. They are inside the OTA block's samples only
as far as the block holds them.

## Planted fault

`tests/faults/cin_cut.patch` types two rows of Cin units as dummies in the array's floorplan and
cuts the schematic to match, so LVS still matches and Cin falls from 100 to 80 units a side. On a
patched copy (`make netlists layout`, then `signoff sim signoff/bear.toml ac model --corner
tt,ss_hot,ff_cold --samples 0`, 2026-12-24) the transistors' gain falls to 31.836 to 31.856 dB
and the model's to 31.853 to 31.875 dB, both 1.90 dB below the clean array, so the gain row
fails at every corner run while model_noise still holds (5.4 to 6.3 %). In `signoff/bear.toml`
the fault is cin_cut, caught by the gain row.

## Not modelled

- The pseudo-resistor's and the junction dummy's capacitance on x (about 1 fF) and the CMFB's
  sense devices, beyond their share of the two-port.
- Distortion. The model is linear, so the linearity sweep and the long records are transistor
  runs (`make linearity`, `make longrecord`).

## Rerun on the redrawn core

The model bench in `make check` on 2026-12-25, with the larger NMOS input pair, the CMFB's
averager, Cband at 9 units and both replica taps one stage lower. Model less transistors at
each corner:

| Corner | gain (dB) | flp (%) | fhp low (%) | fhp high (%) | noise model / .noise (uVrms) | PR noise (uVrms) | noise gain |
|---|---|---|---|---|---|---|---|
| tt | +0.024 | -0.46 | +1.56 | +1.95 | 4.60 / 4.47 | 0.87 | 1.224 |
| ss_cold | +0.021 | -0.07 | +4.87 | +6.43 | 4.35 / 4.25 | 0.76 | 1.205 |
| ss_hot | +0.023 | -0.54 | +1.83 | +2.94 | 4.90 / 4.76 | 0.98 | 1.199 |
| ff_cold | +0.027 | -0.33 | +0.94 | +1.50 | 4.47 / 4.33 | 0.90 | 1.254 |
| ff_hot | +0.031 | -0.96 | +1.14 | +1.98 | 5.07 / 4.87 | 1.19 | 1.246 |

The fitted flicker exponent is 0.847 at every corner. nUt for the pair split is 44.1 mV at tt,
now from the input pair's own current. At the four conditions of cmrr_yield the model's 2000
samples give a median of 76.3 to 78.1 dB and a least of 60.9 to 62.7 dB, and the 200 transistor
samples of the same run a median of 75.0 dB and a least of 62.1 dB. `make spectra` was not
rerun on this revision.

## Band array drawn

The bench now reads Cband from the bear_band cell in the netlist instead of the channel's MIM
lines, and fails if the netlist has no bear_band. `signoff sim signoff/bear.toml model --corner tt
--samples 0` (2026-12-25) was run three times: on the earlier code with the band in the channel,
on the new code with bear_band taken from its schematic, and on the new code with bear_band
extracted. With the schematic, every figure at tt and at 1.4 V, 0 and 70 C is the same as before
except those from the OTA's mismatch samples. sigma_ota_cm_ppm moves from 191.605 to 191.559 at
tt and cmrr_model_least_db from 62.238 to 62.240, because the 40 units of bear_band take their
mismatch draws in another order than the 18 MIM lines did.

With bear_band extracted, its 0.48 pF of extra capacitance a side lowers both low-pass corners
at tt, flp_transistor_khz from 11.937 to 11.419 and flp_model_khz from 11.882 to 11.391, so the
model's error on it goes from -0.46 % to -0.25 %. Gain and both high-pass corners move by less
than 0.1 %, and the noise figures are unchanged to four digits.
