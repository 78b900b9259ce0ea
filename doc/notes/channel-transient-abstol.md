# Channel: transients stall at abstol=1e-18

The first channel configuration set `abstol=1e-18` next to `gmin=1e-15`, so that no simulator
tolerance would sit near the 40 fA of a pseudo-resistor. The `ac`, `hpf`, `noise` and `cmrr`
benches ran normally, but the idle transient of the `power` bench (2 ms, hp_sel low) had not
finished after 10 minutes of CPU time at tt.

## Cause

With every node at its operating point and nothing moving, ngspice cut the time step to 0.02
to 1 ns from about 55 us onward: a 0.25 ms stretch took 2401 points and 98 s. The node voltages
did not change in the sixth digit, so the steps were spent on Newton convergence of branch
currents to 1e-18 A at the fA nodes of the replica and the pseudo-resistors. The same stretch
took 35 points and 3.4 s with `abstol=1e-15` or `abstol=1e-12`. Raising `trtol` or lowering
`chgtol` did not help.

## Fix

The configuration sets `abstol=1e-15`. At tt the `hpf` bench gives the same f_HP at both
settings with 1e-15 as with 1e-18 (0.3185 Hz and 45.28 Hz), and the operating point of every
channel node agrees to the sixth digit, so the accuracy that the low-current nodes need is kept.
gmin stays at 1e-15. Runs with `gminsteps=0 noopiter` were also fast, but their operating point
left xp 0.17 mV away from the converged one, so that route was not taken.
