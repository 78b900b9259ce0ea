# bear_mirror: PMOS cascode bias left MP1 in triode at ff_hot

## Design

The vbp diode is a wide-swing cascode. MP1 (unit, gate on vbp) sits under the cascode MP2, whose gate vcp comes from the stack MP3 (unit diode) over MP4. The drop across MP2 is the difference between the Vsg of MP2 and that of MP4 at the same current, and MP1 gets what is left of its own Vsg. At ff_hot the unit Vsg at 100 nA is only 0.344 V (`vbp_vsg_v`), so the MP2 drop must stay near 0.1 V at every corner.

## Failure

The first cut used one wide short pfet_01v8_lvt for MP4 (W=10 L=0.5) under a unit-sized MP2 (W=2 L=4). The two devices are in different bins, and their Vsg difference was 0.23 V at ss_cold and 0.26 V at ff_hot.

| Figure | ss_cold | ff_hot |
|---|---|---|
| `mp2_vsd_v` | 0.232 | 0.260 |
| `mp1_vsd_v` | 0.403 | 0.102 |
| `ip_err_max_pct` | 3.4 | 27.4 |
| `pload_err_pct` | 2.0 | 28.5 |

Run: `signoff sim signoff/bear.toml blk_mirror --corner ss_cold,ff_hot` on that variant of `xschem/bear_mirror.sch`.

A second variant made MP4 four copies of a unit-sized MP2. The drop fell to about 0.10 V and MP1 kept 0.240 V at ff_hot, but the larger Vsg of the unit-sized stack left vcp, the drain of the sink MN5, at only 0.218 V at ss_cold (same command).

## Fix

MP2 and the four copies in MP4 are now the same W=4 L=1 device, so the drop is set by a 4:1 ratio within one bin and tracks the corners. The shorter device also lowers the stack, which gives MN5 its headroom back.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| `mp2_vsd_v` | 0.084 | 0.088 | 0.090 | 0.079 | 0.079 |
| `mp1_vsd_v` | 0.419 | 0.546 | 0.421 | 0.389 | 0.266 |
| `mn5_vds_v` | 0.791 | 0.323 | 0.586 | 1.053 | 1.314 |
| `ip_err_max_pct` | 3.7 | 4.4 | 3.9 | 3.5 | 3.6 |

Run: `signoff sim signoff/bear.toml blk_mirror --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` on the present schematic.
