# bear_cmfb: resistive averager

Two matched xhigh poly resistors (RAVGP, RAVGN) run from outp and outn to the node mid, so mid
is the mean of the outputs less one resistor's drop at half the sense current. One
diode-connected PMOS sense device (MSEN, two 2/4 units) hangs from mid to the node sense and
carries both sink stacks. The reference arm copies this: vcm_ref feeds one resistor unit
(RREF) into the reference diode MREF, which carries one stack at the sense device's density,
so refarm sits below vcm_ref by the same resistor drop and the same Vsg. A PMOS pair (MERRS on
sense, MERRR on refarm) steers the tail current. MERRR's half goes into the vsink master MLOADR,
one unit against the OTA's 20 sinks. When the output common mode rises, sense rises, MERRR takes
more of the tail and vsink rises, so the OTA sinks pull the outputs down.

The averager is linear because the resistors carry the differential current (0.5 V across 228
MOhm at full scale, 2.2 nA) while the sense device's current stays fixed by the sinks. The
kit's resistor has a voltage coefficient in |V| only, so two legs with opposite voltages keep the
same resistance. The earlier cut sensed with one weak-inversion diode a side, and sense followed
the higher output (the note "bear_cmfb: output common mode falls with a large differential
swing").

Two 10 x 10 um MIM capacitors run from outp and outn straight to sense, and two twins from
refarm to vcm_ref. At high frequency they carry the common mode past both the resistors and the
diode. Across the resistors they would leave the CM loop too slow (the note "bear_cmfb: sense
capacitors across the averager").

vcm_ref comes from two matched diode-connected pfet_01v8_lvt (1.5/20), each in its own well
tied to its source, so both have the same Vsg and vcm_ref sits at VDD/2 within 0.35 mV.

The sense and reference currents are 0.28 nA a stack. Two stacked unit sources on vbp give about
50 nA into 20 parallel unit diodes (MBIAS, 2.5 nA each), and stacks of ten units on their gate
copy it. Sense has two stacks, refarm one.

MTAILQ and MCASA/MCASR set the Vds of the CMFB's own tail and mirror units to those of the OTA's
tail and sinks, see the note "bear_cmfb: systematic CM error near the 3 mV limit in the first cut".

## Ports

| Pin | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.4 to 1.8 V |
| outp, outn | input | OTA outputs, loaded by the averager (8.8 nS each) and 0.2 pF each |
| vbp, vbn | input | unit bias lines (vbn is not used) |
| vcm_ref | output | VDD/2 for the OTA cascode bias, the reference arm and the replica |
| vsink | output | gate line of the OTA's 20 unit sinks |

## Devices

| Device | Type | W/L (um), fingers | Count | Current (tt) |
|---|---|---|---|---|
| RAVGP, RAVGN, RREF | res_xhigh_po_0p35 | 0.35/20000, 114 MOhm | 1 each | 0.28 nA at rest |
| MSEN[1:2] | pfet_01v8_lvt | 2/4 | 2 | 0.28 nA each |
| MREF | pfet_01v8_lvt | 2/4 | 1 | 0.28 nA |
| MCLAMPM, MCLAMPR | nfet_01v8 | 2/4, off, drain on mid and refmid | 1 each | leakage only |
| CSENP, CSENN, CREF1, CREF2 | cap_mim_m3_1 | 10/10 | 4 | |
| MBIASS1, 2 | pfet_01v8_lvt | 2/4, series on vbp | 2 | 50 nA |
| MBIAS | nfet_01v8 | 2/4 | 20 | 2.5 nA each |
| MSINKA, MSINKB, MSINKR | nfet_01v8 | 2/4, stacks of 10 | 30 | 0.28 nA a stack |
| MTAIL | pfet_01v8_lvt | 2/4 | 2 | 0.2 uA in all |
| MTAILQ | pfet_01v8_lvt | 41/2, 2 | 1 | 0.2 uA |
| MERRS, MERRR | pfet_01v8_lvt | 2/5 | 1 each | 0.1 uA |
| MCASA, MCASR | nfet_01v8 | 34/1.2 | 1 each | 0.1 uA |
| MLOADA, MLOADR | nfet_01v8 | 2/4 | 1 each | 0.1 uA |

Each resistor is drawn as one serpentine of 100 runs of 0.35 x 200 um. 114 MOhm loads each output with
8.8 nS, which costs the OTA less open-loop gain than the two diodes did (61.98 dB against 61.30
dB in blk_ota at fs_hot, 1.4 V, on the schematics). MSEN is drawn as two units of MREF's size
rather than one nf=2 device, see the note "bear_cmfb: nf=2 sense device off the reference by
1.4 mV". MTAILQ carries 0.2 uA in 41 um, 0.8 of the OTA pair's density (about 1 uA a side in
164 um). MCLAMPM and MCLAMPR only bound mid and refmid from below, see the note "bear_cmfb: false
operating point of the averager in the channel".

The block draws 0.45 uA at tt, inside the 0.5 uA budget. The averager adds no current of its
own. The divider sets most of the spread, from 0.27 uA in all at ss_cold to 0.80 uA at ff_hot.

## Results

From `signoff sim signoff/bear.toml blk_cmfb --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
--schematic -j 3` at each corner's own supply. The OTA is bear_ota with 13 pF a side, Cf and Cin
in place, and its DC loop closed through 1e15 H. The swing copies hold outp - outn at 124 mV and
0.5 V with sources in their DC paths.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| vcm_err_mv (output CM less vcm_ref) | -0.17 | -1.02 | -0.37 | -0.12 | -0.29 |
| vref_err_mv (vcm_ref less VDD/2) | -0.12 | -0.35 | -0.22 | -0.07 | -0.07 |
| vcm_swing_mv, 62 mV a side | -0.17 | -1.02 | -0.38 | -0.12 | -0.29 |
| vcm_swing_fs_mv, 0.25 V a side | -0.20 | -1.05 | -0.41 | -0.15 | -0.34 |
| vmid_drop_mv (mean less mid) | 42.0 | 46.2 | 49.8 | 35.1 | 37.8 |
| vref_drop_mv (vcm_ref less refmid) | 42.0 | 46.2 | 49.9 | 35.1 | 37.9 |
| i_cmfb_ua | 0.45 | 0.27 | 0.34 | 0.68 | 0.80 |
| cm_loop_db | 68.2 | 55.5 | 64.5 | 70.1 | 70.8 |
| cm_fc_khz | 70.8 | 73.2 | 65.2 | 74.7 | 63.6 |
| cm_pm_deg | 84.0 | 83.2 | 83.4 | 84.5 | 83.8 |
| startup_settle_us | 1103 | 1477 | 1215 | 958 | 732 |

The same with `--at vdd=1.4`:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| vcm_err_mv | -0.27 | -1.02 | -0.37 | -0.20 | -0.16 |
| vcm_swing_mv, 62 mV a side | -0.27 | -1.02 | -0.38 | -0.20 | -0.16 |
| vcm_swing_fs_mv, 0.25 V a side | -0.31 | -1.05 | -0.41 | -0.23 | -0.25 |
| vout_swing_fs (V) | 0.500 | 0.500 | 0.500 | 0.500 | 0.493 |
| i_cmfb_ua | 0.35 | 0.27 | 0.34 | 0.38 | 0.48 |
| cm_fc_khz | 68.9 | 73.2 | 65.2 | 70.7 | 61.1 |
| cm_pm_deg | 84.1 | 83.2 | 83.4 | 84.8 | 85.2 |
| startup_settle_us | 1065 | 1477 | 1215 | 896 | 669 |

The output common mode moves by at most 0.1 mV between rest and 0.25 V a side held, against a
target of 25 mV. A sweep of the held swing on the same deck at ss_cold and
ff_hot, 1.4 V, kept the common mode within 0.15 mV of rest out to 0.45 V a side. The OTA
compresses first there (0.5 V asked gives 0.493 V at ff_hot, 1.4 V), so the averager is not
what limits the range. The systematic error stays within -1.05 mV at every corner, with the
swing held or not.

The mid node adds a slow path (114 MOhm over two, against the 2.7 pF that the kit's resistor
model puts on mid), which the sense capacitors bypass. The CM loop crosses at 64 to 75 kHz with
83 to 85 deg of margin, against 76 to 77 deg before. Start-up settles about 0.2 to 0.3 ms later
than in the first cut.

## On the drawn cell

The same bench on the extracted cell (`signoff sim signoff/bear.toml blk_cmfb --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --at vdd=1.4 -j 3`), with the resistors drawn as serpentines and
the clamps in place:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| vcm_err_mv | -0.28 | -1.00 | -0.38 | -0.20 | -0.20 |
| vcm_swing_mv, 62 mV a side | -0.28 | -1.01 | -0.39 | -0.21 | -0.20 |
| vcm_swing_fs_mv, 0.25 V a side | -0.30 | -1.02 | -0.41 | -0.23 | -0.28 |
| vout_swing_fs (V) | 0.500 | 0.500 | 0.500 | 0.500 | 0.493 |
| i_cmfb_ua | 0.35 | 0.27 | 0.34 | 0.38 | 0.48 |
| cm_fc_khz | 61.5 | 65.5 | 58.5 | 62.8 | 54.4 |
| cm_pm_deg | 85.0 | 83.9 | 84.2 | 85.9 | 86.4 |
| startup_settle_us | 1146 | 1595 | 1301 | 967 | 720 |

At each corner's own supply on the same extraction (the same command without `--at`) the block
draws 0.449 uA at tt, the error is within -1.00 mV, the 0.25 V swing moves the common mode by at
most 0.04 mV, and the CM loop crosses at 57 to 66 kHz with 84 to 86 deg.

The rows of `signoff/bear_core.toml` on the drawn core:

| Row | Run | Result |
|---|---|---|
| cmfb_output_cm, 20 samples, 1.4 V, 0 and 70 C | `signoff sim signoff/bear_core.toml cmfb --corner ss_cold,ff_hot --at vdd=1.4 --samples 20 -j 3` | -17.41 to +12.39 mV, the worst at ss_cold, 70 C, sample 18 (sigma 7.5 to 7.9 mV) |
| ota_open_loop_gain, 1.4 and 1.8 V | `signoff sim signoff/bear_core.toml ota --corner tt,ss_cold,ff_hot --at vdd=1.4,1.8 -j 3` | 66.37 dB at ff_hot, 1.4 V, the lowest |

Channel rows that the averager moves, on the same cell (`signoff sim signoff/bear.toml settle
--corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3` and `signoff sim signoff/bear.toml ac --corner
ss_hot,ff_cold --at iref_na=80,100,120 -j 3`, 50 samples each):

| Row | Limit | Now | Before |
|---|---|---|---|
| settle_margin | at least 2 | 2.58 (ss_cold, settled in 1.94 ms) | 3.60 (ss_cold) |
| lowpass_iref | 7 to 20 kHz | 7.38 kHz (ss_hot, 80 nA, sample 19) | 7.65 kHz (ss_hot, 80 nA) |
| lowpass_yield (100 nA) | 7 to 20 kHz | 8.98 kHz (ss_hot) | 9.31 kHz (ss_hot) |

## Kit resistor in ngspice

res_xhigh_po_0p35 is a behavioural resistor in the kit's ngspice model (a resistor whose value is
an expression of its own voltage). Three things follow, each checked on blk_cmfb:

- It makes almost no noise in .noise. rn_noise_ratio, the noise of one 114 MOhm unit over that
  of an ideal resistor of the same value, is 0.13 to 0.15 % at the five corners. The missing
  4kT/R is 1.2e-14 A/rtHz a leg at the outputs, under 0.5 nV/rtHz at the OTA input, so no noise
  row moves by it. Note that it is missing from every .noise figure.
- Its temperature coefficient is lost. The averager and RREF carry the same current, so only
  the drop (35 to 50 mV) moves, and it cancels.
- The operating point was read at the five corners at 1.4 V and at their own supply: the drops
  on mid and refmid agree within 0.01 mV and no node sits outside the supplies.

## For the channel

- Each output carries 8.8 nS and, in the kit's model, about 1.35 pF of resistor capacitance to
  vss lumped at the resistor's end. The drawn resistor spreads it along its 100 segments.
- With the common mode held at VDD/2 under a full-scale tone, the pseudo-resistors at the high
  setting conduct more than they did under the first cut's 60 mV sag, see the note
  "bear_cmfb: full-scale THD once the common mode holds".
- vcm_ref has 0.25 to 1.3 MOhm of output resistance, because the divider current falls to 32 nA
  at ss_cold. The replica's 0.4 nA then moves vcm_ref by about 0.5 mV.
- vsink is a low-impedance node (one diode unit) and must see only the OTA sink gates.

## Leakage

Sense and refarm carry 0.28 nA to 0.56 nA. No signal node carries an n-well of its own except
vcm_ref (MDIVB's well), which carries at least 32 nA. mid and refmid carry the sense devices'
source junctions in wells on vdd. From the pfet_01v8_lvt junction data one 2/4 junction leaks
about 0.7 fA at 30 C and about 45 fA at 70 C, under 0.02 % of the bias.
