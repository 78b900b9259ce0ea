# Channel: low phase margin of the differential loop while settle is high

With settle low the differential loop has 92.6 degrees of phase margin at every corner. While
settle is high, which is the state at every power-up, supply step and artefact recovery, it had
only 31 to 46 degrees.

## Run

The `stability` bench repeats its double injection with settle high, after the settle-low runs
(`dm_settle_pm_deg`, `dm_settle_peak_db`, `cm_settle_pm_deg`, `cm_settle_peak_db`). The figures
below come from the schematic, with
`signoff sim signoff/bear.toml stability -j 2 --out build/spec5` and the same command on
`crossings/bear_crossings.toml`. The first column is the parent revision (0ae5e7d) run with the
present deck and post.

| Corner | DM margin before (deg) | DM crossover before (kHz) | DM peak now (dB) | DM margin now (deg) | CM margin, both (deg) |
|---|---|---|---|---|---|
| tt | 40.0 | 85.3 | 9.0 | 110.0 | 92.4 |
| ss_cold | 32.0 | 42.9 | 18.4 | 89.6 | 80.3 |
| ss_hot | 34.4 | 52.6 | 13.8 | 97.7 | 85.2 |
| ff_cold | 45.9 | 126.9 | 5.3 | 123.6 | 101.4 |
| ff_hot | 46.5 | 117.5 | 4.0 | 129.6 | 103.6 |
| sf_cold | 31.4 | 34.7 | 22.1 | 81.5 | 78.8 |
| sf_hot | 32.5 | 61.8 | 15.1 | 93.9 | 81.6 |
| fs_cold | 38.5 | 95.7 | 9.5 | 108.6 | 91.4 |
| fs_hot | 41.4 | 74.9 | 7.7 | 114.0 | 96.3 |
| ss_cold_low | 31.0 | 53.7 | 18.4 | 88.8 | 77.8 |
| ff_hot_high | 41.1 | 73.9 | 7.5 | 115.0 | 95.8 |

Before the fix the settle-high loop gain was the OTA's full open-loop gain (57.6 to 69.0 dB at
low frequency). The common-mode loop is not changed by the fix.

## Cause

Settle pulls the pseudo-resistor gate line to vss, so each PR conducts about 0.3 to 1.8 MOhm
(1.8 MOhm at ss_cold). The feedback factor is then 1 at DC and falls to Cf/(Cin + Cf + Cp)
above 1/(2 pi R_on Cf). Between the pole at 1/(2 pi R_on (Cin + Cf + Cp)), 3.4 kHz at ss_cold,
and that zero, the feedback falls at 20 dB per decade while the OTA, loaded only by Cband, falls
at another 20 dB per decade. The loop crossed unity there, at 35 to 127 kHz, with 134 to 149
degrees of lag. Shorting the PRs harder does not help, because with unity feedback up to the
crossover the loop would cross near the OTA's unity-gain frequency, close to the non-dominant
poles at the cascode nodes near 1 MHz.

## Fix

bear_settle joins outp and outn through two series pfet_01v8_lvt devices while settle is high
(the note "bear_settle: first cut"). The differential output then sees a few hundred kOhm, so
the OTA's gain is flat at gm R/2 (4 to 22 dB) over the band where the feedback falls, and the
loop crosses unity while only the feedback adds lag. No device is added on xp or xn, and the
settle logic in bear_replica is unchanged.
