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
1.8 V over 0 to 70 C, with no trim. The OTA, its CMFB and the Cin/Cf array are drawn in Magic,
and the channel's rows run on their extraction.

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
2026-12-24 (verdict SIGNOFF OPEN, because the listed miss tail_ratio is the only failing item). The OTA, the CMFB and the Cin/Cf
array are simulated from their extracted layouts (capacitance only); the mirror, the
pseudo-resistors, the replica and the settle switch from their schematics, with junction areas
and estimated wire loads. signoff labels each row "met on the schematic" because those four
blocks are not drawn. "Worst" is the worst figure over the corners that the row names, "tt" the
figure at the typical corner. The model rows compare the model with the transistors at the same
corner (the note "BEAR model: four effects fitted from block simulations").

| Row | Limit | Worst (corner) | tt | Source | Status |
|---|---|---|---|---|---|
| gain, midband at 1 kHz | 32 to 36 dB | 33.70 dB (ff_hot) | 33.75 dB | extracted core | met |
| lowpass, -3 dB | 7 to 20 kHz | 9.93 kHz (ss_hot) | 12.06 kHz | extracted core | met |
| noise, 1 Hz to 10 kHz, input referred | at most 8 uVrms | 5.27 uVrms (ff_hot) | 4.89 uVrms | extracted core | met |
| highpass_low, hp_sel low | at most 1 Hz | 0.392 Hz (ff_hot) | 0.305 Hz | extracted core | met |
| highpass_high, hp_sel high | at least 10 Hz | 38.3 Hz (ss_hot) | 43.5 Hz | extracted core | met |
| cmrr_yield, CMRR of 50 dB at 50 Hz and CM within 100 mV, 1.4 V | at least 48 of 50 | 50 of 50 (ss and ff, 0 and 70 C) | not run at tt | extracted core | met |
| thd, 5 mVpp at 1 kHz, hp_sel high, 1.4 V | at most 1 % | 0.148 % (ff_hot) | 0.106 % | extracted core | met |
| power, 1.6 V, 27 C | at most 10 uW | | 5.59 uW | extracted core | met |
| function_typical, 10 Hz record | 32 to 36 dB | | 33.77 dB | extracted core | met |
| function, 1 kHz record | 32 to 36 dB | 33.69 dB (ff_hot) | 33.74 dB | extracted core | met |
| stability_dm, phase margin | at least 60 deg | 92.5 deg (ss_hot) | 92.5 deg | extracted core | met |
| stability_cm, phase margin | at least 45 deg | 70.3 deg (ff_hot) | 72.9 deg | extracted core | met |
| startup, settle as the port table gives | at most 50 ms | 8.00 ms (ff_hot) | 7.46 ms | extracted core | met |
| model_noise, model against transistors | at most 15 % | 5.45 % (ff_hot) | 3.93 % | model | met |
| noise_stretch (stretch) | at most 5 uVrms | | 4.89 uVrms (.noise), 5.09 uVrms (model) | extracted core | met on .noise |
| model_cmrr_yield (stretch), 2000 samples at 1.4 V | at least 99 % | 100 % (ss and ff, 0 and 70 C) | not run at tt | model | met |
| ota_gain, open-loop gain at 10 Hz (project row) | at least 60 dB | 67.9 dB (ff_hot) | 69.8 dB | extracted core | met |
| thd_supply, thd at each corner's own supply (project row) | at most 1 % | 0.122 % (ff_hot) | 0.103 % | extracted core | met |
| supply_step, 1.4 to 1.8 V with settle again (project row) | at most 50 ms | 8.00 ms (ff_hot) | 7.59 ms | extracted core | met |
| lowpass_yield, 50 mismatch samples (project row) | 7 to 20 kHz | 9.31 kHz (ss_hot) | not run at tt | extracted core | met |
| thd_fullscale, 10 mVpp at 1.4 V (project row) | at most 1 % | 0.668 % (ff_hot) | 0.072 % | extracted core | met |
| settle_margin, settle length over settling time (project row) | at least 2 | 3.60 (ss_cold) | 5.21 | extracted core | met |
| startup_late_iref, iref 2 ms after the supply (project row) | at most 50 ms | 9.99 ms (ff_hot) | 9.45 ms | extracted core | met |
| lowpass_iref, 50 samples at 80 and 120 nA (project row) | 7 to 20 kHz | 7.65 kHz (ss_hot, 80 nA) | not run at tt | extracted core | met |
| noise_iref, at 80 and 120 nA (project row) | at most 8 uVrms | 5.48 uVrms (ff_hot, 80 nA) | not run at tt | extracted core | met |
| highpass_low_iref, at 80 and 120 nA (project row) | at most 1 Hz | 0.458 Hz (ff_hot, 120 nA) | 0.363 Hz (120 nA) | extracted core | met |
| highpass_high_iref, at 80 and 120 nA (project row) | at least 10 Hz | 30.9 Hz (ss_hot, 80 nA) | 35.1 Hz (80 nA) | extracted core | met |
| stability_dm_settle, settle high (project row) | at least 45 deg | 92.0 deg (ss_cold) | 110.6 deg | extracted core | met |
| stability_cm_settle, settle high (project row) | at least 45 deg | 78.3 deg (ss_cold) | 91.7 deg | extracted core | met |
| thd_eeg, 10 Hz at 5 and 10 mVpp, hp_sel low (project row) | at most 1 % | 0.234 % (ss_hot, 10 mVpp) | 0.152 % (10 mVpp) | extracted core | met |

The corners are tt (1.6 V, 27 C), ss_cold and ss_hot (1.4 V, 0 and 70 C, high R and C) and
ff_cold and ff_hot (1.8 V, 0 and 70 C, low R and C). Rows that name a supply run at it at every
corner. The planted fault dummy_well is caught by thd_eeg, and cin_cut, two rows of Cin units
typed as dummies in the array (with the schematic cut to match), by the gain row. The model's
gain falls with it by the same 1.9 dB. The planted fault tail_ratio, a slip in
the OTA's schematic, no longer reaches the channel's rows now that the OTA is simulated from its
layout. It is a listed miss in `signoff/pending`, and LVS catches the same patch in bear_core.
What is not met or not built yet is listed in `signoff/pending`, which `make check` prints.

### Drawn core

`signoff run signoff/bear_core.toml` on 2026-12-24 ends in SIGNOFF PASS. DRC finds nothing in
the kit's KLayout deck or in Magic's full rules, LVS matches each cell, and its rows run on the
extracted cells, with the rest of the channel as schematic around them.

| Cell | Area | Wiring | Row | Limit | Worst (corner) |
|---|---|---|---|---|---|
| `bear_ota` | 18533 um2 (90 x 206 um) | 2693 fF | open-loop gain at 10 Hz, 1.4 and 1.8 V | at least 60 dB | 66.1 dB (ff_hot, 1.4 V) |
| `bear_cmfb` | 4241 um2 (62 x 69 um) | 512 fF | output common mode less VDD/2, 20 samples, 1.4 V | within 100 mV | +12.8 mV (ff_hot, 70 C, sample 16) |
| `bear_caps` | 52096 um2 (328 x 159 um) | 4269 fF | midband gain around a virtual ground, each side | 32 to 36 dB | 33.99 dB (ss_cold) |

Its two planted faults are caught by LVS: a Cf unit typed on the wrong side of the array's
floorplan (cf_wrong_side) and the tail slip in the OTA's schematic (tail_ratio_lvs).

![bear_ota](doc/bear_ota.png) ![bear_cmfb](doc/bear_cmfb.png)

![bear_caps](doc/bear_caps.png)

The pictures are made by `make pictures` (`doc/layout_png.py`, from the GDS that `signoff
extract` writes).

### Crossings

`make crossings` runs the channel's rows and each block's shortest bench at the skewed processes
and with the passives against the transistors, all at 1.4 V, outside CI. Every row is met at
every crossing, on the schematic netlists. The table is in the note "Channel and blocks at the crossing corners".

### Model

`bear/model.py` describes the channel as the capacitive network around a two-port OTA. The
command bench `model` (`bear/model_bench.py`) simulates the blocks at each corner through the
netlist that signoff hands it: the OTA with its CMFB and load (gain, output impedance,
common-mode response, input capacitance and .noise), the pseudo-resistor's conductance against
its gate line, the MIM unit, and 20 mismatch samples of the OTA block. It reads the capacitors
from the extracted array and OTA, fits the model, and runs the channel's ac and .noise beside it.

- Noise: the OTA's white floor and flicker term with a fitted exponent (0.844), referred
  through the divider, plus each pseudo-resistor's 4kTg. model_noise is met at every corner.
- Gain, low-pass and high-pass corners agree with the transistors within 0.03 dB, 1 % and
  7.4 %.
- ngspice gives the pseudo-resistors about 0.1 % of their 4kTg channel noise (`blk_pr_noise`),
  so the .noise figures of the noise rows leave out 1.1 to 1.6 uVrms in quadrature. The model
  keeps it, and reads 0.15 to 0.3 uVrms above the transistors. noise_stretch is met on .noise
  (4.89 uVrms at tt) but the model gives 5.09 uVrms there. The trap is listed as kit_pr_noise.
- CMRR over 2000 samples: the model's medians are within 2 dB of the transistors' at 1.4 V,
  while its low tail is about 10 dB optimistic. The binding row is the transistor one.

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
make pictures   # the PNGs of the drawn cells in doc/
make spectra    # the model's long noise spectra and responses at every corner (outside CI)
make datasheet  # the plots and the table of rows in doc/datasheet.md (outside CI)
```

`signoff run` ends in one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, which is the expected verdict while rows are
pending. SIGNOFF FAIL and SIGNOFF ERROR fail `make check`. `.ci/run` installs what is missing and
calls `make check`. On a clean clone with an empty HOME, `.ci/run` took 22 min 32 s on 8 cores
(2026-12-24, with the model bench and the cin_cut fault), ending in SIGNOFF OPEN for
`signoff/bear.toml` and SIGNOFF PASS for `signoff/bear_core.toml`.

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
| hp_sel | input | CMOS level. Low gives a high-pass corner at or below 1 Hz, high at or above 10 Hz |
| settle | input | CMOS level. High shorts the pseudo-resistors and joins outp to outn through bear_settle |

settle must be held high until 5 ms after both the supply and iref have reached their final
values, again for 5 ms after any later supply step, and for 5 ms after an artefact has
saturated an output. At sf and 0 C the outputs and the OTA inputs need 1.4 ms to come within
1 mV with settle held, so 5 ms leaves a margin of 3.5. If settle falls before iref is valid,
the inputs recover through the low-setting pseudo-resistors for minutes, and the same holds
without the pulse after a supply step. A held step up to full scale needs no settle, since the
CMFB senses the output mean (rows step_cm and step_gain). After an artefact that saturates an
output, the OTA inputs are left 45 to 91 mV off their operating point for seconds without the
pulse (note "Channel: output common mode after a saturating artefact").

The full scale is 10 mVpp differential at the input (0.5 Vpp at the output), at 1 kHz and also at
10 Hz with hp_sel low. At 10 Hz THD stays at or under 0.234 % at every corner at its own supply
on the extracted core (`thd_eeg`), 0.526 % at ff_hot with 1.4 V (`make linearity`), and 0.871 % at
every crossing on the schematic. Beyond the full scale the CMFB's weak-inversion sensing pulls
the output common mode down and the gain falls, and at 15 mVpp THD passes 1 % at most corners.
The sweep against amplitude and frequency is in the note "Channel: linearity against amplitude
and frequency", and records of up to 20 s at full scale in "Channel: full-scale records of 5 to
20 s at every corner". The body
(reference) electrode must be driven to VDD/2, and mains common mode at the inputs must stay
within 100 mVpp, because the OTA's input common-mode range is about -35 to +100 mV at its
tightest corner.

## Blocks

| Cell | Topology | Current at tt | Drawn |
|---|---|---|---|
| `bear_ota` | current-reuse OTA, cascoded, PMOS tail of 20 units, NMOS sinks on vsink, cascodes of 360/8 um, cascode gates from vcm_ref through PTAT shifts | 2.17 uA | `layout/bear_ota.tcl` |
| `bear_cmfb` | diode-connected PMOS sensing at 0.28 nA a side with MIM sense capacitors, reference arm on vcm_ref, PMOS-pair error amplifier, vcm_ref divider | 0.45 uA | `layout/bear_cmfb.tcl` |
| `bear_pseudores` | two series pfet_01v8_lvt units, well on the output side, junction dummy on the input in a well on the other output | none | no |
| `bear_replica` | 100 folded copies of the PR unit, binary MOS ladder with taps at 1/256 and 1/32768, settle switch | 0.11 uA | no |
| `bear_mirror` | cascoded NMOS input from iref, cascoded PMOS diode for vbp | 0.41 uA | no |
| `bear_settle` | two series pfet_01v8_lvt across outp and outn, each well on its own output, driven from a settle inverter | none | no |
| `bear_caps` | cap_mim_m3_1 units of 10 x 10 um: 100 for each Cin, 2 for each Cf, 84 dummies, in common centroid | none | `layout/bear_caps.tcl` |

The channel (`spice/bear_channel.spice`, hand-written) joins the leaves and holds Cband, 10
cap_mim_m3_1 units of 20 x 20 um a side (8.1 pF nominal). The leaves are xschem schematics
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
| `benches/core/` | testbenches of the drawn core, for `signoff/bear_core.toml` |
| `layout/` | Magic scripts of the drawn cells, one a file |
| `crossings/` | the configuration of the crossing run, which CI does not run |
| `bear/` | measurement module (`measure.py`), the testbenches' post-processing (`post.py`), the model (`model.py`), its command bench (`model_bench.py`) and its long spectra (`spectra.py`) |
| `signoff/` | sign-off configurations (`bear.toml`, `bear_core.toml` and the shared `channel.toml`), the locked limits and `pending` |
| `tests/` | pytest, with `cases/` (inputs written here) and `faults/` (planted faults) |
| `doc/` | datasheet with its plot and table generators, design review, design notes, the layout pictures and their generator (`layout_png.py`) |
