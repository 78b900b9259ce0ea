# Channel: CI time on the extracted core

The first `signoff run signoff/bear.toml` with the OTA, CMFB and Cin/Cf array simulated from
their extraction took 26 min 40 s on 8 cores (2026-12-24), against about 14 min on the
schematic with `-j 5`. With bear_core and the build, CI would have reached its 30 minutes.

## Cause

- The extracted cells carry every finger and dummy as its own device. The OTA has 188 devices
  against 78 in its schematic, and the CMFB 103 against 70, so each time step costs about twice
  as much. One thd_eeg record at ff_hot took 2 min 55 s extracted and 1 min 32 s on the
  schematic (`signoff sim ... thd_eeg --corner ff_hot --at vin_pp=0.01 -j 1`).
- The 10 Hz distortion record (thd_eeg, 2 s) was capped at a 50 us step, 40,000 steps at least,
  and the planted fault dummy_well reruns it at every corner. Its ten records took 2600 s of CPU
  in the row and as much again in the fault.

## Fix

The step caps of the two distortion records were loosened where the simulator's own error
control already sets a finer step. The figures do not move:

| Row, corner | Old step | Old figure | New step | New figure |
|---|---|---|---|---|
| thd_eeg, ss_hot, 10 mVpp | 50 us | 0.23378 % | 200 us | 0.23378 % |
| thd_eeg, ff_hot, 5 mVpp | 50 us | 0.12434 % | 200 us | 0.12432 % |
| thd_eeg, ff_hot, 10 mVpp | 50 us | 0.15431 % | 200 us | 0.15434 % |
| thd, ff_hot at 1.4 V | 2 us | 0.14604 % | 5 us | 0.14591 % |
| thd_supply, ff_hot | 2 us | 0.12034 % | 5 us | 0.12023 % |
| thd_fullscale, ff_hot at 1.4 V | 2 us | 0.66564 % | 5 us | 0.66490 % |

The old figures come from that first extracted run, the new ones from `signoff sim
signoff/bear.toml thd_eeg --corner ss_hot,ff_hot --at vin_pp=0.005,0.01` and `signoff sim
signoff/bear.toml thd --corner ff_hot,ss_hot`, on the same extracted core. A 200 us step is
still 500 points a period at 10 Hz, and 5 us is 200 points a period at 1 kHz.

After the change `signoff run signoff/bear.toml` took 15 min 55 s, and the whole of `.ci/run` 17 min 6 s on a clean clone (2026-12-24).

The model bench (nine runs of about 70 s, one for each corner and for each condition of the
model_cmrr_yield row) and the cin_cut fault (a rebuilt and extracted array and five ac runs)
later took `.ci/run` to 22 min 32 s on a clean clone (2026-12-24). The spec check took 873 s
and the faults 416 s of it.

With every leaf drawn and the top cell's own configuration added, `.ci/run` took 15 min 6 s on a
clean clone with an empty HOME (2026-12-25, commit 7024fc7). `signoff/bear.toml` spent 593 s on
its rows and 226 s on its faults, `signoff/bear_channel.toml` 25 s on its rows at the five
corners and 10 s on its fault, and `signoff/bear_core.toml` 23 s and 11 s. The whole-channel
rows are cheap because they are ac and .noise runs, so they run at every corner.
