# Channel: common mode not settled when settle is released 1 ms after the ramp

## Failure

The `startup` bench of the first channel released settle 1 ms after the supply ramp ended (1.11 ms after it started).
At ss_cold and sf_cold the common mode is still high then, and the pseudo-resistors freeze the
error on xp and xn for the rest of the record:

| Corner | outputs at release (mV) | xp, xn at release (mV) | xp, xn at 80 ms (mV) |
|---|---|---|---|
| ss_cold | +18.6 | +27.1 | +25.4 |
| sf_cold | +40.6 | +51.9 | +47.8 |

The figures are against the operating point, from the schematic, with
`signoff sim signoff/bear.toml startup --corner ss_cold -j 2` and
`signoff sim crossings/bear_crossings.toml startup --corner sf_cold -j 2`. The parent revision
(0ae5e7d) gives the same within 2.1 mV, so bear_settle neither causes nor cures it.

At ss_cold xp follows outn through R_on (1.79 MOhm with about 22 pF, 39 us) during settle, so it
trails the falling outputs (0.4 V/ms at release) and is left about 21 mV above them. After release
it recovers only through the low-setting pseudo-resistors, which takes minutes.

## Settle held high

The `settle` bench ramps the supply from 10 us to 110 us with settle held high throughout and
reports when the outputs, xp and xn last enter 1 mV of the settle-high operating point, counted
from the end of the ramp (`settled_ms`). Run on the schematic:
`signoff sim signoff/bear.toml settle` and `signoff sim crossings/bear_crossings.toml settle`,
at every corner.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low | ff_hot_high |
|---|---|---|---|---|---|---|---|---|---|---|---|
| settled_ms | 0.86 | 1.29 | 0.94 | 0.74 | 0.51 | 1.41 | 0.83 | 0.63 | 0.48 | 1.03 | 0.60 |

xp or xn is the last signal at every corner. With bear_settle in the channel the times move by
under 0.002 ms. settle must therefore stay high for at least 1.41 ms after the ramp ends at
sf_cold, where the first rule of the port table gave 1 ms.

## Cause

The slow part is the CMFB's sensing, not the switches. We ran a copy of the settle-held ramp deck with sense,
refarm, vcm_ref and vsink saved as well, at ss_cold and sf_cold. vcm_ref is final within
0.15 ms. During the ramp the outputs overshoot to 1.10 V (ss_cold) and 1.15 V (sf_cold) at
0.1 ms, because the OTA tail comes up before vsink, and the sense capacitors carry sense up to
1.07 and 1.11 V with them. refarm is carried to about 0.71 V by its capacitors on vcm_ref. Both
nodes must then fall to their DC levels (0.19 V at ss_cold, 0.13 V at sf_cold) with the sense
devices cut off, so only the 0.28 nA bias sinks discharge them, at 0.5 to 0.6 V/ms. While they
slew, sense and refarm differ by up to 80 mV and the CM loop holds the outputs up to 0.14 V
high (0.84 V at 0.75 ms at sf_cold against 0.697 V). The error ends when both reach their DC
levels, 1.4 to 1.5 ms after the ramp starts.

## Fix

The port table now asks for settle to be held for 5 ms after both the supply and iref are valid,
and for 5 ms after a supply step or an artefact. That is a margin of 3.5 over the 1.41 ms at
sf_cold. The project row `settle_margin` holds the ratio of the settle length to `settled_ms` at
2 or more at every corner of both configurations, and the startup and supplystep benches use the
same length (settle_hold in the bench fixture).

The cause in bear_cmfb is not removed. A settle-driven sink on sense and on refarm, in the ratio
of their bias currents, would take both to their DC levels within microseconds, and vsink brought
up with the OTA tail would stop the outputs overshooting during the ramp. Either would shorten
the settle length that the port table has to ask for.

A second settle path through the pseudo-resistor's junction dummy was tried and rejected. Driving
its gate low during settle joins each input to the other output as well as to its own, which
leaves the differential loop with no DC feedback while settle is high. Run as
`signoff sim signoff/bear.toml startup --corner tt` on that variant, the outputs latched at 0.15 V
and 0.83 V and did not recover within 80 ms.
