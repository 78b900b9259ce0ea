# bear_caps: the bench was refused for not using vdd

## Failure

The first `blk_caps` deck held every pin at 0 V, since the array has no supply. `signoff sim signoff/bear.toml blk_caps --corner tt` refused it with "the deck of bench blk_caps never uses {vdd}, which this row or its corners set".

## Fix

The deck now biases xp, xn, outp and outn at `{vdd/2}`, which is where the OTA holds them in the channel, and leaves inp and inn at 0 V. The MIM model has no voltage coefficient, so the figures do not depend on it, but the bias is the channel's own. A second error in the same run ("indexing a scalar") came from reading `frequency[0]` after a one-point AC sweep, and the deck now uses `real(frequency)`.
