# Channel: iref tolerance and the low-pass corner

The OTA runs in weak inversion on 20 unit sources from vbp, so its transconductance and the
low-pass corner follow iref in proportion. The first channel stated no tolerance for iref. At
ss_hot its low-pass corner was 6.61, 7.83, 9.03 and 11.36 kHz for 70, 85, 100 and 130 nA, and
the worst of 50 mismatch samples was already 7.96 kHz at 100 nA, so a bias generator 30 % low
would have failed the lowpass row.

## Cause

- The nominal band sat low in its window, with 9.0 kHz at ss_hot against 7 kHz and 13.1 kHz at
  ff_cold against 20 kHz.
- The mirror's single copy into the vbp diode (MN3 and MP1) was common to every tail unit, so
  its mismatch moved the whole stack current. The low-pass corner had a sigma of 5.4 % at tt.

## Fix

- The vbp copy is four units on each side (the note "bear_mirror: first cut"), which cut the
  sigma at tt to 3.6 % (`signoff sim signoff/bear.toml ac --corner tt --samples 50`: 10.30 to
  11.90 kHz, against 9.62 to 12.08 kHz before). It costs 0.3 uA, and power at tt went from
  5.10 to 5.59 uW.
- Cband is 11 units of 20 x 20 um a side (8.9 pF nominal) instead of 12, which centres the band
  between the two extremes of iref.
- The port table states iref as 100 nA with a tolerance of 20 %. Project rows hold lowpass over
  50 samples, noise and both high-pass rows at 80 and 120 nA.

The same run at both ends of the range, on the schematic with both changes
(`signoff sim signoff/bear.toml ac --corner ss_hot,ff_cold --samples 50 --at iref_na=80,100,120`):

| Corner | iref (nA) | nominal (kHz) | 50 samples (kHz) |
|---|---|---|---|
| ss_hot | 80 | 7.95 | 7.45 to 8.56 |
| ss_hot | 100 | 9.66 | 9.10 to 10.37 |
| ss_hot | 120 | 11.34 | 10.70 to 12.13 |
| ff_cold | 80 | 11.53 | 10.71 to 12.57 |
| ff_cold | 100 | 14.08 | 13.06 to 15.25 |
| ff_cold | 120 | 16.54 | 15.38 to 17.90 |

The noise row has room at both ends. Before the fix, `signoff sim signoff/bear.toml noise
--corner ss_hot,ff_hot --at iref_na=80,120` gave 5.23 and 4.87 uVrms at ss_hot and 5.28 and 4.93
uVrms at ff_hot.

## With the drawn core

The first full run on the extracted OTA, CMFB and Cin/Cf array, with the OTA's 360/8 cascodes
(`signoff run signoff/bear.toml`, 2026-12-24), met every row, but lowpass_iref fell to
7.12 kHz at ss_hot with 80 nA (sample 45), and its highest value was 16.78 kHz at ff_cold with
120 nA. Against the last schematic run (9.66 kHz at ss_hot) the band sat about 5 % lower, from the
longer cascodes and the extracted wiring together, which were not run apart. Cband is now 10 units a side (8.1 pF nominal), which puts the band back in
the middle of the limits. `signoff sim signoff/bear.toml ac noise --corner
tt,ss_hot,ff_cold,ff_hot -j 8` on the extracted core gives:

| Row | 11 units | 10 units |
|---|---|---|
| lowpass | 9.22 to 13.30 kHz | 9.93 to 14.31 kHz |
| lowpass_yield, 50 samples | 8.66 to 14.31 kHz | 9.31 to 15.37 kHz |
| lowpass_iref, 50 samples at 80 and 120 nA | 7.12 to 16.78 kHz | 7.65 to 18.04 kHz |
| noise | at most 5.27 uVrms | at most 5.27 uVrms |
| noise_iref | at most 5.48 uVrms | at most 5.48 uVrms |
