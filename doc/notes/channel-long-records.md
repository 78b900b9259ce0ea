# Channel: full-scale records of 5 to 20 s at every corner

The OTA inputs take their DC level from the output common mode through the low-setting
pseudo-resistors, so a full-scale tone moves them over seconds, not over the 2 s of the
`thd_eeg` record. The mechanism is described in the note "Channel: input common-mode drift over a
long 10 Hz record". Here the same bench is run at the five corners of the specification and at
1.4 V, with records of 20 s at ff_hot, where the drift is largest.

## Run

`make longrecord` on 2026-12-24 runs the drift bench (a 10 mVpp differential tone at 10 Hz, hp_sel
low) on the extracted OTA, CMFB and Cin/Cf array, with the other blocks from their schematics:

```
signoff sim signoff/bear.toml drift --corner ff_hot --at vdd=1.4,1.8 --at record_s=20 -j 2
signoff sim signoff/bear.toml drift --corner tt,ss_cold,ss_hot,ff_cold --at record_s=5 -j 2
signoff sim signoff/bear.toml drift --corner tt,ff_cold --at vdd=1.4 --at record_s=5 -j 2
```

The first command was run with these lengths. The other two are unchanged from the target's first
run that day, which had 10 s records at ff_hot, and their figures come from it. The target takes
about 33 min of wall time at `-j 2` (21.5 min for the first command, which has only two runs).

The input drift is the mean of the xp and xn common mode over the period that ends at each time,
against the operating point before the tone. At every corner that operating point lies within
1.4 mV of VDD/2, so the figures also read as the distance from VDD/2. The output shift is taken
the same way over the last period, and the THD (harmonics 2 to 5) and the gain over the last 5
periods.

| Corner | Supply | Record | 0.2 s | 1 s | 2 s | 5 s | 10 s | 20 s | Output CM | THD | Gain |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.6 V | 5 s | -1.5 | -3.6 | -5.9 | -11.6 | | | -57.2 | 0.120 % | 33.82 dB |
| tt | 1.4 V | 5 s | -1.5 | -3.7 | -6.1 | -12.0 | | | -57.0 | 0.120 % | 33.81 dB |
| ss_cold | 1.4 V | 5 s | -1.4 | -2.9 | -4.6 | -8.8 | | | -57.9 | 0.123 % | 33.84 dB |
| ss_hot | 1.4 V | 5 s | -6.0 | -25.0 | -39.5 | -62.7 | | | -53.5 | 0.195 % | 33.74 dB |
| ff_cold | 1.8 V | 5 s | -1.4 | -3.1 | -5.0 | -9.6 | | | -57.9 | 0.133 % | 33.83 dB |
| ff_cold | 1.4 V | 5 s | -1.4 | -3.4 | -5.6 | -10.7 | | | -57.6 | 0.138 % | 33.81 dB |
| ff_hot | 1.8 V | 20 s | -7.0 | -28.9 | -44.7 | -68.6 | -85.7 | -98.8 | -51.7 | 0.300 % | 33.51 dB |
| ff_hot | 1.4 V | 20 s | -6.6 | -27.5 | -42.7 | -65.6 | -81.8 | -93.6 | -50.1 | 0.417 % | 33.37 dB |

Drift and output shift are in mV. At ff_hot the drift is -77.2 mV (1.8 V) and -73.8 mV (1.4 V) at
7 s and -94.0 and -89.4 mV at 15 s. Over the last second of the 20 s records it still falls by
0.8 and 0.7 mV/s, so it has not reached its final level.

With 10 s records at ff_hot (`signoff sim signoff/bear.toml drift --corner ff_hot --at
vdd=1.4,1.8 --at record_s=10 -j 2`, same day), the THD over the last 5 periods is 0.235 % at
1.8 V and 0.377 % at 1.4 V, with gains of 33.59 and 33.45 dB. The drift up to 10 s is the same as
in the 20 s records to the last digit.

## Input common-mode range

The OTA's input common-mode range is about -35 to +100 mV around VDD/2 at ff_hot and 1.4 V, its
tightest corner. The period mean of the inputs falls below -35 mV after 1.5 s at ff_hot and 1.4 V,
after 1.4 s at ff_hot and 1.8 V and after 1.7 s at ss_hot. At ff_hot and 1.4 V the inputs are
59 mV outside the range at the end of the 20 s record. The range at 1.8 V and at ss_hot has not
been measured, so the -35 mV bound is only a reference there.

At tt and the cold corners the inputs are 9 to 12 mV down after 5 s, inside the range, and still
falling at 1.3 to 1.7 mV/s. They head for the output common mode, which sits 57 to 58 mV low
(the note "bear_cmfb: output common mode falls with a large differential swing"), so a record
long enough would take them past -35 mV there too. Records longer than 5 s at these corners were
not run.

## Consequence

The channel still meets its gain and distortion limits at the end of every record. At ff_hot and
1.8 V the THD grows with the drift, from 0.154 % over the 2 s record of `thd_eeg` to 0.235 % at
10 s and 0.300 % at 20 s, and the gain falls from 33.73 to 33.51 dB. At ff_hot and 1.4 V the 2 s
record already gives 0.526 % (the note "Channel: linearity against amplitude and frequency"),
against 0.377 % at 10 s and 0.417 % at 20 s, so the distortion there is not set by the drift
alone. Beyond about 1.5 s at 70 C a full-scale tone runs the OTA outside the input range that the
README states, on margin that the short benches do not show. The fixes
remain those listed as `cmfb_swing` and `input_cm_range` in `signoff/pending`: a CMFB sense with a
wider linear range, and an input common-mode servo.
