# Channel: long spectra from the model

A noise spectrum down to 0.05 Hz needs a transient of minutes, and ngspice's devices are silent
in transient, so the long spectra come from the model instead. `make spectra` runs the model
bench at the five corners of the specification and then `bear/spectra.py`, which evaluates the
fitted model (the OTA's white and flicker terms through the divider, plus the pseudo-resistors'
4kTg) over any band and the model's gain response from 0.01 Hz to 100 kHz.

Run: `make spectra`, 2026-12-24, with the OTA, CMFB and array extracted. The table is the
script's own output.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| input noise, 0.5 to 100 Hz (uVrms) | 2.915 | 2.723 | 3.006 | 2.954 | 3.333 |
| input noise, 1 Hz to 10 kHz (uVrms) | 5.087 | 4.841 | 5.374 | 4.971 | 5.557 |
| input noise, 300 Hz to 10 kHz (uVrms) | 4.175 | 3.976 | 4.472 | 4.023 | 4.550 |
| input noise, 0.05 Hz to 20 kHz (uVrms) | 8.296 | 7.613 | 8.821 | 8.288 | 9.836 |
| density at 0.1 Hz (nV/rtHz) | 12650 | 11080 | 13360 | 13130 | 16300 |
| density at 1 Hz (nV/rtHz) | 1507 | 1362 | 1573 | 1547 | 1841 |
| density at 10 Hz (nV/rtHz) | 345.6 | 330.4 | 352.8 | 347.1 | 373.8 |
| density at 100 Hz (nV/rtHz) | 125.9 | 121.6 | 128.6 | 125.4 | 132.6 |
| density at 1 kHz (nV/rtHz) | 55.39 | 53.11 | 58.03 | 54.21 | 59.35 |
| density at 10 kHz (nV/rtHz) | 35.45 | 33.52 | 38.81 | 33.59 | 39.29 |
| gain at 1 kHz (dB) | 33.77 | 33.77 | 33.75 | 33.78 | 33.73 |
| f_HP, hp_sel low (Hz) | 0.308 | 0.291 | 0.339 | 0.321 | 0.395 |
| f_HP, hp_sel high (Hz) | 44.42 | 44.00 | 39.36 | 49.31 | 46.76 |
| low-pass corner (kHz) | 12.00 | 10.88 | 9.88 | 14.26 | 12.57 |

Below a few hertz the pseudo-resistors' noise, which falls as 1/f^2 at the input, rises above
the OTA's flicker. In the EEG band (0.5 to 100 Hz) the channel adds 2.7 to 3.3 uVrms. The widest
band, 0.05 Hz to 20 kHz, reads 7.6 to 9.8 uVrms. That band is not a row of the specification,
whose noise limit of 8 uVrms holds from 1 Hz to 10 kHz, where the model gives 4.84 to 5.56 uVrms.
Most of the wide band's excess is the pseudo-resistors below 1 Hz, where the high-pass corner
already removes the signal. The pseudo-resistor term is the one that the simulator's .noise
leaves out (the note "BEAR model: four effects fitted from block simulations").

Nothing in this table is a pass or a failure against a limit, except the 1 Hz to 10 kHz noise,
the gain and the corners, which the channel's own rows judge on transistors.
