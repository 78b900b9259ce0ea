# bear_ota: open-loop gain below 60 dB in the first cut

The first cut used a 90/1.1 pfet_01v8_lvt pair with cascodes of the same size and biased each
CMFB sense device at 1.2 nA. blk_ota gave 57.7 dB at tt, 58.1 dB at ss_cold, 54.9 dB at ff_hot
and 52.9 dB at ff_hot with 1.4 V. These came from the present schematics with those first-cut
PMOS devices and sense bias put back, netlisted with xschem and run through
`signoff sim signoff/bear.toml blk_ota --corner C`.

## Cause

Three conductances of similar size loaded each output:

- The PMOS input device sits at only 0.12 to 0.15 V of Vsd, and there pfet_01v8_lvt has a gds of
  1.1 to 1.7 uS at 1 uA, against 0.4 uS at 0.6 V. With a 90/1.1 cascode at 0.2 to 0.3 V
  (gm/gds about 40) the PMOS side came to about 35 MOhm.
- A sense device at 1.2 nA has 1/gm of about 36 MOhm.
- The NMOS side was already about 300 MOhm.

The headroom (the note "bear_ota: stack headroom at ss_cold and ff_hot") rules out a larger Vsd for the PMOS input device.

## Fix

- PMOS pair at 164/2 (same W/L, so the same Vsg) for less drain conductance at low Vsd.
- PMOS cascode at 180/4 for a gm/gds of about 140.
- Sense devices at 0.28 nA each (1/gm about 130 MOhm), from 20 parallel units at 2.5 nA each
  and stacks of ten units.

blk_ota now gives 68.5 dB at tt and 63.2 dB at its worst corner, ff_hot with 1.4 V, where the
PMOS cascode has 0.17 V. The figures of every corner are in the note "bear_ota: first cut".
