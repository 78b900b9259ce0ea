# Channel: output common mode under a held full-scale step

A 10 mV differential electrode step, the stated full scale, is ordinary in a wearable (motion
and electrode artefacts). With hp_sel low the channel holds it for seconds, so the outputs sit
about 0.25 V apart for that long. The step bench (`benches/step.sp`) applies it on top of the
300 mV electrode offset through the testbench leads, with a 10 us edge and no settle pulse, and
records 100 ms after it. A 1 mVpp, 1 kHz probe tone runs throughout.

| Figure | What it is | Row |
|---|---|---|
| vcm_step_mv | output common mode less VDD/2, the worst excursion over the 100 ms after the step, with its sign | step_cm, within 100 mV at every corner and 1.4 V |
| gain_step_db | gain of the probe tone over the last 10 periods of that window | step_gain, 32 to 36 dB at every corner and 1.4 V |

## Before the averager

With one weak-inversion sense diode a side, the CMFB's sense node followed the higher output.
`signoff sim signoff/bear.toml step --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at vdd=1.4
--samples 0` on 2026-12-25, on the drawn core of the time:

| Corner | vcm_step_mv | gain_step_db |
|---|---|---|
| tt | -181.5 | 33.54 |
| ss_cold | -199.4 | 33.85 |
| ss_hot | -166.3 | 30.64 |
| ff_cold | -188.4 | 33.85 |
| ff_hot | -154.6 | 30.27 |

Both rows failed. The gain also fell at 70 C, where the cause was not traced further.

## With the averager

The CMFB now senses the mean of the outputs through two matched 114 MOhm poly resistors (the
note "bear_cmfb: resistive averager"). The same command on the drawn OTA and CMFB of this
revision:

| Corner | vcm_step_mv | gain_step_db |
|---|---|---|
| tt | -0.81 | 33.83 |
| ss_cold | -2.18 | 33.85 |
| ss_hot | -0.92 | 33.83 |
| ff_cold | -0.66 | 33.82 |
| ff_hot | -1.22 | 33.29 |

The planted fault cmfb_one_leg wires the averager's outn leg to outp in the layout and the
schematic alike. The CMFB then holds outp alone, and ss_cold at 1.4 V reads -224 mV.

## Settle after artefacts

A held step up to full scale no longer needs settle. settle is still needed after an artefact
that saturates an output, because the pseudo-resistors then carry a large current into the
inputs and their recovery at the low setting takes seconds.
