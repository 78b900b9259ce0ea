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
- A MIM unit's value is simulated at the corner (a 10 x 10 um unit is 0.212 pF at tt).

The OTA, its CMFB and the output load (Cband, the wire loads, 1 pF of ADC and bear_settle) form
a two-port, o_d = A_dm x_d + Z_dm i_d and o_c = A_cm x_c + Z_cm i_c, with all four terms
simulated from 0.01 Hz to 1 MHz. Kirchhoff's law at both OTA inputs and these two equations give
four node voltages, so the model has no further approximation for the response:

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
  and delta turns it into a differential current. nUt comes from the block's own tail current
  and Gm. The CMRR is read at 50 Hz with the electrode leads of the testbench fixture.

## Agreement with the transistors

Run: `signoff sim signoff/bear.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`,
2026-12-24, with the OTA, CMFB and array extracted and the other blocks on their schematics.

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
model reads 4.932 uVrms at tt against 4.894 uVrms (0.8 %). The cause is in the simulator. With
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
that term. It adds 1.2 uVrms in quadrature (1.245 uVrms at tt), which the `noise` row's .noise
figure does not hold. The noise row is still met with margin (5.56 uVrms at ff_hot by the
model, against 8), but the stretch row noise_stretch at tt (4.89 uVrms by .noise) would read
5.09 uVrms with this term. The trap is listed in `signoff/pending` as kit_pr_noise.

## CMRR

Over 2000 model samples every condition of the model_cmrr_yield row gives 100 %:

| Condition (1.4 V) | least (dB) | median (dB) |
|---|---|---|
| ss, 0 C | 76.4 | 91.0 |
| ss, 70 C | 79.4 | 92.5 |
| ff, 0 C | 74.7 | 89.5 |
| ff, 70 C | 77.0 | 90.6 |

The spreads that the bench prints are 0.0046 % for Cin and 0.033 % for Cf a side, 0.60 mV and
0.17 mV for a PMOS and an NMOS pair half, and 0.25 to 0.36 for ln g of one pseudo-resistor
device. The pseudo-resistors dominate, because at 50 Hz the low setting's g is still a few
thousandths of w Cf and varies by about 30 % between sides. Two transistor runs check this
(`signoff sim` of the `cmrr` deck with 10 samples at tt, 1.4 V and 0 and 70 C, and of the same deck
with hp_sel high at tt):

| Setting | transistors, 10 samples (dB) | model, 2000 samples (dB) |
|---|---|---|
| low, tt at 1.4 V and 0 C | 70.7 to 85.1 | least 75.7, median 90.3 |
| high, tt | 41.7 to 52.1 (median 48.6) | least 34.7, median 49.7 |

At the high setting the model and the transistors agree. At the low setting the transistors'
median is about 10 dB below the model's, so a mechanism of the order of 80 dB that the model
does not hold adds to the pseudo-resistor term there. It was not traced. The mismatch of the
OTA's input capacitance, of the junctions at the inputs and of the CMFB's sense devices are not
in the model. The transistor row cmrr_yield stays the binding one, and it meets 50 dB with
20 dB of margin in every sample run so far.

## Not modelled

- The pseudo-resistor's and the junction dummy's capacitance on x (about 1 fF) and the CMFB's
  sense devices, beyond their share of the two-port.
- Distortion. The model is linear, so the linearity sweep and the long records are transistor
  runs (`make linearity`, `make longrecord`).
