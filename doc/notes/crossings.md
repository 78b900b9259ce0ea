# Channel and blocks at the crossing corners

The five corners of the specification pair slow transistors with high passives at 1.4 V and fast
ones with low passives at 1.8 V. We also run the channel where those pairings cross: the kit's
skewed processes, and slow or fast transistors against the other passive extreme, all at 1.4 V.
`make crossings` runs them from `crossings/bear_crossings.toml`, which CI does not run.

| Corner | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| sf_cold | sf | 1.4 V | 0 C | high |
| sf_hot | sf | 1.4 V | 70 C | low |
| fs_cold | fs | 1.4 V | 0 C | low |
| fs_hot | fs | 1.4 V | 70 C | high |
| ss_cold_low | ss | 1.4 V | 0 C | low |
| ff_hot_high | ff | 1.4 V | 70 C | high |
| ff_hot_low | ff | 1.4 V | 70 C | low |

## Channel

`signoff run crossings/bear_crossings.toml -j 2` on 2026-12-24, schematic netlists of every block
(the OTA with its 360/8 cascodes, and without the wire-load estimates that the three drawn cells
lost). Every row is met at every crossing.

| Row | Limit | Worst | Where | Best |
|---|---|---|---|---|
| gain | 32 to 36 dB | 33.52 dB | fs_hot | 33.78 dB |
| lowpass | 7 to 20 kHz | 10.09 kHz | ff_hot_high | 13.69 kHz |
| noise | at most 8 uVrms | 5.13 uVrms | sf_hot | 4.57 uVrms |
| highpass_low | at most 1 Hz | 0.479 Hz | ff_hot_low | 0.281 Hz |
| highpass_high | at least 10 Hz | 40.5 Hz | sf_cold | 59.1 Hz |
| thd, 5 mVpp at 1 kHz | at most 1 % | 0.291 % | fs_hot | 0.061 % |
| ota_gain | at least 60 dB | 61.42 dB | fs_hot | 69.89 dB |
| stability_dm | at least 60 deg | 92.3 deg | sf_hot | 94.1 deg |
| stability_cm | at least 45 deg | 71.8 deg | ss_cold_low | 75.5 deg |
| startup | at most 50 ms | 7.97 ms | sf_cold | 7.15 ms |
| settle_margin | at least 2 | 3.52 | sf_cold | 10.1 |
| stability_dm_settle | at least 45 deg | 82.9 deg | sf_cold | 115.2 deg |
| stability_cm_settle | at least 45 deg | 76.9 deg | ss_cold_low | 95.2 deg |
| thd_eeg, 10 Hz at 5 and 10 mVpp | at most 1 % | 0.871 % | sf_hot, 10 mVpp | 0.079 % |

Before the OTA's cascodes were lengthened, ota_gain was 57.6 dB at fs_hot (the note "bear_ota:
stack headroom at every process"), and startup failed at sf_cold with the 1 ms settle pulse of
the time (the note "Channel: common mode not settled when settle is released 1 ms after the
ramp"). Both are mended, and every crossing row is met in this run.

## Blocks

`signoff sim crossings/bear_crossings.toml blk_ota blk_cmfb blk_pr blk_replica blk_mirror blk_caps
--corner sf_cold,sf_hot,fs_cold,fs_hot,ss_cold_low,ff_hot_high,ff_hot_low -j 2`, the same date and
netlists. Each block's shortest bench, once at each crossing.

| Figure | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low | ff_hot_high | ff_hot_low |
|---|---|---|---|---|---|---|---|
| OTA open-loop gain (dB) | 69.5 | 69.1 | 69.4 | 61.3 | 69.9 | 66.1 | 66.1 |
| OTA PMOS pair Vsg (V) | 0.591 | 0.480 | 0.368 | 0.252 | 0.550 | 0.301 | 0.301 |
| OTA tail Vds (V) | 0.111 | 0.221 | 0.332 | 0.448 | 0.152 | 0.400 | 0.400 |
| OTA PMOS cascode Vds (V) | 0.478 | 0.356 | 0.258 | 0.134 | 0.437 | 0.181 | 0.181 |
| CMFB output common-mode error (mV) | -2.60 | -0.72 | -0.23 | 0.30 | -1.32 | -0.03 | -0.03 |
| CMFB loop phase margin (deg) | 76.8 | 76.6 | 77.4 | 76.8 | 76.5 | 77.2 | 76.9 |
| PR high-pass corner, low setting (Hz) | 0.299 | 0.460 | 0.409 | 0.369 | 0.388 | 0.371 | 0.482 |
| Replica vres settling, low setting (ms) | 4.31 | 3.39 | 3.00 | 3.41 | 3.00 | 3.47 | 3.47 |
| Replica vres settling, high setting (ms) | 0.16 | 1.12 | 1.11 | 1.11 | 0.16 | 1.11 | 1.11 |
| Mirror PMOS load error (%) | 0.64 | 1.33 | 2.56 | 5.47 | 0.95 | 3.65 | 3.65 |
| Mirror NMOS load error (%) | -0.72 | 0.36 | -1.43 | -0.34 | -1.23 | 0.16 | 0.16 |
| Mirror least unit Vds (V) | 0.216 | 0.269 | 0.285 | 0.212 | 0.318 | 0.263 | 0.263 |
| Cin/Cf ratio (dB) | 33.98 | 33.98 | 33.98 | 33.98 | 33.98 | 33.98 | 33.98 |

Every block works at every crossing. Three figures sit at an edge and are already listed:

- The OTA tail has 0.111 V at sf_cold, less than the 0.152 V at ss_cold (ota_tail_headroom in
  `signoff/pending`). The stack current there is 1.73 uA instead of 2.0 uA, and the channel's
  rows still hold.
- The replica's low setting settles in 4.3 ms at sf_cold after settle is released, inside the
  5 ms that the port table asks settle to be held and far inside the 50 ms of startup.
- The mirror's PMOS loads run 5.5 % high at fs_hot, where the PMOS cascode MP2 has 0.076 V (the
  note "bear_mirror: PMOS cascode bias left MP1 in triode at ff_hot"). The lowpass rows at 80 and 120 nA of iref cover a
  larger shift.

## Rerun with the redrawn core

`make crossings` on 2026-12-25, schematic netlists of every block, with the larger NMOS input
pair, the CMFB's resistive averager and both replica taps one ladder stage lower. The block
benches and `signoff run crossings/bear_crossings.toml -j 4` took 3 min 33 s. 13 of the 14 rows
are met at every crossing.

| Row | Limit | Worst | Where | Best |
|---|---|---|---|---|
| gain | 32 to 36 dB | 33.54 dB | fs_hot | 33.79 dB |
| lowpass | 7 to 20 kHz | 10.92 kHz | ff_hot_high | 14.70 kHz |
| noise | at most 8 uVrms | 4.78 uVrms | sf_hot | 4.16 uVrms |
| highpass_low | at most 1 Hz | 0.262 Hz | ff_hot_low | 0.136 Hz |
| highpass_high | at least 10 Hz | 19.8 Hz | sf_cold | 28.9 Hz |
| thd, 5 mVpp at 1 kHz | at most 1 % | 0.491 % | fs_hot | 0.071 % |
| ota_gain | at least 60 dB | 62.10 dB | fs_hot | 71.75 dB |
| stability_dm | at least 60 deg | 92.4 deg | sf_cold | 94.1 deg |
| stability_cm | at least 45 deg | 72.6 deg | ss_cold_low | 78.0 deg |
| startup | at most 50 ms | 10.58 ms | sf_hot | 7.82 ms |
| settle_margin | at least 2 | 2.66 | sf_cold | 6.46 |
| stability_dm_settle | at least 45 deg | 85.3 deg | sf_cold | 115.6 deg |
| stability_cm_settle | at least 45 deg | 77.8 deg | ss_cold_low | 98.1 deg |
| thd_eeg, 10 Hz at 5 and 10 mVpp | at most 1 % | 2.95 % | fs_hot, 10 mVpp | 0.066 % |

thd_eeg fails at fs_hot with 10 mVpp (0.52 % with 5 mVpp), with the gain compressed to
32.88 dB. The same corner gives 2.73 % at 1 kHz with 10 mVpp (`signoff sim
crossings/bear_crossings.toml thd --corner fs_hot --at vin_pp=0.01`), THD reaches 1 % at about
6.5 mVpp at both tones (0.78 and 0.83 % at 6 mVpp, 1.16 and 1.23 % at 7 mVpp), and the step
bench leaves 28.3 dB of gain with the 10 mV step held. The cause is the PMOS half of the stack.
The outputs and the OTA inputs share one DC level, so the PMOS pair's Vsg, 0.252 V at fs, 1.4 V
and 70 C, holds both the pair (0.118 V) and its cascode (0.134 V). At full scale the upper
output rises 0.125 V, which leaves the cascode almost no Vsd. The first CMFB let the output
common mode sag by about 60 mV at full scale, faster than the inputs follow at the low setting,
and that sag gave the PMOS cascodes room. The previous run's worst thd_eeg, 0.871 % at sf_hot,
came with that sag. The full scale at this crossing is listed as fullscale_fs_hot in
`signoff/pending` and is not mended in this revision. A smaller PMOS W/L would buy Vsg at a cost
in gm, noise and bandwidth.

The blocks' benches in the same run give the same OTA operating points as the note "bear_ota:
stack headroom at every process". With the low tap halved, the replica's vres takes up to
7.6 ms to settle at sf_cold after settle is released, longer than the 5 ms that settle is held.
The startup row, which also waits for vres, still holds at every crossing.

## Rerun with every leaf drawn

`make crossings` on 2026-12-25, with every leaf simulated from its extracted layout for the rows
and the block benches on the schematics (they probe devices by their schematic names, which the
extraction renumbers). 13 of the 14 rows are met at every crossing.

| Row | Limit | Worst | Where | Best |
|---|---|---|---|---|
| gain | 32 to 36 dB | 33.49 dB | fs_hot | 33.76 dB |
| lowpass | 7 to 20 kHz | 9.90 kHz | ff_hot_high | 13.01 kHz |
| noise | at most 8 uVrms | 4.96 uVrms | sf_hot | 4.30 uVrms |
| highpass_low | at most 1 Hz | 0.217 Hz | ff_hot_low | 0.130 Hz |
| highpass_high | at least 10 Hz | 19.0 Hz | sf_cold | 27.3 Hz |
| thd, 5 mVpp at 1 kHz | at most 1 % | 0.507 % | fs_hot | 0.067 % |
| ota_gain | at least 60 dB | 62.05 dB | fs_hot | 71.75 dB |
| stability_dm | at least 60 deg | 92.2 deg | sf_cold | 94.0 deg |
| stability_cm | at least 45 deg | 75.1 deg | ss_cold_low | 79.4 deg |
| startup | at most 50 ms | 34.29 ms | sf_cold | 9.82 ms |
| settle_margin | at least 2 | 2.46 | sf_cold | 5.91 |
| stability_dm_settle | at least 45 deg | 84.9 deg | sf_cold | 116.2 deg |
| stability_cm_settle | at least 45 deg | 80.9 deg | ss_cold_low | 101.8 deg |
| thd_eeg, 10 Hz at 5 and 10 mVpp | at most 1 % | 3.01 % | fs_hot, 10 mVpp | 0.061 % |

thd_eeg still fails at fs_hot with 10 mVpp, for the reason above (fullscale_fs_hot). The low-pass
corner is about 9 % lower than in the previous rerun, from the drawn band array's extra
capacitance. Start-up at sf_cold went from 10.6 to 34.3 ms, against 50 ms: vres is the last to
settle, and the replica's diode node x carries 60.0 fF of extracted wiring against the 10 fF
that its schematic estimated (the note "bear_replica: layout"). With the replica's first drawing
(88.5 fF on x) the same run gave 41.4 ms.

