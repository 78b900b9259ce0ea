# bear_pseudores: input junction distortion at 10 Hz and 70 C

## Design

Each pseudo-resistor side has its n-well on `out`, so that the well leakage is drawn from the OTA output and never passes the PR channel (the note "bear_replica and bear_pseudores: well and junction leakage at 70 C"). The p+ diffusion of M2 on `in` therefore forms a junction with the well on `out`, at zero bias while no signal is present. At 10 Hz and the low setting the PR carries about 5 % of the current of Cf, so any nonlinear current on `in` appears in the output.

## Failure

The `thd_eeg` bench drives a 10 Hz differential tone with hp_sel low and reads THD over the last 5 periods of a 2 s record. At the stated full scale (10 mVpp at the input) the first cut gave 2.2 % at ff_hot and 1.85 to 2.25 % at every 70 C corner, while every cold corner stayed under 0.2 %. Run: `signoff sim signoff/bear.toml thd_eeg --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at vin_pp=0.005,0.01` and the same on `crossings/bear_crossings.toml` at its six corners, on the schematic.

| Corner | 5 mVpp, first cut (%) | 10 mVpp, first cut (%) | 5 mVpp, with dummy (%) | 10 mVpp, with dummy (%) |
|---|---|---|---|---|
| tt | 0.103 | 0.232 | 0.104 | 0.159 |
| ss_cold | 0.105 | 0.155 | 0.106 | 0.153 |
| ss_hot | 0.253 | 1.965 | 0.101 | 0.206 |
| ff_cold | 0.102 | 0.177 | 0.103 | 0.171 |
| ff_hot | 0.323 | 2.233 | 0.153 | 0.181 |
| sf_cold | 0.109 | 0.152 | 0.110 | 0.150 |
| sf_hot | 0.305 | 2.247 | 0.083 | 0.835 |
| fs_cold | 0.121 | 0.199 | 0.122 | 0.197 |
| fs_hot | 0.527 | 1.862 | 0.499 | 0.868 |
| ss_cold_low | 0.108 | 0.183 | 0.109 | 0.180 |
| ff_hot_high | 0.298 | 1.850 | 0.206 | 0.392 |

The gain at 10 Hz and 10 mVpp was 33.41 to 33.84 dB in the first cut and is 33.68 to 33.84 dB with the dummy at the five corners of the specification.

## Cause

At 70 C the input junction conducts far more than the PR channel once it is forward biased. With the channels held off, one side draws 243 fA from `in` when `out` sits 125 mV below it at ff_hot and ss_hot (`junction_a_fa` of `blk_pr`), against 117 to 129 fA that the channel's 0.97 to 1.07 TOhm carries linearly at the same voltage. At 0 and 27 C the same junction carries 0.1 to 3 fA.

The CMFB makes the forward bias larger than the tone alone. It senses the outputs in weak inversion and follows the higher one, so at full scale the output common mode falls by 53 to 57 mV (the note "Channel: input common-mode drift over a long 10 Hz record") and ripples at twice the tone frequency. The OTA inputs stay near their operating point for seconds, so at each negative peak the junction on `in` sees the tone's peak plus the common-mode drop. The junction current is exponential in that voltage and its odd part reaches the differential output. Its even part is rectified and pulls the input common mode down.

## Attempts

Each attempt was run as `signoff sim signoff/bear.toml thd_eeg --corner ff_hot --at vin_pp=0.01` on a variant of the channel or of the PR. The first two drive the PR gates from a controlled source in place of the gate line, only to find the best law before building it.

| Attempt | THD at ff_hot, 10 mVpp (%) |
|---|---|
| first cut, gate line from the replica | 2.23 |
| gate follows the PR's middle node with unit gain, offset from the replica | 2.68 |
| gate follows its own output with a gain of 0.35 (the point where the channel's weak-inversion law is odd) | 2.65 |
| the two units merged into one device of W=0.42 L=4, no middle node | 2.25 |
| junction dummy in a well on the other output (the fix) | 0.181 |

A gate that follows the device's own terminals does make the channel's law more symmetric, as a single side with `out` swung by 125 mV and `in` held showed at tt. It cannot remove the junction, which is outside the channel and grows faster than any gate law can compensate, and at 70 C it made the channel's own contribution worse. More units in series, or one longer unit, leave the diffusion on `in` in its well on `out` and change nothing.

## Fix

Each side carries a junction dummy M3, a pfet_01v8_lvt of the same W and L as M2, with its source on `in` and its drain and n-well on the other side's output (`cross`). Its gate is on vdd, so the channel is off. The diffusion on `in` matches that of M2, so `in` sees one junction to `out` and one to the opposite output. For a differential output swing the two currents add to an even function of the swing, which is common to both inputs and does not reach the differential output. In `blk_pr` the odd part of the input junction current at 125 mV is below 0.01 fA at every corner.

The same cancellation removes the junctions' linear conductance from the differential feedback, so the low setting at 70 C now follows the channel alone (the note "bear_pseudores: first cut"). The dummy adds no node, no bias current and no power. Its well sits on an output and its leakage is supplied by the OTA (about 30 fA at 70 C from the kit's diode data, scaled from the PR well of two units). For the common mode the two junctions add, which doubles the rectified current at 70 C and makes the input common mode drift faster at full scale (the note "Channel: input common-mode drift over a long 10 Hz record").

At the five corners of the specification the remaining THD at 10 mVpp is 0.15 to 0.21 %. With an ideal resistor of the PR's small-signal value in place of each side the same bench gives 0.149 % at ff_hot and 0.079 % at tt, so most of what remains comes from the OTA and the CMFB. The crossing corners at 70 C and 1.4 V keep more, 0.87 % at fs_hot, where the OTA's open-loop gain is 57.6 dB and the 1 kHz thd bench already reads 0.44 %, and 0.83 % at sf_hot, whose remaining part was not traced further. Every corner meets 1 % at 10 mVpp, so the full scale needs no qualification by frequency.

## Other rows

Run: `signoff sim signoff/bear.toml hpf noise startup thd power ac stability --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`, the same with `supplystep record eeg`, and `signoff sim crossings/bear_crossings.toml hpf noise startup thd ac stability --corner sf_cold,sf_hot,fs_cold,fs_hot,ss_cold_low,ff_hot_high -j 2`, on the schematic. The first cut's `hpf` and `noise` were run with the same commands on the channel without the dummy. Each figure is the worst over the corners named.

| Row | First cut | With dummy |
|---|---|---|
| highpass_low, five corners (Hz) | 0.538 (ff_hot) | 0.411 (ff_hot) |
| highpass_low, crossing corners (Hz) | 0.581 (sf_hot) | 0.453 (sf_hot) |
| highpass_high, five corners (Hz) | 39.7 (ss_hot) | 39.6 (ss_hot) |
| highpass_high, crossing corners (Hz) | 40.0 (fs_hot) | 39.9 (fs_hot) |
| noise, five corners (uVrms) | 5.071 (ff_hot) | 5.071 (ff_hot) |
| noise, crossing corners (uVrms) | not run | 5.15 (sf_hot) |
| thd, 1 kHz at 1.4 V (%) | | 0.196 (ff_hot) |
| thd_fullscale, 1 kHz at 10 mVpp and 1.4 V (%) | | 0.560 (ff_hot) |
| thd, crossing corners (%) | | 0.442 (fs_hot) |
| startup (ms) | | 3.98 (ff_hot), ss_cold and sf_cold fail |
| power at tt (uW) | | 5.10 |
| supply_step (ms) | | 3.98 (ff_hot) |
| function, 1 kHz record (dB) | | 33.65 to 33.75 |
| function_typical, 10 Hz record at tt (dB) | | 33.77 |

The lowest high-pass corners are unchanged, because the junctions matter only at 70 C and the low setting. Against the README's table the 1 kHz rows move by 0.007 % or less, and power and both phase margins are unchanged. The start-up failure of the 1 ms settle pulse at ss_cold is the same with and without the dummy (the note "Channel: common mode not settled when settle is released 1 ms after the ramp"). R_on stays at 1.79 MOhm at ss_cold, 39 us with 22 pF.
