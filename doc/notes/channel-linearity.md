# Channel: linearity against amplitude and frequency

The channel's full scale is 10 mVpp differential at the input (0.5 Vpp at the output). Above it
the CMFB's weak-inversion sensing pulls the output common mode down (the note "bear_cmfb: output
common mode falls with a large differential swing"), and the distortion rises steeply. The CI rows
judge a few points of this curve (`thd`, `thd_fullscale`, `thd_supply` and `thd_eeg`). The sweep
below gives the whole curve at every corner of the specification and at 1.4 V.

## Run

`make linearity` on 2026-12-24, on the extracted OTA, CMFB and Cin/Cf array with the other blocks
from their schematics. It runs the `thd` deck (hp_sel high, 15 periods, the last 10 read) and the
`thd_eeg` deck (hp_sel low, 20 periods, the last 5 read) through two bench entries with no row,
`thd_sweep` and `thd_eeg_sweep`, so that a point above 1 % is printed and does not fail the
target:

```
signoff sim signoff/bear.toml thd_eeg_sweep thd_sweep --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at vin_pp=0.002,0.005,0.01,0.015,0.02 -j 2
signoff sim signoff/bear.toml thd_eeg_sweep thd_sweep --corner ff_cold,ff_hot --at vdd=1.4 --at vin_pp=0.005,0.01,0.015,0.02 -j 2
signoff sim signoff/bear.toml thd_eeg_sweep --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at tone_hz=100 --at vin_pp=0.01 -j 2
signoff sim signoff/bear.toml thd_sweep --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at tone_hz=5000 --at vin_pp=0.01 -j 2
signoff sim signoff/bear.toml thd_eeg_sweep --corner ff_cold,ff_hot --at vdd=1.4 --at tone_hz=100 --at vin_pp=0.01 -j 2
signoff sim signoff/bear.toml thd_sweep --corner ff_cold,ff_hot --at vdd=1.4 --at tone_hz=5000 --at vin_pp=0.01 -j 2
```

The 80 runs took about 59 min of single-core simulation time and 31 min 53 s of wall time at
`-j 2`. Both decks scale their time step and length with `tone_hz`, so each point is a whole
number of periods at 200 (thd) or 500 (thd_eeg) points a period. The 100 Hz point is taken with
hp_sel low and the 5 kHz point with hp_sel high, the settings whose passband holds them. At 5 kHz
the harmonics lie at or above the low-pass corner and are filtered, and the gain is already 0.5 to
0.9 dB down.

To keep the sweep near an hour of simulation time, tt at 1.4 V and the 2 mVpp points at 1.4 V
were left out. ss_cold and ss_hot already run at 1.4 V.

## Results

Each entry is the THD in % (harmonics 2 to 5) and the gain from source to differential output in
dB. Entries in bold are above the 1 % limit.

At 10 Hz with hp_sel low:

| Corner | Supply | 2 mVpp | 5 mVpp | 10 mVpp | 15 mVpp | 20 mVpp |
|---|---|---|---|---|---|---|
| tt | 1.6 V | 0.0412 / 33.78 | 0.103 / 33.81 | 0.152 / 33.82 | **1.39 / 33.68** | **4.41 / 33.12** |
| ss_cold | 1.4 V | 0.0453 / 33.79 | 0.108 / 33.82 | 0.149 / 33.84 | 0.796 / 33.78 | **4.1 / 33.31** |
| ss_hot | 1.4 V | 0.0363 / 33.77 | 0.0966 / 33.80 | 0.234 / 33.77 | **2.6 / 33.26** | **4.59 / 32.48** |
| ff_cold | 1.8 V | 0.0417 / 33.78 | 0.103 / 33.81 | 0.165 / 33.83 | 0.705 / 33.78 | **3.8 / 33.34** |
| ff_cold | 1.4 V | not run | 0.107 / 33.80 | 0.18 / 33.81 | **1.41 / 33.67** | **5.31 / 33.06** |
| ff_hot | 1.8 V | 0.0427 / 33.73 | 0.124 / 33.76 | 0.154 / 33.73 | **2.14 / 33.16** | **4.07 / 32.32** |
| ff_hot | 1.4 V | not run | 0.15 / 33.72 | 0.526 / 33.62 | **3.11 / 32.88** | **4.63 / 31.98** |

At 1 kHz with hp_sel high:

| Corner | Supply | 2 mVpp | 5 mVpp | 10 mVpp | 15 mVpp | 20 mVpp |
|---|---|---|---|---|---|---|
| tt | 1.6 V | 0.0431 / 33.77 | 0.103 / 33.78 | 0.0644 / 33.80 | **1.44 / 33.66** | **5.69 / 33.01** |
| ss_cold | 1.4 V | 0.0368 / 33.77 | 0.0619 / 33.79 | 0.169 / 33.81 | 0.841 / 33.78 | **4.51 / 33.27** |
| ss_hot | 1.4 V | 0.0361 / 33.75 | 0.0912 / 33.76 | 0.269 / 33.74 | **3.57 / 33.27** | **7.76 / 32.41** |
| ff_cold | 1.8 V | 0.0468 / 33.77 | 0.107 / 33.79 | 0.0922 / 33.81 | 0.586 / 33.78 | **4.19 / 33.32** |
| ff_cold | 1.4 V | not run | 0.114 / 33.78 | 0.0947 / 33.79 | **1.35 / 33.67** | **5.78 / 33.01** |
| ff_hot | 1.8 V | 0.047 / 33.72 | 0.122 / 33.74 | 0.181 / 33.74 | **3.3 / 33.31** | **7.27 / 32.50** |
| ff_hot | 1.4 V | not run | 0.148 / 33.70 | 0.668 / 33.64 | **4.81 / 32.96** | **9.09 / 31.99** |

At 10 mVpp against frequency (hp_sel low at 10 and 100 Hz, high at 1 and 5 kHz):

| Corner | Supply | 10 Hz, low | 100 Hz, low | 1 kHz, high | 5 kHz, high |
|---|---|---|---|---|---|
| tt | 1.6 V | 0.152 / 33.82 | 0.0626 / 33.83 | 0.0644 / 33.80 | 0.0902 / 33.13 |
| ss_cold | 1.4 V | 0.149 / 33.84 | 0.0706 / 33.84 | 0.169 / 33.81 | 0.0864 / 33.00 |
| ss_hot | 1.4 V | 0.234 / 33.77 | 0.275 / 33.79 | 0.269 / 33.74 | 0.122 / 32.81 |
| ff_cold | 1.8 V | 0.165 / 33.83 | 0.0696 / 33.83 | 0.0922 / 33.81 | 0.0828 / 33.33 |
| ff_cold | 1.4 V | 0.18 / 33.81 | 0.0636 / 33.82 | 0.0947 / 33.79 | 0.0926 / 33.29 |
| ff_hot | 1.8 V | 0.154 / 33.73 | 0.175 / 33.77 | 0.181 / 33.74 | 0.134 / 33.14 |
| ff_hot | 1.4 V | 0.526 / 33.62 | 0.683 / 33.67 | 0.668 / 33.64 | 0.264 / 33.05 |

## Observations

- Every point up to the full scale of 10 mVpp is under 1 %. The worst is ff_hot at 1.4 V, with
  0.683 % at 100 Hz, 0.668 % at 1 kHz and 0.526 % at 10 Hz. At its own 1.8 V the same corner
  stays under 0.19 %.
- At 15 mVpp the THD is above 1 % at tt, ss_hot and ff_hot, and at ff_cold with 1.4 V (1.35 to
  4.81 %). Only ss_cold and ff_cold at their own supply stay under it (0.586 to 0.841 %).
- At 20 mVpp every corner is above 1 % (3.80 to 9.09 %). At ff_hot and 1.4 V the gain also falls
  to 31.98 dB at 10 Hz and 31.99 dB at 1 kHz, below the 32 dB of the gain row.
- 1.4 V is worse than the corner's own supply at every point of ff_hot and ff_cold from 10 mVpp up,
  except ff_cold at 100 Hz (0.064 % against 0.070 %).
- At tt and ff_cold the THD at 1 kHz is lower at 10 mVpp than at 5 mVpp (0.064 against 0.103 % at
  tt). We take this to be partial cancellation between two distortion mechanisms, which were not
  separated. A single point therefore does not bound its neighbours.

The 10 Hz points at 5 and 10 mVpp and the 1 kHz points at 5 and 10 mVpp agree with the CI rows
`thd_eeg`, `thd_supply`, `thd` and `thd_fullscale` on the same extracted core (for example
0.234 % at ss_hot and 10 mVpp, and 0.668 % at ff_hot, 1.4 V and 10 mVpp). The full scale stays at
10 mVpp, and nothing in the circuit was changed for this sweep.
