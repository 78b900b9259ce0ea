Design review
=============

The channel's plan was reviewed before design work began, by reviewers who had only the
specification and the plan. Each DR finding held for the plan, and a second reading of the plan
added two cases that held as well (R1 and R2). The first-cut design departs from the plan in the replica (folded
copies whose gate line can sit above VDD/2), the mirror (iref and vbn on one net) and the OTA's
cascode bias (from vcm_ref), so it was reviewed again in the same way, with short simulations
(C1 onward). The landed channel was then rerun and read as a designer would, at the five
corners and at crossings outside them, and each fault found was shown with a run (L1 onward).
The drawn core, the model and the datasheet were later rerun and read the same way on the
extracted core (L7 onward), and the plan's section for work beyond the specification was read
for faults between its parts (B1 and B2 bear on the core, B3 on the drawn channel, B4 and B5 on
its modes, which are not built yet).
Severity names the row of the specification that the case blocks, or what it costs.

The runs named here are ``signoff run signoff/bear.toml`` (every row at every corner it names,
on the schematic until the core was drawn, then with the OTA, CMFB and Cin/Cf array extracted),
``make crossings`` (``crossings/bear_crossings.toml``, outside CI: the skewed
processes sf and fs at 0 and 70 C, and slow or fast transistors against the other passive
extreme, all at 1.4 V, with the table in the note "Channel and blocks at the crossing corners"),
``signoff run signoff/bear_core.toml`` (the core's own rows, on the drawn and extracted cells),
``signoff run signoff/bear_channel.toml`` (the top cell's DRC, LVS, abstract and rows on its own
extraction) and the design runs recorded under ``doc/notes/``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 14 28 23

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - With pfet_01v8 pseudo-resistors at ss_cold, settle gives only 0.7 V of Vsg, about
       1 GOhm a square, so xp and xn take tens of ms to seconds to reach the output common mode
       while the outputs already sit at VDD/2 and the sinks are in triode.
     - Blocks startup and hides a stuck input.
     - Pseudo-resistors, replica and settle switch on pfet_01v8_lvt. R_on of one side is
       1.79 MOhm at ss_cold, 39 us with 22 pF.
     - ``startup`` row at every corner, judging xp, xn, vres and the sink gate as well as the
       outputs. The note "bear_replica: first cut" lists R_on at every corner.
   * - DR2
     - The high setting needs vres about 60 mV above vss with pfet_01v8 at ss_cold, below what a
       cascoded sink needs, so f_HP falls to 0.4 to 9 Hz.
     - Blocks highpass_high.
     - pfet_01v8_lvt, and every sink in the replica and mirror keeps at least 0.2 V (least
       0.295 V, the ladder tap at ss_cold).
     - ``highpass_high`` at ss_cold. The note "bear_replica: first cut" lists vres and the sink Vds at
       every corner.
   * - DR3
     - f_HP moves about 3 % per mV of output common mode against the replica's reference, so a
       30 mV allowance takes the high setting to 8.4 Hz at ss_hot and the low one to 1.05 Hz
       at ff_cold.
     - Blocks highpass_low and highpass_high.
     - One vcm_ref feeds the CMFB reference arm and the replica. The systematic output common
       mode error is within 0.94 mV of vcm_ref at every corner (the note "bear_cmfb: systematic CM error near the 3 mV limit in the first cut").
     - ``highpass_low`` at ff_cold and ff_hot, ``highpass_high`` at ss_hot, and
       vcm_error_mv from the ``cmrr`` bench.
   * - DR4
     - An unbiased sense node has no DC path, so leakage sets it at 70 C and after a saturating
       artefact it holds the output common mode low.
     - Blocks the common-mode part of cmrr_yield.
     - Sense devices biased at 0.28 nA a side with a reference arm at the same current. The
       overload run still shows the output common mode 0.17 to 0.3 V low for tens of ms after a
       saturating step, because weak-inversion sensing follows the higher output. settle held
       for 1 ms after an artefact restores it within 2 ms, and the port table of the README states
       that rule.
     - ``cmrr_yield`` at 70 C. Overload run in the note "Channel: output common mode after a saturating artefact".
   * - DR5
     - A minimal n-well leaks about 20 fA at 70 C, as much as the low-setting PR current, and
       BSIM4 has no well diode. With the well on the middle node, that current passes the PR
       channel and shifts the input common mode by 45 to 125 mV.
     - Blocks the rows at ss_hot and ff_hot unless designed out.
     - The PR well is tied to the output side. The replica copies keep small single-finger
       drains.
     - Design run with the kit's diode data added as current sources, in
       the note "bear_replica and bear_pseudores: well and junction leakage at 70 C": the input common mode moves by under 1 uV at every
       corner.
   * - DR6
     - ngspice's default gmin of 1 pS across every junction swamps the low-setting PR, so f_HP
       reads the simulator.
     - Blocks highpass_low, or makes it meaningless.
     - gmin of 1e-15 in the configuration's options.
     - Design run in the note "bear_replica: f_HP follows the replica current, not the simulator's gmin": f_HP halves within 1 % when the replica current
       halves, at both settings at 0 and 27 C.
   * - DR7
     - W/L scaling across pfet bins is not geometric, and 1e4 unit copies would hang 34 pF on
       vres.
     - Loses margin on both high-pass rows and on start-up.
     - 100 copies of the PR unit and a binary MOS ladder of one unit in one bin, ratio 128.
       vres settles within 3 mV in 3.7 ms at worst.
     - ``startup``, ``highpass_low`` and ``highpass_high`` at every corner.
   * - DR8
     - Flicker integrated as 1/f undercounts the 1 Hz to 10 kHz noise by a factor of about 2 in
       power, because the kit's exponents are 0.84 and 0.88.
     - Loses margin on noise and fails noise_stretch.
     - 408 um2 of nfet_01v8 and 328 um2 of pfet_01v8_lvt gate a side, Cin of 20 pF and Cf of
       400 fF.
     - ``noise`` at every corner and ``noise_stretch`` at tt, and ``model_noise`` at every corner.
       The model fits the exponent from the OTA's block .noise (0.844 at every corner, the note
       "BEAR model: four effects fitted from block simulations").
   * - DR9
     - The low-pass load was undercounted (ADC, Cf in series, sense capacitors, slope factor and
       the MIM corner), which put ss_hot at 7.6 to 8.2 kHz.
     - Loses margin on lowpass at ss_hot.
     - Cband from the full load list, first 15 units of 20 x 20 um (12.2 pF nominal), then
       12 units (9.7 pF) after C3.
     - ``lowpass`` at ss_hot and ff_cold.
   * - R1
     - Inputs and outputs share one DC level, so each pair shares its Vgs with its cascode. At
       ff_hot the Vgs falls towards 0.22 V, too little for two devices at the THD swing, and
       the open-loop gain falls towards 40 to 50 dB.
     - Blocks gain and thd at ff_hot, unseen at tt.
     - PMOS pair wells on vdd and both pairs sized for Vgs of at least 0.3 V at ff_hot
       (0.300 V with 1.4 V, 0.33 V at 1.8 V). Cascode gates track vcm_ref through PTAT shifts.
     - Project rows ``ota_gain`` (open-loop gain from the loop probe, every corner) and
       ``thd_supply`` (THD at each corner's own supply). The note "bear_ota: stack headroom at ss_cold and ff_hot" lists every
       stack device's margin at ss_cold and ff_hot.
   * - R2
     - A supply rise from 1.4 to 1.8 V after settle is released moves the outputs but not xp and
       xn, which recover through the low-setting PRs in about 220 s, with the gain collapsed
       meanwhile.
     - Disables the channel for minutes after a supply step within range.
     - settle is held until 1 ms after the supply reaches its final value, and is pulsed again
       after any later supply step. The port table of the README states the rule.
     - Project row ``supply_step`` (1.4 to 1.8 V step with settle pulsed again, every corner).
   * - C1
     - The CMFB's weak-inversion sensing rectifies the differential output. A 10 mV electrode
       step at tt drops the gain below 32 dB for 16 ms and holds the output common mode more
       than 100 mV low for 64 ms. With 0.3 V of differential output held at DC at ff_hot and
       1.4 V the gain is 30.1 dB and the open-loop gain 44 dB. A 15 mVpp tone gives 4.5 % THD
       there.
     - High in use. No locked row covers it.
     - The full scale is stated as 10 mVpp differential at the input (0.5 Vpp at the output),
       and settle is held after an output saturates. The sense was later made linear with a
       resistive averager (L7).
     - Project rows ``thd_fullscale`` (10 mVpp at 1.4 V, every corner), ``step_cm`` and
       ``step_gain``. Overload run in the note "Channel: output common mode after a saturating
       artefact".
   * - C2
     - The OTA's input common-mode range was about -35 to +100 mV at ff_hot and 1.4 V, because
       the cascode gates follow vcm_ref. 100 mVpp of mains on the body took the open-loop gain
       from 63 to about 58 dB on each negative peak, 300 mVpp pulled the gain to 31.5 dB, and a
       lasting common-mode step is not recovered for minutes at the low setting. On the redrawn
       core the range where the open-loop gain at 10 Hz stays at 60 dB or more is about -64 to
       +110 mV at 1.4 V (design bench ``icmr``, L10), so 100 mVpp of mains now stays inside it.
     - Medium. Blocks ota_gain under large mains and gain at 300 mVpp.
     - The body electrode must be driven to VDD/2 and the mains at the inputs kept within
       100 mVpp, as the README states, with settle after a common-mode step. An input
       common-mode servo is open and listed.
     - ``function`` row, whose record carries 100 mVpp of mains at every corner, and
       ``function_low_supply``, the same record at 1.4 V.
   * - C3
     - The low-pass corner at ss_hot is 7.52 kHz nominal with a mismatch sigma of 0.38 kHz, so
       6 of 50 samples fall below 7 kHz. The shared vbp line moves all 20 tail units together.
     - Medium, a yield loss on lowpass of about 12 % at ss_hot.
     - Cband cut from 15 to 12 units of 20 x 20 um (9.7 pF nominal).
     - Project row ``lowpass_yield`` (50 samples at ss_hot and ff_cold).
   * - C4
     - Nothing in the IP generates settle. Powered up without a settle pulse at tt, the OTA
       inputs are still 0.36 V below VDD/2 after 200 ms.
     - Medium, for integration.
     - None in the IP, because settle comes from the chip's controller as a port of the channel.
       The README gives the sequence (after power-up, after a supply step, after an artefact).
     - ``startup`` and ``supply_step`` rows, each with the pulse the sequence asks for.
   * - C5
     - At 70 C the low tap of the ladder carries 8.6 to 9.1 pA instead of 6.1 pA, of which about
       1.5 pA is junction leakage that does not scale with iref. The kit's diode data gives
       twice the model card's drain leakage, which would lift the low setting by about 18 % (an
       estimate, not simulated) and take the worst mismatch sample at ff_hot and 1.4 V near
       0.97 Hz.
     - Low to medium, a risk on highpass_low at 70 C.
     - Open and listed: smaller diffusions in the deep ladder stages, or a separately scaled low
       tap, and the ladder added to the leakage run.
     - ``highpass_low`` at ss_hot and ff_hot, with the model card's junctions.

   * - L1
     - At fs, 1.4 V and 70 C the pfet_01v8_lvt pair's Vsg is 0.251 V, so the pair and its
       cascode get about 0.125 V each and the open-loop gain is 57.4 dB (blk_ota), 57.6 dB from
       the channel's loop probe. THD of the 5 mVpp row is 0.44 %. The rule of R1 was budgeted at
       ff_hot only.
     - Blocks ota_gain at a skewed process.
     - The PMOS cascodes are 360/8 instead of 180/4. The W/L and so the cascode bias are
       unchanged, and the longer device keeps twice the output resistance at 0.13 V, so the gain
       at fs_hot is 61.3 dB (blk_ota) and 61.4 dB from the loop probe. A smaller PMOS pair was
       not taken, because it would take its gain in Vsg from the tail at sf and 0 C.
     - ``ota_gain`` and ``thd`` at the seven crossing corners (sf and fs at 0 and 70 C among them),
       and ``ota_open_loop_gain`` of the drawn core at 1.4 and 1.8 V. The note "bear_ota: stack
       headroom at every process" budgets each pair's Vgs at the five processes.
   * - L2
     - At sf, 0 C and 1.4 V the outputs settle more slowly than the 1 ms settle pulse, because
       the CMFB's sense and reference arms slew at their 0.28 nA bias after the ramp. xp and xn
       are left 25 to 48 mV off for minutes. With the body driver ramping with the supply,
       ss_cold fails the same way.
     - Blocks startup at ss_cold and sf_cold.
     - settle is held for 5 ms after the supply and iref are valid, after a supply step and after
       an artefact. With settle held the outputs, xp and xn come within 1 mV by 1.41 ms at
       sf_cold. The slew in bear_cmfb is not removed (the note "Channel: common mode not settled
       when settle is released 1 ms after the ramp").
     - Project row ``settle_margin`` (settle length over that time, at least 2, every corner and
       crossing), and ``startup`` and ``supply_step`` with the 5 ms pulse.
   * - L3
     - If iref arrives after settle is released, xp and xn are left 0.2 to 0.37 V off and the
       channel is dead for minutes. The startup bench could not show it, because its iref
       source started at 99.9 V with the supply at 0.
     - High for integration with a shared bias generator.
     - The port table asks for settle to be held until 5 ms after both the supply and iref are
       valid. The bench source of iref follows its supply, stops as the pin nears it, and can be
       delayed (iref_delay), and the body driver ramps with the supply, so the startup bench
       starts from 0 V everywhere. A bias-valid detector inside the IP is not built, because the
       chip's controller already sequences settle and the IP has no reference that does not
       come from iref.
     - Project row ``startup_late_iref`` (iref 2 ms after the supply, every corner), and
       ``startup`` from the physical initial state.
   * - L4
     - The low-pass corner follows iref. At ss_hot it is 7.83 kHz with iref 15 % low, and the
       worst of 50 samples was already 7.96 kHz at 100 nA, while the port table stated no
       tolerance.
     - Blocks lowpass with a bias generator off by 15 to 30 %.
     - The port table states 80 to 120 nA. The vbp copy in bear_mirror is four units a side,
       which cuts the low-pass sigma at tt from 5.4 to 3.6 %, and Cband is 10 units a side
       (8.1 pF), which centres the band on the drawn core (the note "Channel: iref tolerance and the low-pass
       corner").
     - Project rows ``lowpass_iref`` (50 samples at ss_hot and ff_cold, 80 and 120 nA),
       ``noise_iref``, ``highpass_low_iref`` and ``highpass_high_iref``.
   * - L5
     - At ff_hot a 10 mVpp tone at 10 Hz with hp_sel low gives 3.3 % THD and the input common
       mode drifts down. The cause is the p+ diffusion of the pseudo-resistor on the input,
       whose junction to the well on the output is forward biased at full scale at 70 C, not the
       channel's exponential conduction.
     - Blocks the stated full scale in the EEG band at 70 C.
     - A junction dummy on each input, with its well on the other output, cancels the junction
       current in the differential mode (the note "bear_pseudores: input junction distortion at 10 Hz
       and 70 C"). The input common-mode drift over seconds remains, larger at
       70 C, and is listed in ``signoff/pending``.
     - Project row ``thd_eeg`` (5 and 10 mVpp, every corner and crossing), the planted fault
       ``dummy_well``, ``make drift`` (a 5 s record, outside CI, in the note "Channel: input
       common-mode drift over a long 10 Hz record"), ``make longrecord`` (5 to 20 s at every
       corner, in the note "Channel: full-scale records of 5 to 20 s at every corner") and
       ``make linearity`` (THD against amplitude and tone, in the note "Channel: linearity
       against amplitude and frequency").
   * - L6
     - With settle high the shorted pseudo-resistors put a pole-zero pair inside the
       differential loop, which has 31 to 46 degrees of phase margin at every power-up, supply
       step and artefact recovery.
     - Medium, ringing while settle is high.
     - bear_settle joins outp and outn through two series pfet_01v8_lvt while settle is high,
       which keeps the OTA's gain flat where the feedback falls. No device is added on xp or xn
       (the note "Channel: low phase margin of the differential loop while settle is high").
     - Project rows ``stability_dm_settle`` and ``stability_cm_settle`` (at least 45 degrees,
       every corner and crossing).
   * - L7
     - A held 10 mV differential electrode step (the full scale) with no settle pulse moved the
       output common mode to -154 to -199 mV at every corner at 1.4 V, and the gain to 30.3 dB
       at ff_hot, because the CMFB's weak-inversion sense diodes followed the higher output.
     - High in use. Motion and electrode artefacts of that size are ordinary in a wearable.
     - The CMFB senses the output mean through two matched 114 MOhm xhigh poly resistors ahead
       of one diode-connected sense device, with a matching resistor in the reference arm (the
       note "bear_cmfb: resistive averager"). The shift at 0.25 V a side held is under 0.1 mV
       in the block bench. Settle is still needed after an artefact that saturates an output.
     - Project rows ``step_cm`` and ``step_gain`` (every corner at 1.4 V), the planted fault
       ``cmfb_one_leg``, and the note "Channel: output common mode under a held full-scale step".
   * - L8
     - The iref pin sat at up to 0.594 V while the port table asked for a source reaching 0.6 V.
       With such a source ss_cold delivered 53 nA for 80 nA set and the low-pass corner fell to
       6.33 kHz.
     - Medium. Blocks lowpass with a compliant but weak bias source.
     - The port table states the pin at 0.48 to 0.60 V (every corner, 80 and 120 nA) and asks
       for a compliance of at least 0.8 V. The testbench source stops at exactly 0.8 V, in every
       channel and core bench (the note "Channel: iref pin voltage and source compliance").
     - Project row ``iref_pin``, and every row, which now runs with the limited source.
   * - L9
     - The PMOS input pair is in moderate inversion (gm/Id 19.9 of its 28.7 /V plateau at tt),
       not weak, and the 0.5 to 150 Hz band held 2.4 uVrms, nearly all NMOS flicker.
     - Low. The noise rows hold, the documents were wrong.
     - The documents and the gm note give the measured levels. B2 keeps the PMOS pair as it is.
       The NMOS pair grew from 340/1.2 to 453/1.6 (same W/L, 1.78 times the area), the most that
       keeps (Cin + Cf + Cp)/Cin under 1.2 with the OTA's own Cp (1.195 on the drawn cell). The
       EEG-band stretch of 1.5 uVrms is not reached (the note "bear_ota: NMOS pair area against
       flicker noise").
     - ``blk_ota`` prints each pair's gm/Id, stretch rows ``noise_eeg`` and
       ``noise_stretch_model``, and the noise rows.
   * - L10
     - The stated input common-mode range (-35 to +100 mV) was stale, and no row ran the mains
       record at 1.4 V.
     - Low. The mains limit rested on the old figure.
     - Rerun on the final drawn core with the design bench ``icmr``: the open-loop gain stays at
       60 dB or more from about -64 mV (ff_hot) to +110 mV (ff_cold) at 1.4 V. The body must
       still be driven to VDD/2 with mains within 100 mVpp. An input servo stays listed.
     - Project row ``function_low_supply`` (the function record at every corner at 1.4 V).
   * - L11
     - The 'tool:' row blk_caps_supply was not a fault of signoff, two pending rows recorded
       traps rather than open figures, and three small claims were wrong (the supply_step row's
       settle hold, the model's slope factor from the whole OTA supply current, MTAILQ's comment).
     - Low.
     - The row was deleted and the traps live in the leakage note. The supply_step text gives
       5 ms. The model takes nUt from the PMOS input pair's own current (44.0 against 48.5 mV at
       tt). MTAILQ's comment gives 0.8 of the pair's density.
     - The model bench at every corner in the full run, ``model_noise``.
   * - L12
     - Differential nets in the drawn core had different neighbours (xp 1.04 fF over xn, ndrain
       5.01 fF, xp beside a vdd shield and xn beside vss, outn crossing the bias strings, the
       CMFB's outputs 31.7 against 38.3 fF).
     - Medium. Supply ripple and layout asymmetry become differential.
     - The OTA was redrawn with ABBABAAB input rows, a matching cascode order, vss shields on
       both inputs and the bias strings below the cascodes. The CMFB was redrawn with a
       symmetric track order. Each layout note tabulates every differential pair of nets from
       ``signoff extract`` (OTA pairs within 0.32 fF).
     - Project rows ``psrr_50hz`` and ``psrr_1khz`` (20 samples at ss_cold and ff_hot, 1.4 V),
       and the layout notes.
   * - L13
     - Diffusion edges differed inside matched devices (dummies 0.645 against 0.500 um, the
       CMFB's sense device on both end fingers, cascodes split differently).
     - Low. The kit's models apply no stress term at sa = sb = 0, so no bench sees it.
     - Dummies in the same diffusion or identical separate units, equal spacing, equal finger
       splits. The layout notes say that the extraction writes sa = sb = 0, so the stress terms
       of the models take no effect and the matching is by drawing.
     - LVS and DRC in ``signoff run signoff/bear_core.toml``, and the layout notes.
   * - L14
     - Neither input pair had a guard ring, and the pshift well sat 4.5 um from the NMOS input
       row.
     - Medium for the array, where a multiplexed ADC shares the substrate.
     - A contacted ring strapped in metal 1 around each input pair, with taps at the row ends,
       and the bias strings moved about 50 um away (the note "bear_ota: layout").
     - DRC and LVS in ``signoff run signoff/bear_core.toml``, and the ring in the layout picture.
   * - L15
     - The datasheet gave stale high-pass ranges and a 16 mV common-mode bound, and omitted
       hp_sel high's mismatch spread below 10 Hz.
     - Low.
     - Corrected in place.
     - ``cmfb_output_cm`` and the high-pass rows; no row runs mismatch at hp_sel high.
   * - B1
     - Three of the sense options for L7 cannot work at ss_cold and 1.4 V (strong-inversion
       diodes, degenerated diodes, pseudo-resistors on a fixed gate line).
     - High, had one been chosen.
     - An odd-symmetric averager of poly resistors was chosen. Balanced pseudo-resistors with
       their gates on the midpoint were also set aside, because they saturate at about 2 Ut and
       cannot carry the sense current at 0.25 V of swing.
     - ``step_cm`` and ``step_gain`` at every corner.
   * - B2
     - Weak inversion for the PMOS pair would take the headroom that its own Vsg gives the pair
       and its cascode (0.252 V at fs, 1.4 V, 70 C).
     - Medium, had it been done.
     - The PMOS pair stays at W/L 82. Each pair's |Vgs| at its smallest corner covers the least
       Vds of the pair and its cascode, at every process at 1.4 V and 70 C (the note "bear_ota:
       stack headroom at every process"). The flicker was lowered with the NMOS pair's area.
     - ``ota_gain`` and the drawn OTA's open-loop gain row, and the noise rows.
   * - B3
     - A replica shared at one end of an array would make settle array-wide, and a shared vres
       (about 6 GOhm at the low setting) would dip at each tile's release and settle in about
       40 ms with 64 tiles.
     - High for the array: one artefact would blank every channel for 5 ms.
     - Only the mirror is meant to be shared. vdd, vss, vbp and vbn run as rails across the top
       cell so that tiles abut, with the mirror at their west end. The replica, its settle switch
       and a gate line of about 120 um stay in each tile, with xp, xn, the pseudo-resistors and the Cin/Cf
       array, inside a contacted substrate ring (the note "bear_channel: floorplan").
     - The floorplan note, LVS and DRC of the top cell, and the rows of
       ``signoff/bear_channel.toml`` on its extraction (gain, low-pass, noise and both high-pass
       settings at every corner).

The second review also worked these cases and found them sound: the replica's own loop (phase
margin 63 to 78 degrees at every corner, both settings, settle high or low), hp_sel toggled
while running (vres settles within 5 ms), a supply step down from 1.8 to 1.4 V, abstol of 1e-15
against 1e-16 over a 0.5 s decay, ac, stability and noise at each corner crossed with 1.4 and
1.8 V, the high-pass corners over 20 mismatch samples (at most 0.81 Hz and at least 18.4 Hz),
the OTA tail at 0.15 V (open-loop gain of 65 dB or more even with 0.09 V), and the mirror's
strap between iref and vbn, which is a short in simulation but needs its marker layer in layout
(bear_mirror now draws it on the metal1 resistor layer, and iref and vbn extract as two nets).
It did not check layout, gate-induced drain leakage in the replica copies, large-signal CMRR with
mismatch under mains, ADC sampling kickback, the shared-bias array, noise under mismatch,
temperatures between 0 and 70 C, the model, or ESD structures at the inputs.

The review of the landed channel also found these sound: CMRR yield (200 samples at the table's
conditions and 400 at the skewed processes, least 64.6 dB, output common mode within -18.7 to
+13.3 mV), every operating point converged by gmin stepping with no fallback to a transient, the
noise figure referred to the source and integrated from 1 Hz to 10 kHz, power with iref included,
the -3 dB finder walking outward from 1 kHz, and every crossing that the specification names
meeting every row apart from L1 and L2.
