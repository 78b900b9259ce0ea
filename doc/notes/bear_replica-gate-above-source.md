# bear_replica: the lvt unit needs its gate above its source at the low setting

## Design

The replica sets the PR gate line so that one PR unit (pfet_01v8_lvt, W=0.42 L=2) carries the forward current that the ladder tap gives each of its 100 copies. The first budget made the copies diode-connected, with gate and drain on vres and sources on vcm_ref. A diode-connected PMOS can only put its gate below its source, and it only carries its forward current once Vsg exceeds about 4 Ut.

## Failure

The lvt unit is too leaky for that. At 40 to 60 fA its gate must sit above its source at tt and at both ff corners, by as much as 0.36 V at ff_hot. The operating point of the final design shows the required Vsg of the PR (`vsg_pr_low_v`, `vsg_pr_high_v`, from `signoff sim signoff/bear.toml blk_pr`):

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ff_hot at 1.4 V |
|---|---|---|---|---|---|---|
| Vsg of the PR, low setting (V) | -0.111 | 0.092 | -0.121 | -0.142 | -0.362 | -0.355 |
| Vsg of the PR, high setting (V) | 0.073 | 0.260 | 0.084 | 0.028 | -0.155 | -0.151 |

We ran the same schematic with the replica drains moved onto vres, so that the copies are diode-connected and the folding mirrors carry no current. vres then stops just below vcm_ref, the copies run at Vsd near zero, and the PR conducts its Vsg=0 current whatever the tap.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| fhp_low_hz, diode-connected | 6.80 | 0.377 | 1510 |
| fhp_high_hz, diode-connected | 56.7 | 44.0 | 1553 |
| Vsg of the PR, low setting (V) | 0.0019 | 0.0995 | 0.00001 |

Run: `signoff sim signoff/bear.toml blk_pr --corner tt`, `ss_cold` and `ff_hot` on that variant of `xschem/bear_replica.sch`. Only ss_cold meets the 1 Hz limit.

A longer unit does not remove the need, because the current at Vsg=0 falls only in proportion to L while the gate area, which sets the loop's time constant, and the on-resistance during settle both grow with it. pfet_01v8 has the opposite problem, since it cannot be shorted at ss_cold.

## Fix

The 100 copies keep their gates on vres and their sources and wells on vcm_ref, but their drains go to a node x. x is the diode MN1 of an NMOS mirror, whose output MN2 feeds the PMOS diode MP1, and MP2 returns the replica current into vres. The ladder tap sinks from vres. vres is therefore still the node whose charge integrates the difference between the replica current and the tap, as in a diode connection, but it is driven from vdd and can rise above vcm_ref. x sits at one NMOS Vgs (0.14 to 0.48 V), which keeps every copy in saturation (Vsd 0.22 V or more).

The mirrors are long standard-Vt devices, so their own off current at ff_hot stays far below the 6.1 pA of the low tap. The loop has one slow node (vres) and two mirror poles that scale with the same current, so its phase margin does not change between the settings.
