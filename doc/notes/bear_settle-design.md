# bear_settle: first cut

## Design

bear_settle holds the differential loop at zero while settle is high. Two pfet_01v8_lvt devices
in series join outp and outn through a middle node, and their gates are driven low by an
inverter on settle. The pseudo-resistors are still shorted by bear_replica at the same time, so
they set the common mode of xp and xn from the outputs as before, while the CMFB holds the
output common mode.

The short is deliberately soft. With the differential output loaded by R, the OTA's gain is
gm R/2 and flat up to well above the band where the shorted PRs make the feedback fall, so the
loop gain behaves like a single pole and crosses unity with 80 degrees or more of margin. A
loop gain of a few (4 to 22 dB) keeps most of the OTA offset stored on Cin at release, which a
hard short would not (see "Release" below). The margin falls as gm R grows, which sets the
upper end at sf_cold and ss_cold, where the devices are weakest.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | inverter supply |
| settle | input | CMOS level, high joins outp and outn |
| outp, outn | inout | OTA outputs |

| Device | Type | W/L (um) | Role |
|---|---|---|---|
| MSP | pfet_01v8_lvt | 0.42/0.5, nf=1 | outp to mid, well on outp |
| MSN | pfet_01v8_lvt | 0.42/0.5, nf=1 | outn to mid, well on outn, mirror image of MSP |
| MIP, MIN | pfet_01v8, nfet_01v8 | 0.84/0.15, 0.42/0.15 | settle inverter, drives settle_b |

Wire load estimates are 0.5 fF on mid and 5 fF on settle_b.

Each well sits on its own output, as in the pseudo-resistor, so the outer diffusions are at zero
bias and there is no body effect while the short is on. A single device with its well on vdd
(tried first, W=1 L=0.5) lost overdrive to body effect at 1.4 V, and its loop gain spread from
-6.8 dB at ff_hot to 14.4 dB at ss_cold, so the ff corners had no crossing and little storage. A well on one output, or on vcm_ref, would be forward biased by a large
differential swing or an overload. With the two wells, mid floats between the outputs while
settle is low and its junctions return their leakage to the outputs.

Nothing is added on xp or xn, so no junction or off-state conductance loads the summing nodes
and the high-pass corner only sees the small change in the OTA's output load. The two n-wells
leak to the substrate from the outputs, about 30 fA each at 70 C if scaled by edge length from
the PR well in the note "bear_replica and bear_pseudores: well and junction leakage at 70 C"
(an estimate, not simulated), which the OTA supplies without a measurable shift.

The length was chosen from a sweep of L with W=0.42 at the five corners of the specification
(`signoff sim signoff/bear.toml stability` with the devices as parameters): L=0.5 gives a
settle-high loop gain of 4.0 to 18.4 dB and a margin of 89.6 to 129.6 degrees, L=0.8 gives 7.9
to 23.7 dB and 71.4 to 112.3 degrees, and L=1.2 gives 11.2 to 27.3 dB and 59.8 to 100.1
degrees.

## Results

From the schematic, with
`signoff sim signoff/bear.toml stability startup supplystep hpf noise overload -j 2 --out build/spec5`,
the same command on `crossings/bear_crossings.toml`, and `signoff sim CONFIG ac thd -j 2` on both.
"Before" is the parent revision (0ae5e7d) run with the same decks.

Settle high, from the `stability` bench:

| Corner | DM loop gain, peak (dB) | DM margin (deg) | DM crossover (kHz) | CM margin (deg) |
|---|---|---|---|---|
| tt | 9.0 | 110.0 | 29.1 | 92.4 |
| ss_cold | 18.4 | 89.6 | 23.9 | 80.3 |
| ss_hot | 13.8 | 97.7 | 24.0 | 85.2 |
| ff_cold | 5.3 | 123.6 | 32.0 | 101.4 |
| ff_hot | 4.0 | 129.6 | 25.7 | 103.6 |
| sf_cold | 22.1 | 81.5 | 23.4 | 78.8 |
| sf_hot | 15.1 | 93.9 | 31.0 | 81.6 |
| fs_cold | 9.5 | 108.6 | 33.1 | 91.4 |
| fs_hot | 7.7 | 114.0 | 22.9 | 96.3 |
| ss_cold_low | 18.4 | 88.8 | 30.4 | 77.8 |
| ff_hot_high | 7.5 | 115.0 | 21.7 | 95.8 |

The peak equals the low-frequency loop gain at every corner, so the loop crosses unity once.
The failure that this fixes is in the note "Channel: low phase margin of the differential loop
while settle is high".

Settle low, the high-pass corner at the low setting (`hpf`), before and after:

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low | ff_hot_high |
|---|---|---|---|---|---|---|---|---|---|---|---|
| before (Hz) | 0.3197 | 0.2901 | 0.4438 | 0.3367 | 0.5380 | 0.2812 | 0.5812 | 0.4073 | 0.4455 | 0.3783 | 0.4598 |
| after (Hz) | 0.3189 | 0.2897 | 0.4438 | 0.3352 | 0.5380 | 0.2809 | 0.5812 | 0.4067 | 0.4455 | 0.3778 | 0.4598 |

The largest move is -0.44 % at ff_cold. At every corner of both configurations the other
settle-low figures moved by at most:

- 0.002 degrees on dm_pm_deg (92.5 to 95.7) and cm_pm_deg (72.1 to 75.8),
- 0.007 dB on the OTA gain at 10 Hz and 0.001 dB on the midband gain,
- 0.001 kHz on the low-pass corner and 0.0003 uVrms on the noise,
- 0.0001 percentage points on every THD row,
- 0.011 mV on the output common mode 2 ms after settle in the overload run (-2.60 mV at
  sf_cold is the largest, -2.59 mV before).

The `startup` and `supplystep` figures moved by -0.03 to +0.04 ms, except supplystep at sf_cold
(3.76 to 4.03 ms), and vres sets all of them. At the crossing corners the supplystep deck steps
from 1.4 V to the corner's own 1.4 V, so there it only repeats the settle pulse. startup still fails at ss_cold and sf_cold as it
did before, which is the subject of the note "Channel: common mode not settled when settle is
released 1 ms after the ramp".

## Release

At release the loop must move xp - xn from the value that it held during settle to the OTA
offset, and the charge that this takes appears at the output amplified by (Cin + Cf + Cp)/Cf,
about 55. With a settle loop gain of T the step is about 55 V_os/(1 + T), which then decays with
the high-pass time constant. A hard short would give the full 55 V_os.

`signoff sim signoff/bear.toml startup --corner tt --samples 6 -j 2` on both revisions gives the
differential output, less its operating point, after settle is released:

| Sample | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|
| operating point outp - outn (mV) | -0.40 | +0.36 | +0.17 | -0.06 | -0.02 | -0.44 |
| step at 2 ms, before (mV) | -0.19 | -0.25 | -0.31 | +0.16 | -0.04 | -0.07 |
| step at 2 ms, after (mV) | -4.38 | +3.12 | +1.94 | -0.03 | -0.28 | -1.49 |
| step at 80 ms, after (mV) | -3.85 | +2.80 | +1.72 | -0.03 | -0.24 | -1.24 |

This is the cost of the fix, 4.4 mV at worst in six samples at tt against the 20 mV that the
startup row allows, and by the estimate above it is largest at ff_hot, where the loop gain is lowest (not run with
samples).
