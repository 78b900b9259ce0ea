# bear_cmfb: output common mode falls with a large differential swing

The sense devices work in weak inversion, so sense follows the larger output rather than the
mean. With 62 mV a side held at DC, blk_ota reports vcm_swing_mv of -39.0 mV at tt, -38.8 mV at
ss_cold and -37.0 mV at ff_hot with 1.4 V: the CMFB lowers the output common mode until the sense
node matches refarm again. The figure comes from the swing copy of the bench, where sources in
the DC feedback paths hold outp - outn at 124 mV with the inputs at the common mode.

For a 1 kHz tone the sense capacitors carry the signal and the devices only rectify it, so the
shift is smaller. For a sine of peak a on each side it is n Ut ln(I0(a/(n Ut))), about 24 mV at
ss_cold for 62 mV, against ln(cosh(a/(n Ut))) for the DC case.

This has not been fixed in the first cut. The shift comes out of the sink headroom at 1.4 V
(0.20 V at ss_cold at rest) and moves the pseudo-resistors' source level, so the high-pass
corner during the THD test is shifted. Ways out are a linear sense (capacitive only, with a
reset) or sense devices with a wider linear range, both with their own leakage and start-up
cost. The differential gain is not hurt: gain_swing_db is 66.6 dB at its worst corner, ff_hot
with 1.4 V, higher than at rest because the two sense devices in series load the outputs less.
