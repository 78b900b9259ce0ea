# bear_cmfb: output common mode falls with a large differential swing

The sense devices work in weak inversion, so sense follows the larger output rather than the
mean. With 62 mV a side held at DC, blk_ota reports vcm_swing_mv of -39.0 mV at tt, -38.8 mV at
ss_cold and -37.0 mV at ff_hot with 1.4 V: the CMFB lowers the output common mode until the sense
node matches refarm again. The figure comes from the swing copy of the bench, where sources in
the DC feedback paths hold outp - outn at 124 mV with the inputs at the common mode.

For a 1 kHz tone the sense capacitors carry the signal and the devices only rectify it, so the
shift is smaller. For a sine of peak a on each side it is n Ut ln(I0(a/(n Ut))), about 24 mV at
ss_cold for 62 mV, against ln(cosh(a/(n Ut))) for the DC case.

The shift came out of the sink headroom at 1.4 V (0.20 V at ss_cold at rest) and moved the
pseudo-resistors' source level. It was fixed by the resistive averager (the note "bear_cmfb:
resistive averager"). With 0.25 V a side held, the output common mode now moves by at most 0.1
mV from rest at every corner.
