# bear_replica: f_HP follows the replica current, not the simulator's gmin

## Design

f_HP is set by the forward current of one PR unit, which the replica takes from the ladder tap. The configuration runs every bench at gmin of 1e-15 S, almost three orders below the 0.8 pS of the PR at the low setting. If the simulator's own conductances set f_HP, halving the replica current would leave it where it is.

## Design run

`blk_replica_leak` halves the ladder input (the bench's 100 nA into the vbn diode becomes 50 nA), which halves both taps, and compares f_HP with the full current. It then repeats the low setting at ngspice's default gmin of 1e-12 S. Run: `signoff sim signoff/bear.toml blk_replica_leak` at the six corners.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ff_hot at 1.4 V |
|---|---|---|---|---|---|---|
| fhp_low_hz, full current | 0.320 | 0.298 | 0.451 | 0.334 | 0.545 | 0.612 |
| fhp_low_hz, half current | 0.162 | 0.149 | 0.299 | 0.167 | 0.364 | 0.402 |
| `fhp_ratio_half_low` | 0.506 | 0.501 | 0.662 | 0.499 | 0.668 | 0.657 |
| `fhp_ratio_half_high` | 0.508 | 0.504 | 0.512 | 0.506 | 0.513 | 0.514 |
| fhp_low_hz at gmin 1e-12 S | 0.386 | 0.339 | 0.440 | 0.441 | 0.572 | 0.572 |

At 0 and 27 C both settings halve within 1 %, so the tap sets f_HP and gmin does not. At 70 C the low setting keeps about 0.18 Hz that does not scale. That part comes from the model card's junctions at zero bias (the PR's in and middle diffusions against the well on `out`), not from the simulator. At the default gmin the low setting reads 14 to 32 % high at tt and at the cold corners.
