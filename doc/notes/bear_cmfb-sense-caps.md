# bear_cmfb: sense capacitors across the averager

The natural place for the sense capacitors in the averager is across the two resistors, from
outp and outn to mid. With the two 10 x 10 um units there, `signoff sim signoff/bear.toml
blk_cmfb --corner tt,ss_cold --at vdd=1.4 --schematic` gave a CM loop crossing at 28.5 kHz with
45.8 deg of phase margin at tt and 47.9 deg at ss_cold.

## Cause

The kit's resistor model lumps half of each resistor's capacitance (about 1.35 pF) at each end,
so mid carries about 2.7 pF to vss. The two 0.2 pF units across the resistors then pass only
about 13 % of the common mode to mid at high frequency. From mid to sense the signal also has
to pass the sense diode, whose 16 nS against the capacitance of sense makes a pole at about 25
kHz, below the loop's crossing.

## Fix

The capacitors run from outp and outn to sense, as in the first cut, and bypass both the
resistors and the diode. The loop crosses at 61 to 75 kHz with 83 to 85 deg at every corner.
The twins stay between refarm and vcm_ref.
