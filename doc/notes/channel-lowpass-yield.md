# Channel: low-pass corner below 7 kHz in mismatch samples at ss_hot

The first channel carried Cband of 15 units of 20 x 20 um a side (12.2 pF nominal). The
`lowpass` row was met at every corner, with 7.52 kHz at ss_hot against the 7 kHz limit, but a
mismatch run of the same bench (`signoff sim signoff/bear.toml ac --corner ss_hot --samples 20`)
spread it from 6.81 to 8.21 kHz (sigma 0.40 kHz). A 50-sample run of the design review put 6 of
50 samples below 7 kHz.

## Cause

All 20 OTA tail units hang on the one vbp line, so the mirror's mismatch (a 6.5 % sigma common
to every vbp consumer at tt, from blk_mirror) moves the whole stack current, the pairs' gm and
the low-pass corner together. The nominal corner had only 7 % of margin at ss_hot, while ff_cold
sat at 11 kHz against a 20 kHz limit.

## Fix

Cband is 12 units a side (9.7 pF nominal). The same runs on the 12-unit channel gave 9.02 kHz
nominal at ss_hot (8.16 to 9.84 kHz over 20 samples) and 13.1 kHz at ff_cold (11.8 to 14.5 kHz).
Noise, THD and both phase margins moved by under 1 % or improved. The project row
`lowpass_yield` now holds the row over 50 samples at ss_hot and ff_cold, and its worst sample in
the `signoff run` of 2026-12-24 is 7.96 kHz.
