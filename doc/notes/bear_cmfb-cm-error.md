# bear_cmfb: systematic CM error near the 3 mV limit in the first cut

In the first cut the error amplifier's tail units sat straight on vdd and the vsink master was
a plain diode unit. blk_ota gave an output CM error against vcm_ref of -2.45 mV at ss_cold,
+2.33 mV at ff_hot with 1.4 V and +0.91 mV at tt, against a limit of 3 mV. These came from the
present schematic with MTAILQ, MCASA and MCASR taken out, netlisted with xschem and run through
`signoff sim signoff/bear.toml blk_ota --corner C`.

## Cause

The CM loop settles where 20 OTA sinks carry the current of 20 OTA tail units, while the vsink
master carries half of the CMFB tail. Any ratio error between those four places has to be made
up by the error amplifier, and in weak inversion a fractional error e costs about
2 n Ut e of input offset, or 0.7 mV per percent. The units did not sit at the same Vds:

- the OTA tail units had 0.15 V at ss_cold against 0.45 V for the CMFB's tail units, a 6 %
  current difference,
- the OTA sinks had 0.20 to 0.29 V against the master diode's 0.5 to 0.58 V.

## Fix

- MTAILQ, a pfet_01v8_lvt at the OTA pair's density with its gate on vcm_ref, sits between the
  CMFB tail units and the pair, so those units see the OTA pair's common-source voltage.
- MCASA and MCASR, nfet_01v8 at the OTA NMOS pair's density with their gates on vcm_ref, hold the
  master and its dummy at the OTA's NMOS common-source voltage. vsink is taken from the top of
  MCASR, as in a low-voltage cascode mirror.

Neither adds current. The error is now -0.94 mV at ss_cold and within 0.3 mV at the other
corners (the note "bear_cmfb: first cut").
