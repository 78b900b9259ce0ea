# bear_ota: stack headroom at ss_cold and ff_hot

The first budget gave the PMOS pair a Vsg of 0.4 V and the NMOS pair a Vgs of 0.47 V at ss_cold, which
leaves 0.3 V for the tail and 0.23 V for the sinks. The kit does not reach those values at 1 uA.
A sweep of single devices at 1 uA, gate at VDD/2, drain 0.15 V beyond it, PMOS well on vdd
(ngspice on the kit's continuous models at the ss and ff corners) gave:

| Device | ss_cold | ff_hot | ff_hot at 1.4 V |
|---|---|---|---|
| pfet_01v8_lvt 90/1.1 (W/L 82) | Vsg 0.532 V | 0.315 V | 0.282 V |
| pfet_01v8_lvt 200/0.5 (W/L 400) | 0.432 V | 0.185 V | 0.155 V |
| nfet_01v8 120/2.5 (W/L 48) | Vgs 0.531 V | 0.484 V | 0.448 V |
| nfet_01v8 400/0.8 (W/L 500) | 0.488 V | 0.429 V | 0.394 V |

The PMOS pair spreads by about 0.21 V from ss_cold to ff_hot whatever its W/L, so the 1.4 V
window between 0.3 V at ff_hot and 0.7 V less the tail at ss_cold is only just wide enough. We
chose W/L 82 for the PMOS pair, which puts Vsg at 0.336 V at ff_hot and leaves the tail 0.152 V at
ss_cold. Going wider gives the tail more room but drops Vsg at ff_hot below 0.3 V. The NMOS Vgs
hardly moves with W/L beyond about 200, because short devices lose to their higher threshold, so
the NMOS pair is at W/L 283.

## Stack at the two extremes

From `signoff sim signoff/bear.toml blk_ota --corner ss_cold` and `--corner ff_hot` (and ff_hot
with `--at vdd=1.4`), schematic netlist, side p. Vdsat is the model's value. The tail and sink
units read it from the bench diode and the vsink master, which share their gate and source.

| Device | ss_cold Vds | ss_cold Vdsat | ff_hot Vds | ff_hot Vdsat | ff_hot 1.4 V Vds |
|---|---|---|---|---|---|
| MTAIL (unit) | 0.152 | 0.088 | 0.564 | 0.115 | 0.400 |
| MPP | 0.121 | 0.044 | 0.132 | 0.058 | 0.127 |
| MPCP | 0.428 | 0.044 | 0.204 | 0.059 | 0.173 |
| MNCP | 0.359 | 0.039 | 0.282 | 0.051 | 0.247 |
| MNP | 0.136 | 0.039 | 0.159 | 0.050 | 0.157 |
| MSINK (unit) | 0.204 | 0.053 | 0.460 | 0.066 | 0.296 |

4 Ut is 0.094 V at 0 C and 0.118 V at 70 C. Every device stays above both its Vdsat and 4 Ut.
The pair's |Vgs| at ff_hot is 0.336 V (PMOS) and 0.440 V (NMOS), and 0.300 V and 0.404 V at
ff_hot with 1.4 V.

## What is short

- The tail has 0.152 V at ss_cold (0.139 V at the worst of 30 mismatch samples), not the
  0.2 V that the bias interface promises for a unit source. A unit at 0.15 V gives about 92 % of
  its current (sweep of one unit against the bench diode), so the stack carries 1.84 uA at
  ss_cold instead of 2.0 uA.
- The PMOS cascode has 0.151 V at the worst mismatch sample at ff_hot with 1.4 V.
- With 62 mV a side at DC, the CMFB lowers the output common mode by about 39 mV
  (the note "bear_cmfb: output common mode falls with a large differential swing"), which takes the same amount from the sinks at 1.4 V.
