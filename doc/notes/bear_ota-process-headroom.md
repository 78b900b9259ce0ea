# bear_ota: stack headroom at every process

The PMOS half of the stack has no more room than the PMOS pair's own Vsg, because the pair's
gate sits at the output common mode and its cascode's drain is the output. The pair and its
cascode share that Vsg between them. With the first cut's cascode (W 180, L 4) the gain at fs,
1.4 V and 70 C was 57.4 dB (blk_ota), 57.6 dB from the channel's loop probe, below the 60 dB
of ota_gain. The earlier budget (the note "bear_ota: stack headroom at ss_cold and ff_hot") had
taken ff_hot as the low end of the PMOS Vsg. It is not. At the kit's fs corner the pfet_01v8_lvt
is the fast device and the nfet_01v8 the slow one (the table below), so the PMOS pair sits 0.05 V
lower than at ff.

## Budget at 1.4 V and 70 C

`signoff sim signoff/bear.toml blk_ota --corner tt,ss_hot,ff_hot --at vdd=1.4 --at temp=70` and
`signoff sim crossings/bear_crossings.toml blk_ota --corner sf_hot,fs_hot`, schematic netlist
with the cascode below, side p, volts. 4 Ut is 0.118 V at 70 C.

| Process | PMOS pair Vsg | NMOS pair Vgs | Tail Vds | PMOS pair Vds | PMOS cascode Vds | NMOS cascode Vds | NMOS pair Vds | Sink Vds | Gain (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.369 | 0.416 | 0.332 | 0.121 | 0.248 | 0.258 | 0.158 | 0.284 | 68.4 |
| ss | 0.436 | 0.428 | 0.264 | 0.122 | 0.314 | 0.270 | 0.158 | 0.272 | 69.1 |
| ff | 0.301 | 0.404 | 0.399 | 0.119 | 0.181 | 0.247 | 0.157 | 0.296 | 66.1 |
| sf | 0.480 | 0.393 | 0.221 | 0.124 | 0.356 | 0.236 | 0.157 | 0.307 | 69.1 |
| fs | 0.252 | 0.439 | 0.448 | 0.118 | 0.134 | 0.281 | 0.158 | 0.261 | 61.3 |

The NMOS half is comfortable at every process. At fs the PMOS pair and cascode are both at
about 4 Ut, so the gain is set by how much output resistance the cascode keeps there. The
other end of the PMOS window is the tail at sf and 0 C, which has 0.111 V (listed as
ota_tail_headroom).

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
