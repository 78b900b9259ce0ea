# bear_cmfb: false operating point of the averager in the channel

With the averager drawn, the channel's own benches failed in places where the block bench had
passed. `signoff sim signoff/bear.toml ac --corner ss_hot,ff_cold --at iref_na=80,100 -j 3`
left 15 of 200 mismatch runs without a low-pass corner (one ended in an ngspice error on a value
of 2.2e267), and `signoff sim signoff/bear.toml settle --corner ss_cold` found outp not within
1 mV after 20 ms. The failing ac sample at ss_hot, 80 nA, sample 5 had a gain of -49 dB at 1 kHz,
and its operating point put mid at -82 kV, outp at -0.43 V and outn at 1.88 V. In the settle
transient both outputs sat at -0.75 V from 0.1 ms on.

## Cause

The kit's res_xhigh_po is a behavioural resistor whose value is R0 (1 - 0.001 |V| + ...), with V
the voltage across it. Above about 1000 V it turns negative, so the model has solutions far
outside the supplies. mid carries nothing but the two resistors and the sense devices' sources,
whose junctions sit in wells on vdd, so nothing bounds it from below. Gmin stepping (and the
transient from zero) can land in such a solution, and from there the 114 MOhm legs pull the
outputs below ground. refmid is bound the same way.

## Fix

Two steps were needed.

- An off nfet_01v8 2/4 (gate, source and body on vss) hangs on mid (MCLAMPM) and one on refmid
  (MCLAMPR). Their drain junctions bound both nodes to about -0.7 V. The four failing ac samples
  rerun with the clamps added to their decks gave sane operating points (mid within 40 mV of
  the outputs), and the ss_cold settle transient settled in 1.92 ms. The clamps' leakage moves
  the output CM by at most 0.12 mV (ff_hot, blk_cmfb on the schematic). In the layout they are
  the right-hand end units of the MSINKA and MSINKR rows, the same unit as the dummies.
- The clamps do not reach the inner nodes of a segmented resistor. With the resistors still
  drawn as chains of 100 linked segments, `signoff sim signoff/bear_core.toml cmfb --corner
  ss_cold,ff_hot --at vdd=1.4 --samples 20 -j 3` missed cmfb_output_cm in 2 of 80 samples
  (-859 mV at ff_hot, 70 C, sample 1), with mid at 2.46 V, outn at -0.66 V and 0.66 mA in a sense
  device's drain junction: the chain's inner nodes had taken a false solution. Each resistor is
  now one serpentine of the kit's generator, which extracts as one device with no inner node.
  The same run then held every sample within -17.4 to +12.4 mV.
