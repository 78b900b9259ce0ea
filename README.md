# BEAR

BEAR is a one-channel biopotential front end for a wearable EEG and neural-recording chip, on
SKY130 (the sky130A PDK). The channel is a fully differential capacitive-feedback amplifier
around a current-reuse OTA: a PMOS pair on pfet_01v8_lvt is stacked over an NMOS pair on
nfet_01v8, so that one 2 uA bias current buys the transconductance of both pairs. The NMOS pair
is in weak inversion (gm/Id 26.7 of its 28.4 /V plateau at tt), and the PMOS pair in moderate
inversion (19.9 of 28.7 /V, an inversion coefficient of about 0.6), because its own Vsg must
also hold its drain and cascode. Cin/Cf sets a midband gain of 50 (34 dB). Balanced PMOS pseudo-resistors across Cf
set the high-pass corner from a replica generator, with two settings chosen by hp_sel. A
band-limiting capacitor on each output sets the low-pass corner. A CMFB holds the outputs at
VDD/2, and a cascoded mirror takes its reference from a 100 nA pin. The channel runs from 1.4 to
1.8 V over 0 to 70 C, with no trim. Every block is drawn in Magic, and the top cell
`bear_channel` places them in a 605 by 600 um tile, with a LEF abstract. The channel's rows run
on the extracted blocks, and the top cell's own rows on its whole extraction.

```
                  +-------- Cf || PR <--------+
                  |                           |
 inp ---||--- xp -+---> +--------------+ ---> outn -+-- Cband -- ADC (1 pF)
        Cin             |   bear_ota   |
                        | current-reuse|
 inn ---||--- xn -+---> +--------------+ ---> outp -+-- Cband -- ADC (1 pF)
        Cin       |                           |
                  +-------- Cf || PR <--------+

 bear_mirror   iref in, unit bias lines vbp and vbn for every block
 bear_cmfb     senses outp and outn against vcm_ref (VDD/2), drives the OTA sinks
 bear_replica  sets the PR gate line from vcm_ref, at the tap that hp_sel selects
```

## Results

Every row of the specification and every project row, from `signoff run signoff/bear.toml` on
2026-12-25 (SIGNOFF OPEN, with only the listed faults open). Every leaf is simulated from its
extracted layout (capacitance only): the OTA, the CMFB, the Cin/Cf array, the band capacitors,
the pseudo-resistors, the settle switch, the mirror and the replica ("extracted leaves"). The
joins between the leaves are ideal in these rows. The top cell's wiring is in the rows of
`signoff/bear_channel.toml` below, which run on the extraction of the whole tile. "Worst" is the
worst figure over the corners that the row names, "tt" the figure at the typical corner. The model rows compare the model with the
transistors at the same corner (the note "BEAR model: four effects fitted from block
simulations").

| Row | Limit | Worst (corner) | tt | Source | Status |
|---|---|---|---|---|---|
| gain, midband at 1 kHz | 32 to 36 dB | 33.69 dB (ff_hot) | 33.75 dB | extracted leaves | met |
| lowpass, -3 dB | 7 to 20 kHz | 9.50 kHz (ss_hot) | 11.46 kHz | extracted leaves | met |
| noise, 1 Hz to 10 kHz, input referred | at most 8 uVrms | 4.87 uVrms (ff_hot) | 4.47 uVrms | extracted leaves | met |
| highpass_low, hp_sel low | at most 1 Hz | 0.185 Hz (ff_hot) | 0.148 Hz | extracted leaves | met |
| highpass_high, hp_sel high | at least 10 Hz | 18.9 Hz (ss_hot) | 21.4 Hz | extracted leaves | met |
| cmrr_yield, CMRR of 50 dB at 50 Hz and CM within 100 mV, 1.4 V | at least 48 of 50 | 50 of 50 (ss and ff, 0 and 70 C) | not run at tt | extracted leaves | met |
| thd, 5 mVpp at 1 kHz, hp_sel high, 1.4 V | at most 1 % | 0.113 % (ff_cold) | 0.082 % | extracted leaves | met |
| power, 1.6 V, 27 C | at most 10 uW | | 5.59 uW | extracted leaves | met |
| function_typical, 10 Hz record | 32 to 36 dB | | 33.77 dB | extracted leaves | met |
| function, 1 kHz record | 32 to 36 dB | 33.66 dB (ff_hot) | 33.74 dB | extracted leaves | met |
| stability_dm, phase margin | at least 60 deg | 92.3 deg (ss_hot) | 92.3 deg | extracted leaves | met |
| stability_cm, phase margin | at least 45 deg | 74.9 deg (ff_hot) | 76.7 deg | extracted leaves | met |
| startup, settle as the port table gives | at most 50 ms | 18.8 ms (ss_cold) | 10.8 ms | extracted leaves | met |
| model_noise, model against transistors | at most 15 % | 3.76 % (ff_hot) | 2.90 % | model | met |
| noise_stretch (stretch) | at most 5 uVrms | | 4.47 uVrms | extracted leaves | met |
| model_cmrr_yield (stretch), 2000 samples at 1.4 V | at least 99 % | 100 % (ss and ff, 0 and 70 C) | not run at tt | model | met |
| ota_gain, open-loop gain at 10 Hz (project row) | at least 60 dB | 68.2 dB (ff_hot) | 71.1 dB | extracted leaves | met |
| thd_supply, thd at each corner's own supply (project row) | at most 1 % | 0.101 % (ff_cold) | 0.078 % | extracted leaves | met |
| supply_step, 1.4 to 1.8 V with settle again (project row) | at most 50 ms | 12.1 ms (ss_hot, 1.8 V) | 11.3 ms | extracted leaves | met |
| lowpass_yield, 50 mismatch samples (project row) | 7 to 20 kHz | 8.90 kHz (ss_hot) | not run at tt | extracted leaves | met |
| thd_fullscale, 10 mVpp at 1.4 V (project row) | at most 1 % | 0.833 % (ff_hot) | 0.441 % | extracted leaves | met |
| settle_margin, settle length over settling time (project row) | at least 2 | 2.57 (ss_cold) | 3.62 | extracted leaves | met |
| startup_late_iref, iref 2 ms after the supply (project row) | at most 50 ms | 19.7 ms (ss_cold) | 12.9 ms | extracted leaves | met |
| lowpass_iref, 50 samples at 80 and 120 nA (project row) | 7 to 20 kHz | 7.32 kHz (ss_hot, 80 nA) | not run at tt | extracted leaves | met |
| noise_iref, at 80 and 120 nA (project row) | at most 8 uVrms | 5.13 uVrms (ff_hot, 80 nA) | not run at tt | extracted leaves | met |
| highpass_low_iref, at 80 and 120 nA (project row) | at most 1 Hz | 0.217 Hz (ff_hot, 120 nA) | 0.177 Hz (120 nA) | extracted leaves | met |
| highpass_high_iref, at 80 and 120 nA (project row) | at least 10 Hz | 15.2 Hz (ss_hot, 80 nA) | 17.2 Hz (80 nA) | extracted leaves | met |
| stability_dm_settle, settle high (project row) | at least 45 deg | 92.1 deg (ss_cold) | 111.1 deg | extracted leaves | met |
| stability_cm_settle, settle high (project row) | at least 45 deg | 82.6 deg (ss_cold) | 96.5 deg | extracted leaves | met |
| thd_eeg, 10 Hz at 5 and 10 mVpp, hp_sel low (project row) | at most 1 % | 0.524 % (ff_cold, 10 mVpp) | 0.373 % (10 mVpp) | extracted leaves | met |
| step_cm, output CM after a held 10 mV step, 1.4 V (project row) | within 100 mV | -2.17 mV (ss_cold) | -0.79 mV | extracted leaves | met |
| step_gain, gain with the step held, 1.4 V (project row) | 32 to 36 dB | 32.23 dB (ff_hot) | 33.82 dB | extracted leaves | met |
| iref_pin, pin voltage at 80 and 120 nA (project row) | 0.48 to 0.60 V | 0.594 V (ss_cold, 120 nA) | 0.538 to 0.556 V | extracted leaves | met |
| function_low_supply, 1 kHz record at 1.4 V (project row) | 32 to 36 dB | 33.60 dB (ff_hot) | 33.73 dB | extracted leaves | met |
| psrr_50hz, 20 samples at 1.4 V (project row) | at least 60 dB | 71.0 dB (ff_hot, sample 16) | not run at tt | extracted leaves | met |
| psrr_1khz, 20 samples at 1.4 V (project row) | at least 60 dB | 70.9 dB (ff_hot, sample 16) | not run at tt | extracted leaves | met |
| noise_eeg, 0.5 to 150 Hz (project row, stretch) | at most 1.5 uVrms | | 2.04 uVrms | extracted leaves | not met |
| noise_stretch_model, the model's noise (project row, stretch) | at most 5 uVrms | | 4.60 uVrms | model | met |

The corners are tt (1.6 V, 27 C), ss_cold and ss_hot (1.4 V, 0 and 70 C, high R and C) and
ff_cold and ff_hot (1.8 V, 0 and 70 C, low R and C). Rows that name a supply run at it at every
corner. step_gain has the least margin of the project rows: at ff_hot and 1.4 V the held step
leaves about 0.23 V a side at the outputs, where the OTA starts to compress. lowpass_iref comes
next: the drawn band array carries 0.48 pF a side more than its 9 units, most of it the metal4
over the metal3 plate under each capm, which Magic extracts as wiring beside the kit's own MIM
value (the note "bear_band: layout"). Its worst sample moved from 7.53 to 7.32 kHz. Start-up at ss_cold went from 11 to 19 ms when the replica was
drawn, because its diode node carries 60.0 fF of wiring against the 10 fF that was estimated,
even with the unit rows paired about shared tracks (the note "bear_replica: layout").

The noise_eeg stretch row is not met. The NMOS input pair carries most of the flicker, and its
area stops at 1.78 times the first cut's, where the noise gain (Cin + Cf + Cp)/Cin with the
OTA's own input capacitance reaches 1.195 (the note "bear_ota: NMOS pair area against flicker
noise"). Counted with every capacitance at the OTA inputs, as the model does, it is 1.224 at tt.
With the power row's 3.49 uA at 1.6 V and the noise row's 4.47 uVrms over 1 Hz to 10 kHz at tt,
both from the run above, the noise efficiency factor is 3.2 (NEF = Vrms sqrt(2 I / (pi Ut 4kT
BW)), with BW the 10 kHz band).

Planted faults: cin_cut, two rows of Cin units typed as dummies in the array (with the schematic
cut to match), is caught by the gain row (31.79 dB at ff_hot). cmfb_one_leg, the averager's
outn leg wired to outp in the CMFB's layout and schematic alike, is caught by step_cm (-225 mV
at ss_cold). Two are listed misses in `signoff/pending`, because each patches only the schematic
of a cell that the channel now simulates from its layout: tail_ratio (the OTA's tail) and
dummy_well (the pseudo-resistor's junction dummy). LVS in bear_core catches both patches. What
is not met or not built yet is listed in `signoff/pending`, which `make check` prints.

### Drawn leaves

`signoff run signoff/bear_core.toml` on 2026-12-25 ends in SIGNOFF PASS. DRC finds nothing in
the kit's KLayout deck or in Magic's full rules, LVS matches each cell, and each cell's row runs
on its extraction, with the other leaves extracted around it.

| Cell | Area | Wiring | Row | Limit | Worst (corner) |
|---|---|---|---|---|---|
| `bear_ota` | 24077 um2 (90 x 268 um) | 2952 fF | open-loop gain at 10 Hz, 1.4 and 1.8 V | at least 60 dB | 66.3 dB (ff_hot, 1.4 V) |
| `bear_cmfb` | 68079 um2 (319 x 213 um) | 802 fF | output common mode less VDD/2, 20 samples, 1.4 V | within 100 mV | -18.8 mV (ss_cold, 0 C, sample 4) |
| `bear_caps` | 52096 um2 (328 x 159 um) | 4269 fF | midband gain around a virtual ground, each side | 32 to 36 dB | 33.99 dB (ss_cold) |
| `bear_band` | 16418 um2 (166 x 99 um) | 883 fF | capacitance of each side at 1 kHz | 5.3 to 9.8 pF | 8.70 pF (ss_cold) |
| `bear_pseudores` | 50 um2 (9.5 x 5.3 um) | 6.4 fF | conductance at Vds = 0, hp_sel low and high | at most 2.26 pS, at least 29.4 pS | 0.744 pS and 54.8 pS (ff_hot) |
| `bear_settle` | 58 um2 (9.7 x 5.9 um) | 5.1 fF | on-resistance from outp to outn | at most 1.6 MOhm | 0.363 MOhm (ss_cold) |
| `bear_mirror` | 2066 um2 (64 x 32 um) | 210 fF | unit currents on vbp and vbn against 100 nA, 20 samples | -11 to +16 % | -6.67 % (ss_cold, sample 5) |
| `bear_replica` | 5881 um2 (85 x 69 um) | 607 fF | high-pass corner that its gate line sets, both settings | at most 1 Hz, at least 10 Hz | 0.188 Hz (ff_hot), 20.5 Hz (ss_cold) |

The OTA's input pairs and cascodes are drawn in ABBABAAB-type orders with vss shields on both
inputs and a contacted guard ring around each input pair. Its differential nets agree within
0.32 fF in the extraction (the note "bear_ota: layout"). Most of the CMFB's area is its three
114 MOhm xhigh poly resistors, each drawn as one serpentine (the note "bear_cmfb: layout").
The band capacitors are 9 units a side, point-symmetric in three rows with narrow dummies. The
two pseudo-resistors are one cell placed twice, the one on xp mirrored. The mirror's 1x units sit
at the centre of their 4x copies with dummies at the row ends, and its strap between iref and
vbn is drawn as a metal1 resistor, so the two nets extract apart. The replica's 100 copies are
single units with vertical gates, as the pseudo-resistors' are. Each cell has a layout note under
`doc/notes/`. The kit's MOS models carry stress parameters, but BSIM4 applies them only for sa
and sb above zero, and the extraction writes sa = sb = 0. They carry no well-proximity effect.
So no bench sees unlike diffusion edges, and matched edges are kept by drawing alone.

Its five planted faults are caught by LVS: a Cf unit typed on the wrong side of the array's
floorplan (cf_wrong_side), an outn band unit typed as outp (band_wrong_side), and the schematic
slips of tail_ratio and dummy_well (tail_ratio_lvs, dummy_well_lvs).

### Top cell

`signoff run signoff/bear_channel.toml` on 2026-12-25 ends in SIGNOFF PASS. The top cell
`bear_channel` (`layout/bear_channel.tcl`) is 605 by 600 um (363,000 um2), and the channel pitch
in an array is its width, 605 um. DRC finds nothing, LVS matches 679 devices and 9 ports on the
flattened tile, the LEF abstract that Magic writes (`build/lef/bear_channel.lef`) passes the
`lef` check, and the rows run on the extraction of the whole tile (10.7 pF of wiring, top level
included) at the five corners of the specification table:

| Row | Limit | Worst (corner) | tt |
|---|---|---|---|
| channel_gain | 32 to 36 dB | 33.67 dB (ff_hot) | 33.74 dB |
| channel_lowpass | 7 to 20 kHz | 9.36 kHz (ss_hot) | 11.28 kHz |
| channel_noise | at most 8 uVrms | 4.88 uVrms (ff_hot) | 4.48 uVrms |
| channel_highpass_low | at most 1 Hz | 0.185 Hz (ff_hot) | 0.148 Hz |
| channel_highpass_high | at least 10 Hz | 18.9 Hz (ss_hot) | 21.4 Hz |

The inputs enter on the south edge and the outputs leave on the north edge. vdd, vbp, vbn and
vss run across the tile as metal4 rails, so tiles abut side by side, with the mirror at the west
end. The Cin/Cf array, xp and xn, the pseudo-resistors, the replica and its settle switch share
one quiet region inside a contacted substrate ring, with a gate line of about 120 um. xp and xn
differ by 0.4 fF of top-level wiring. The planted fault gate_line_cut, the gate line stopped
short of the replica, is caught by LVS. The floorplan, the wiring capacitance of every
differential pair and what sets the pitch are in the note "bear_channel: floorplan".

![bear_channel](doc/bear_channel.png)

![bear_ota](doc/bear_ota.png) ![bear_cmfb](doc/bear_cmfb.png)

![bear_caps](doc/bear_caps.png) ![bear_band](doc/bear_band.png)

![bear_mirror](doc/bear_mirror.png) ![bear_replica](doc/bear_replica.png)

![bear_pseudores](doc/bear_pseudores.png) ![bear_settle](doc/bear_settle.png)

The pictures are made by `make pictures` (`doc/layout_png.py`, from the GDS that `signoff
extract` writes).

### Crossings

`make crossings` runs the channel's rows and each block's shortest bench at the skewed processes
and with the passives against the transistors, all at 1.4 V, outside CI. Rerun with every leaf
extracted (2026-12-25), 13 of its 14 rows are met at every crossing. thd_eeg fails at fs, 1.4 V
and 70 C with the 10 mVpp full scale (3.01 %), because the upper output's swing takes the PMOS
cascode into triode there. It is listed as fullscale_fs_hot. Start-up at sf_cold takes 34.3 ms
against its 50 ms limit, most of it the replica's vres at the low setting. The tables are in the
note "Channel and blocks at the crossing corners".

### Model

`bear/model.py` describes the channel as the capacitive network around a two-port OTA. The
command bench `model` (`bear/model_bench.py`) simulates the blocks at each corner through the
netlist that signoff hands it: the OTA with its CMFB and load (gain, output impedance,
common-mode response, input capacitance and .noise), the pseudo-resistor's conductance against
its gate line, the MIM unit, and 20 mismatch samples of the OTA block. It reads the capacitors
from the extracted array, band capacitors and OTA, fits the model, and runs the channel's ac and .noise beside it.

- Noise: the OTA's white floor and flicker term with a fitted exponent (0.847), referred
  through the divider, plus each pseudo-resistor's 4kTg. model_noise is met at every corner,
  with errors of 2.4 to 4.0 %.
- Gain, low-pass and high-pass corners agree with the transistors within 0.034 dB, 0.7 % and
  6.6 % at every corner.
- ngspice gives the pseudo-resistors about 0.1 % of their 4kTg channel noise (`blk_pr_noise`),
  so the .noise figures of the noise rows leave out 0.76 to 1.11 uVrms in quadrature at the low
  setting. The model keeps it, and reads 0.10 to 0.18 uVrms above the transistors.
  noise_stretch is met on .noise (4.47 uVrms at tt) and on the model (4.60 uVrms, row
  noise_stretch_model). The trap is listed as kit_pr_noise.
- The pair split of the CMRR model takes nUt from the PMOS input pair's own current (44.1 mV at
  tt), no longer from the OTA's whole supply current.
- CMRR at the four conditions of cmrr_yield (ss and ff at 1.4 V, 0 and 70 C): over 2000 model
  samples a condition, the median is 76.7 to 78.5 dB and the least 61.3 to 63.2 dB. The 200
  transistor samples of cmrr_yield in the same run have a median of 75.4 dB and a least of
  61.3 dB (ff_hot, 70 C). In the earlier revision the model's tail was about 10 dB optimistic
  (the note "BEAR model: four effects fitted from block simulations"). The binding row is the
  transistor one.

`make spectra` evaluates the fitted model over long bands (0.05 Hz to 20 kHz), which a
transient cannot reach. The figures and their runs are in the notes "BEAR model: four effects
fitted from block simulations" and "Channel: long spectra from the model".

## Running

The project needs these tools on the path: `signoff` (the project's sign-off), ngspice, xschem,
Magic, Netgen and KLayout, the sky130A PDK under `$PDK_ROOT` (default `/opt/pdk`), GNU make,
patch, and Python 3 with numpy, pytest and matplotlib (`requirements.txt`). `make pictures` also needs a
Python with the klayout module (`$PYTHON_EXE`).

```
make netlists   # xschem leaves into build/netlists
make layout     # Magic scripts under layout/ into build/layout
make table      # every channel bench at tt, then the table of rows
make check      # the tests, then signoff run on every configuration in signoff/
make crossings  # the channel and the blocks at the crossing corners (outside CI)
make drift      # a 5 s full-scale record of the input common mode (outside CI)
make longrecord # full-scale records of 5 to 20 s at every corner (outside CI)
make linearity  # THD and gain against amplitude and frequency (outside CI)
make pictures   # the PNGs of the drawn cells and the top cell in doc/
make top_wiring # the top cell's wiring capacitance a net, for its floorplan note
make spectra    # the model's long noise spectra and responses at every corner (outside CI)
make datasheet  # the plots and the table of rows in doc/datasheet.md (outside CI)
```

`signoff run` ends in one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, which is the expected verdict while rows are
pending. SIGNOFF FAIL and SIGNOFF ERROR fail `make check`. `.ci/run` installs what is missing and
calls `make check`. On a clean clone with an empty HOME, `.ci/run` took 15 min 6 s on 8 cores
(2026-12-25, commit 7024fc7), ending in SIGNOFF OPEN for `signoff/bear.toml` (the listed faults
tail_ratio and dummy_well) and SIGNOFF PASS for `signoff/bear_core.toml` and
`signoff/bear_channel.toml`.

`make table` builds the netlists and the drawn cells first, so it runs from a fresh clone. On a
fresh clone with an empty HOME it took 5 min 18 s on 8 cores (2026-12-25), with its mismatch
samples at tt.

While designing, one bench runs at one corner with
`signoff sim signoff/bear.toml BENCH --corner tt`. The block benches under `benches/blocks/` and
the overload bench are registered without a row, so `signoff run` leaves them out. Note that
`signoff sim --samples` spreads its runs over every core unless `-j` is given.

## Ports of bear_channel

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.4 to 1.8 V, 1.6 V nominal |
| inp, inn | input | electrode inputs, AC coupled by Cin (about 21 pF) |
| outp, outn | output | differential output at VDD/2, into an ADC with a 1 pF sampling capacitor |
| iref | input | 100 nA into the pin, within 80 to 120 nA, from a source with a compliance of at least 0.8 V. The pin sits at 0.48 to 0.60 V |
| hp_sel | input | CMOS level. Low gives a high-pass corner at or below 1 Hz, high at or above 10 Hz, at every corner. With mismatch, some samples of the high setting fall below 10 Hz. |
| settle | input | CMOS level. High shorts the pseudo-resistors and joins outp to outn through bear_settle |

settle must be held high until 5 ms after both the supply and iref have reached their final
values, again for 5 ms after any later supply step, and for 5 ms after an artefact has
saturated an output. At ss_cold the outputs and the OTA inputs need 1.95 ms to come within
1 mV with settle held, so 5 ms leaves a margin of 2.57 (row settle_margin). vres at the low
setting takes up to about 14 ms at ss_cold after settle falls (the startup row reads 18.8 ms from
the supply ramp), which moves only the high-pass corner for that time. If settle falls before iref is valid,
the inputs recover through the low-setting pseudo-resistors for minutes, and the same holds
without the pulse after a supply step. A held step up to full scale needs no settle, since the
CMFB senses the output mean (rows step_cm and step_gain). After an artefact that saturates an
output, the OTA inputs are left 45 to 91 mV off their operating point for seconds without the
pulse (note "Channel: output common mode after a saturating artefact").

The full scale is 10 mVpp differential at the input (0.5 Vpp at the output), at 1 kHz and also at
10 Hz with hp_sel low. At 10 Hz THD stays at or under 0.524 % at every corner at its own supply
(`thd_eeg`), and reads 0.97 % over the last periods of a 5 s record at ff_hot with 1.4 V (drift
bench, 2026-12-25). At 1 kHz with hp_sel high it stays at or under 0.833 % at 1.4 V
(`thd_fullscale`). A 10 mV step held at the input moves the output common mode by at most
2.2 mV (`step_cm`). At the crossing fs, 1.4 V and 70 C, outside the five corners, the full
scale is not met: THD reaches 1 % at about 6.5 mVpp, because the PMOS pair's own Vsg must hold
the pair and its cascode (note "Channel and blocks at the crossing corners", listed as
fullscale_fs_hot). At full scale the pseudo-resistors' own conduction sets most of the
distortion, which is why both replica taps sit one ladder stage lower than in the first cut
(the note "bear_replica: both taps one leg lower for full-scale distortion"). The sweeps of
`make linearity` (note "Channel: linearity against amplitude and frequency") and the records of
`make longrecord` (note "Channel: full-scale records of 5 to 20 s at every corner") were made on
the previous revision, with the old CMFB sense, and have not been repeated. The body
(reference) electrode must be driven to VDD/2, and mains common mode at the inputs must stay
within 100 mVpp. The OTA's input common-mode range, where its open-loop gain at 10 Hz stays at
60 dB or more, is about -64 to +110 mV at 1.4 V (lower edge at ff_hot, upper at ff_cold, from
the design bench `icmr` on the drawn core), so 100 mVpp of mains keeps the gain above 60 dB on
its peaks. Row function_low_supply runs the mains record at every corner at 1.4 V.

## Blocks

| Cell | Topology | Current at tt | Drawn |
|---|---|---|---|
| `bear_ota` | current-reuse OTA, PMOS pair 164/2 um and NMOS pair 453/1.6 um a side, cascoded, PMOS tail of 20 units, NMOS sinks on vsink, cascodes of 360/8 um, cascode gates from vcm_ref through PTAT shifts | 2.17 uA | `layout/bear_ota.tcl` |
| `bear_cmfb` | averager of two 114 MOhm xhigh poly resistors from outp and outn ahead of one diode-connected PMOS sense device at 0.56 nA, MIM sense capacitors, reference arm on vcm_ref with a matching resistor, PMOS-pair error amplifier, vcm_ref divider | 0.45 uA | `layout/bear_cmfb.tcl` |
| `bear_pseudores` | two series pfet_01v8_lvt units, well on the output side, junction dummy on the input in a well on the other output | none | `layout/bear_pseudores.tcl` |
| `bear_replica` | 100 folded copies of the PR unit, binary MOS ladder with taps at 1/256 and 1/32768, settle switch | 0.11 uA | `layout/bear_replica.tcl` |
| `bear_mirror` | cascoded NMOS input from iref, cascoded PMOS diode for vbp | 0.41 uA | `layout/bear_mirror.tcl` |
| `bear_settle` | two series pfet_01v8_lvt across outp and outn, each well on its own output, driven from a settle inverter | none | `layout/bear_settle.tcl` |
| `bear_caps` | cap_mim_m3_1 units of 10 x 10 um: 100 for each Cin, 2 for each Cf, 84 dummies, in common centroid | none | `layout/bear_caps.tcl` |
| `bear_band` | Cband, cap_mim_m3_1 units of 20 x 20 um: 9 from each output to vss, point-symmetric, 22 narrow dummies | none | `layout/bear_band.tcl` |

The channel (`spice/bear_channel.spice`, hand-written) joins the leaves, and the top cell
`bear_channel` (`layout/bear_channel.tcl`) draws the same joins. `make netlists` puts the two
together as the top cell's schematic for LVS. Its Cband, 9
cap_mim_m3_1 units of 20 x 20 um a side (7.3 pF nominal), is the leaf bear_band. It was cut from 10 units to re-centre
the low-pass band after the larger NMOS input pair and the CMFB's resistors added load. The leaves are xschem schematics
under `xschem/`, and `make netlists` writes their SPICE into `build/netlists/`. The design notes
under `doc/notes/` give each block's sizes, figures and the failures met while designing it.
`doc/design_review.rst` holds the review of the plan, of the first cut and of the landed
channel.

## Repository

| Path | Content |
|---|---|
| `xschem/` | leaf schematics, one block a file |
| `spice/bear_channel.spice` | the channel, with loop-break ports for the stability testbench |
| `benches/` | ngspice testbenches of the channel and `fixture.spice`, their shared surroundings |
| `benches/blocks/` | block testbenches used while designing |
| `benches/core/` | testbenches of the drawn leaves, for `signoff/bear_core.toml` |
| `layout/` | Magic scripts of the drawn leaves, one a file, and of the top cell `bear_channel` |
| `crossings/` | the configuration of the crossing run, which CI does not run |
| `bear/` | measurement module (`measure.py`), the testbenches' post-processing (`post.py`), the model (`model.py`), its command bench (`model_bench.py`) and its long spectra (`spectra.py`) |
| `signoff/` | sign-off configurations (`bear.toml`, `bear_core.toml`, `bear_channel.toml` and the shared `channel.toml`), the locked limits and `pending` |
| `tests/` | pytest, with `cases/` (inputs written here) and `faults/` (planted faults) |
| `doc/` | datasheet with its plot and table generators, design review, design notes, the layout pictures and their generator (`layout_png.py`), and the top cell's wiring table (`top_wiring.py`) |
