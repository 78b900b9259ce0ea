# bear_replica: shared unit diffusions moved the low setting at 70 C

The first drawing made the 100 copies MR[1:100] four rows of 25 fingers, so that neighbouring
copies shared their source and drain diffusions. LVS matched, and the rows of the drawn cell
were met.

## Failure

The extraction gave each copy half the drain junction of the schematic's unit, and at 70 C the
low setting moved. `signoff sim signoff/bear.toml blk_pr --corner ff_hot --samples 0` with the
drawn cell, against the same command with `--schematic` (2026-12-25):

| Figure | Schematic | 25-finger rows | Single units |
|---|---|---|---|
| vres_low_v (V) | 1.2911 | 1.2817 | 1.2911 |
| fhp_low_hz | 0.2274 | 0.2755 | 0.2274 |
| fhp_high_hz | 24.14 | 24.19 | 24.14 |

## Cause

At the low setting each copy carries about 30 fA, and the reverse current of the drain junction
on x to the vcm_ref well adds to it at 70 C. The pseudo-resistor's units, and the schematic's
copies, have a drain diffusion of their own (0.42 x 0.29 um). With shared diffusions the copies
had less junction for the same channel current, so vres settled 9.4 mV lower and the PR
conducted 21 % more. The high setting carries a hundred times the current and did not move.

## Fix

The copies are now single units, each its own diffusion with the schematic's areas (ad = as =
0.1218 um2, pd = ps = 1.42 um in the extraction), in five rows of 20 with a dummy at each row
end. The same run gives the schematic's figures within 0.1 mV and 0.01 %.
