# bear_mirror: the bench's operating point fell back to a transient op

## Failure

The first full run of `blk_mirror` gave a PMOS unit current 8 % above iref and 453 nA of supply current at ff_cold, against 3 % and 314 nA at the other corners. The log showed that gmin stepping and source stepping had both failed, so ngspice had taken a transient op. The result was not even repeatable: the same deck gave `pload_na` of 108.8 and 110.4 nA on two runs, while a converged op gives 102.5 nA.

Run: `signoff sim signoff/bear.toml blk_mirror --corner ff_cold`, deck and log in `build/signoff/bear.sim.blk_mirror/spec/blk_mirror/ff_cold/`.

## Cause

The deck holds the operating-point copy of the mirror together with the start-up copies and the stuck-state copy. At the operating point the start-up supplies sat at their PWL value of 0 V, and the stuck-state copy had its holds on. With gmin at 1e-15 the unpowered copies are nearly floating, and the held copy carries tens of uA into its NMOS loads, which is more than the op's stepping could solve.

## Fix

- The start-up supplies carry `dc {vdd}` and the hold control `dc 0`, so every copy is a normal powered mirror for the op and the DC sweeps.
- The transient starts from `uic`, so every node still begins at 0 V and the supply ramps from 0.
- After the op, every corner's log is checked for stepping failures. None of the five corners has one now.

## Second failure in the same bench

After the holds let go, the load currents of the stuck-state copy kept jumping between 94.3 and 103.3 nA per NMOS unit up to the end of the 3 ms run, while their gate voltage agreed with the start-up copy to 1 uV. This is trapezoidal ringing in the capacitor currents after a step. The transient now uses `method=gear`, and the released copy reads the op values exactly (`release_nload_na` 98.80 nA against `nload_na` 98.80 nA at tt).
