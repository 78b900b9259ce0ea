# bear_cmfb: full-scale THD once the common mode holds

With the averager in place, the project row thd_fullscale (10 mVpp at 1 kHz, hp_sel high, 1.4 V,
at most 1 %) is missed on the schematics.
`signoff sim signoff/bear.toml thd --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at vdd=1.4
--at vin_pp=0.01 --schematic -j 3` gives:

| | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| first cut, thd_pct | 0.076 | 0.181 | 0.263 | 0.103 | 0.650 |
| averager, thd_pct | 0.874 | 0.989 | 0.528 | 1.222 | 0.917 |

On the extracted core as drawn now (serpentine resistors and clamps), the same run without
`--schematic` gives 0.826 % at tt, 0.941 % at ss_cold, 0.499 % at ss_hot, 1.150 % at ff_cold and
0.913 % at ff_hot. At 5 mVpp the thd row is still met (0.223 % at ff_cold, 1.4 V,
the worst, on the schematics). thd_eeg at 10 mVpp (10 Hz, hp_sel low) rose to 0.517 % at ss_hot
and 0.613 % at ff_hot (`signoff sim signoff/bear.toml thd_eeg --corner ss_hot,ff_hot --at
vin_pp=0.01 -j 2`), against 0.234 % at its worst before, and stays within its 1 % limit.

## Cause

The distortion is third order and comes from the pseudo-resistors at the high setting, not
from the OTA or the CMFB. On the ff_cold deck with the internal nodes saved, the third harmonic
of the output is 1.22 % of the fundamental with hp_sel high and 0.019 % with hp_sel low, with the
same OTA and CMFB. The output common mode holds at 0.699 V with a 2f ripple of 10 uV.

In the first cut the sense diodes rectified the tone and pulled the output common mode down to
0.640 V (a 59 mV sag with a 46 mV ripple at 2f). The replica sets the pseudo-resistors' gate line
for sources at vcm_ref, so the sag left them conducting less and hid their nonlinearity. With the
common mode held at VDD/2 they conduct as the replica intends and their tanh-like current shows
in the output at full scale.

## Fix

None inside bear_cmfb: moving the common mode away from vcm_ref under a tone is the fault that
the averager removes. The row needs a pseudo-resistor with a wider linear range at the high
setting, or a decision on the row.
