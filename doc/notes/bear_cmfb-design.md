# bear_cmfb: first cut

Two diode-connected PMOS sense devices (MSENP, MSENN) run from outp and outn to the node
sense, and two 10 x 10 um MIM capacitors sit beside them, so sense follows the output common
mode at DC through the devices and at high frequency through the capacitors. A reference
device MREF of the same size hangs from vcm_ref to refarm at the current of one sense device,
with two twin capacitors to vcm_ref. A PMOS pair (MERRS on sense, MERRR on refarm) steers the
tail current. MERRR's half goes into the vsink master MLOADR, one unit against the OTA's 20
sinks. When the output common mode rises, sense rises, MERRR takes more of the tail and vsink
rises, so the OTA sinks pull the outputs down.

vcm_ref comes from two matched diode-connected pfet_01v8_lvt (1.5/20), each in its own well
tied to its source, so both have the same Vsg and vcm_ref sits at VDD/2 within 0.35 mV.

The sense and reference currents are 0.28 nA each. Two stacked unit sources on vbp give about
50 nA into 20 parallel unit diodes (MBIAS, 2.5 nA each), and stacks of ten units on their gate
copy it. Sense has two stacks, refarm one.

MTAILQ and MCASA/MCASR set the Vds of the CMFB's own tail and mirror units to those of the OTA's
tail and sinks, see the note "bear_cmfb: systematic CM error near the 3 mV limit in the first cut".

## Ports

| Pin | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.4 to 1.8 V |
| outp, outn | input | OTA outputs, loaded by the sense devices and 0.2 pF each |
| vbp, vbn | input | unit bias lines (vbn is not used in this cut) |
| vcm_ref | output | VDD/2 for the OTA cascode bias, the reference arm and the replica |
| vsink | output | gate line of the OTA's 20 unit sinks |

## Devices

| Device | Type | W/L (um), fingers | Count | Current (tt) |
|---|---|---|---|---|
| MDIVT, MDIVB | pfet_01v8_lvt | 1.5/20 | 1 each | 0.20 uA |
| MSENP, MSENN, MREF | pfet_01v8_lvt | 2/4 | 1 each | 0.28 nA |
| CSENP, CSENN, CREF1, CREF2 | cap_mim_m3_1 | 10/10 | 4 | |
| MBIASS1, 2 | pfet_01v8_lvt | 2/4, series on vbp | 2 | 50 nA |
| MBIAS | nfet_01v8 | 2/4 | 20 | 2.5 nA each |
| MSINKA, MSINKB, MSINKR | nfet_01v8 | 2/4, stacks of 10 | 30 | 0.28 nA a stack |
| MTAIL | pfet_01v8_lvt | 2/4 | 2 | 0.2 uA in all |
| MTAILQ | pfet_01v8_lvt | 41/2, 2 | 1 | 0.2 uA |
| MERRS, MERRR | pfet_01v8_lvt | 2/5 | 1 each | 0.1 uA |
| MCASA, MCASR | nfet_01v8 | 34/1.2 | 1 each | 0.1 uA |
| MLOADA, MLOADR | nfet_01v8 | 2/4 | 1 each | 0.1 uA |

The block draws 0.45 uA at tt, inside the 0.5 uA budget. The divider sets most of the spread,
from 0.27 uA in all at ss_cold to 0.80 uA at ff_hot.

## Results

From `signoff sim signoff/bear.toml blk_cmfb --corner C` on the schematic netlists. The OTA is
bear_ota with 13 pF a side, Cf and Cin in place, and its DC loop closed through 1e15 H.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ff_hot 1.4 V |
|---|---|---|---|---|---|---|
| vcm_err_mv (output CM less vcm_ref) | -0.15 | -0.94 | -0.26 | -0.11 | -0.13 | 0.10 |
| vref_err_mv (vcm_ref less VDD/2) | -0.12 | -0.35 | -0.22 | -0.07 | -0.07 | -0.13 |
| i_cmfb_ua | 0.45 | 0.27 | 0.34 | 0.68 | 0.80 | 0.48 |
| i_divider_ua | 0.20 | 0.032 | 0.091 | 0.43 | 0.55 | 0.23 |
| rref_kohm (vcm_ref output resistance) | 420 | 1275 | 734 | 251 | 245 | 429 |
| cm_loop_db | 68.2 | 55.5 | 64.4 | 70.0 | 70.8 | 68.2 |
| cm_fc_khz | 68.3 | 71.0 | 63.0 | 71.9 | 61.6 | 59.3 |
| cm_pm_deg | 76.7 | 76.2 | 76.3 | 76.9 | 75.5 | 76.4 |
| startup_settle_us | 861 | 1163 | 890 | 772 | 538 | 486 |
| startup_cm_err_mv | -0.27 | -1.29 | -0.48 | -0.18 | -0.20 | -0.03 |

The CM loop is injected between the OTA outputs and the sense inputs. The start-up copy ramps
its supply and bias currents from 0 in 100 us and closes each Cf with 10 MOhm. During the ramp
the outputs rise close to vdd, because the tail comes up before vsink does, and then return.
startup_settle_us is the last time the output common mode is 5 mV from its final value.

## Mismatch

`signoff sim signoff/bear.toml blk_cmfb --corner ss_cold,ff_hot --at vdd=1.4 --samples 30`:

| Figure | ss_cold, 1.4 V | ff_hot, 1.4 V |
|---|---|---|
| vout_cm_err_mv, sigma | 7.4 | 7.9 |
| vout_cm_err_mv, range | -20.4 to 14.0 | -20.3 to 16.4 |
| vref_err_mv, sigma | 1.4 | 1.1 |
| cm_pm_deg, min | 75.0 | 75.6 |
| startup_settle_us, max | 1366 | 540 |

Every sample started up and settled within 1.4 ms.

## Leakage

Sense and refarm carry 0.28 nA to 0.56 nA. Neither node carries an n-well: the sense and
reference devices have their wells on vdd, and the only well on a signal node is MDIVB's, on
vcm_ref, which carries at least 32 nA. The drain junctions on sense and refarm are inside the
BSIM4 model (ad, pd from the symbols), so the benches include them. From the pfet_01v8_lvt
junction data (jss 2.15e-5 A/m2, jsws 1.45e-10 A/m at 30 C, njs 1.36, xtis 5.2) one 2/4 drain
leaks about 0.7 fA at 30 C and about 45 fA at 70 C, under 0.02 % of the bias.

## For the channel

- vcm_ref has 0.25 to 1.3 MOhm of output resistance, more than the 100 to 200 kOhm of the
  first budget, because the divider current falls to 32 nA at ss_cold. The replica's 0.4 nA then moves
  vcm_ref by about 0.5 mV.
- vsink is a low-impedance node (one diode unit) and must see only the OTA sink gates.
