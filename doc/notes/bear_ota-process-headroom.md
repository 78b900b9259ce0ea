# bear_ota: stack headroom at every process

The PMOS half of the stack has no more room than the PMOS pair's own Vsg, because the pair's
gate sits at the output common mode and its cascode's drain is the output. The pair and its
cascode share that Vsg between them. With the first cut's cascode (W 180, L 4) the gain at fs,
1.4 V and 70 C was 57.4 dB (blk_ota), 57.6 dB from the channel's loop probe, below the 60 dB
of ota_gain. The earlier budget (the note "bear_ota: stack headroom at ss_cold and ff_hot") had
taken ff_hot as the low end of the PMOS Vsg. It is not. At the kit's fs corner the pfet_01v8_lvt
is the fast device and the nfet_01v8 the slow one (the table below), so the PMOS pair sits 0.05 V
lower than at ff.

## Rule

Each pair's gate sits at the output common mode, and its cascode's drain is the output, so the
pair's own |Vgs| is all that the pair and its cascode share. Both need at least 4 Ut to stay
saturated, which is 0.237 V together at 70 C. The rule is therefore that each pair's |Vgs| at its
smallest corner must cover the least Vds of that pair and its cascode, at least 0.24 V at 70 C.
The smallest |Vgs| comes at the hot end and at the lowest supply, so every process is checked at
1.4 V and 70 C.

## Budget at 1.4 V and 70 C

`signoff sim signoff/bear.toml blk_ota --corner tt,ss_hot,ff_hot --at vdd=1.4 --at temp=70
--schematic` and `signoff sim crossings/bear_crossings.toml blk_ota --corner sf_hot,fs_hot`,
schematic netlist with the 360/8 PMOS cascode and the 453/1.6 NMOS pair, side p, volts.

| Process | PMOS pair Vsg | PMOS pair Vsd | PMOS cascode Vsd | NMOS pair Vgs | NMOS pair Vds | NMOS cascode Vds | Tail Vds | Sink Vds | Gain (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.369 | 0.121 | 0.248 | 0.407 | 0.149 | 0.258 | 0.332 | 0.292 | 68.3 |
| ss | 0.436 | 0.122 | 0.314 | 0.419 | 0.150 | 0.269 | 0.264 | 0.280 | 69.0 |
| ff | 0.301 | 0.119 | 0.181 | 0.396 | 0.149 | 0.247 | 0.400 | 0.304 | 66.0 |
| sf | 0.480 | 0.124 | 0.356 | 0.384 | 0.149 | 0.235 | 0.221 | 0.315 | 69.0 |
| fs | 0.252 | 0.118 | 0.134 | 0.430 | 0.150 | 0.281 | 0.448 | 0.270 | 61.2 |

The PMOS pair's smallest Vsg is 0.252 V at fs, 12 mV above the 0.24 V of the rule, and the
NMOS pair's smallest Vgs is 0.384 V at sf. At the kit's fs corner the pfet_01v8_lvt is the fast
device and the nfet_01v8 the slow one, so the PMOS pair sits 0.05 V lower than at ff. The NMOS
half is comfortable at every process. At fs the PMOS pair and cascode are both at about 4 Ut,
so the gain is set by how much output resistance the cascode keeps there. The other end of the
PMOS window is the tail at sf and 0 C, which has 0.111 V (listed as ota_tail_headroom).

The same rule keeps the PMOS pair in moderate inversion (the note "bear_ota: transconductance
below the first budget"). At ss_cold, the cold end at 1.4 V, the NMOS cascode has 0.358 V
(Vdsat 0.039 V), the NMOS pair 0.130 V and the sinks 0.210 V (Vdsat 0.053 V), from
`signoff sim signoff/bear.toml blk_ota --corner ss_cold --schematic`.

## Fix

Moving the split between pair and cascode does not help, because both are at the edge. A
smaller PMOS pair would raise its Vsg but take the same amount from the tail at sf_cold, and
quadruple its flicker noise for a useful shift. We kept the pair and doubled the cascode's L
and W (W 360, L 8, nf 16). Its W/L and so its Vsg are unchanged, so the density ratio that
places pcasc still holds, and its output resistance at 0.13 V about doubles.

| Cascode (W/L, um) | blk_ota gain at fs_hot (dB) |
|---|---|
| 180/4, first cut | 57.4 |
| 360/8 | 61.3 |
| 820/8 | 62.4 |

820/8 gains only another 1.1 dB for 2.3 times the area and its drain capacitance, so 360/8 was
kept. The loop probe in the channel gives 61.4 dB at fs_hot (`signoff sim
crossings/bear_crossings.toml stability --corner fs_hot,sf_cold`, schematic, 2026-12-24), with
92.5 and 74.9 degrees of differential and common-mode phase margin at sf_cold.

With the 453/1.6 NMOS pair, blk_ota gives 61.2 dB at fs_hot and the loop probe 61.4 dB
(`signoff sim crossings/bear_crossings.toml stability --corner fs_hot`, schematic, 2026-12-25).
