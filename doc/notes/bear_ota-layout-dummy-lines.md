# bear_ota: vdd dummy lines unbalance the outputs

The first layout ran pcasc, vss and the other bias lines on m4 over the left row ends, beside
outn, and only vdd on the right. In the redraw the left lines were first matched on the right
by vdd and vss lines of the same length and offset. The outputs then had equal total
capacitance, but outp had 1.67 fF more to vdd than outn, because its neighbours were vdd where
those of outn were pcasc and vbp.

## Fix

The bias lines themselves are mirrored: vbp leaves both tail gate straps, every PMOS cascode
gate strap drives a pcasc line on each side, and vdd and vss also run on both sides, all at the
same offsets (34.4, 36.0, 37.6 and 40.8 um) over the same length past the outputs. outn and outp
now see the same nets, and the split to vdd is 0.08 fF.
