# bear_replica: both taps one leg lower for full-scale distortion

Once the CMFB sensed the output mean through its resistive averager, the project row
thd_fullscale (10 mVpp at 1 kHz, hp_sel high, 1.4 V) failed at ff_cold with 1.15 %, and read
0.83, 0.94, 0.50 and 0.91 % at tt, ss_cold, ss_hot and ff_hot on the drawn core. It had read
0.08 to 0.67 % with the old sense.

## Cause

At the high setting each pseudo-resistor carries a few percent of Cf's current at 1 kHz, and at
full scale it sees about 0.25 V, many times n Ut, so its conduction is far from linear. With the
old weak-inversion sense the output common mode sagged by about 60 mV at full scale. That
lowered each pseudo-resistor's source against the gate line and cut its conductance several
times, which hid the distortion. With the averager the common mode holds within a few mV, and
the full conductance is left. With hp_sel low the third harmonic is 0.019 %, so the low setting
is not affected.

## Fix

The high tap moved from leg 6 of the R-2R ladder (781 pA) to leg 7 (391 pA). The high-pass
corner at the high setting halves, and with it the pseudo-resistors' share of the 1 kHz current.

From `signoff sim signoff/bear.toml thd --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at vdd=1.4
--at vin_pp=0.01` and `signoff sim signoff/bear.toml hpf --corner ... --at iref_na=80,100`, both
with the drawn OTA, CMFB and array on 2026-12-25:

| Corner | thd_pct, 10 mVpp, 1.4 V | fhp_high_hz, 100 nA | fhp_high_hz, 80 nA |
|---|---|---|---|
| tt | 0.441 | 21.4 | 17.2 |
| ss_cold | 0.513 | 20.0 | 16.2 |
| ss_hot | 0.259 | 18.9 | 15.3 |
| ff_cold | 0.639 | 23.7 | 19.0 |
| ff_hot | 0.833 | 22.7 | 18.3 |

The high setting still holds at least 10 Hz with 80 nA at every corner. At ff_hot the
distortion is mostly the OTA's own at 1.4 V (gain 33.49 dB against 33.76 dB at tt), so a lower
tap helps little there.

## The low setting

The full run that followed (`make check`, 2026-12-25) showed the same effect at 10 Hz with
hp_sel low: thd_eeg at 10 mVpp read 0.75, 0.94, 0.51, 1.05 and 0.61 % at tt, ss_cold, ss_hot,
ff_cold and ff_hot, failing at ff_cold, where it had read at most 0.234 % with the old sense.
At 10 Hz the low-setting pseudo-resistors carry about as large a share of Cf's current as the
high setting does at 1 kHz. The ladder was lengthened by one R-2R stage (MLS13, MLB14, MLA14),
so leg 13 now dumps to vdd and the new leg 14 is the low tap at 3.05 pA, half the old 6.1 pA.
From `signoff sim signoff/bear.toml thd_eeg --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at
vin_pp=0.005,0.01` and the hpf bench as above:

| Corner | thd_pct, 10 mVpp, 10 Hz | thd_pct, 5 mVpp | fhp_low_hz, 80 nA | fhp_low_hz, 120 nA |
|---|---|---|---|---|
| tt | 0.374 | 0.061 | 0.119 | 0.177 |
| ss_cold | 0.476 | 0.071 | 0.109 | 0.161 |
| ss_hot | 0.259 | 0.050 | 0.154 | 0.213 |
| ff_cold | 0.523 | 0.078 | 0.122 | 0.184 |
| ff_hot | 0.401 | 0.064 | 0.178 | 0.247 |

vres now settles about twice as slowly at the low setting, since its time constant is the unit's
capacitance times n Ut over the tap current. The ladder's own junction leakage at 70 C, about
1.5 pA, is now a larger share of the low tap (listed as ladder_leakage).
