Design review
=============

The channel's plan was reviewed before design work began, by reviewers who had only the
specification and the plan. Each finding below held for the plan. A second reading of the plan
added two cases (R1 and R2), and the first-cut design, which departs from the plan in the
replica, the mirror and the OTA's cascode bias, was reviewed again in the same way (C1 onward).
Severity names the row of the specification that the case blocks, or what it costs.

The runs named here are ``signoff run signoff/bear.toml`` (every row at every corner it names,
on the schematic) and the design runs recorded under ``doc/notes/``.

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
     - ``noise`` at every corner and ``noise_stretch`` at tt. The model's agreement row is not
       built yet.
   * - DR9
     - The low-pass load was undercounted (ADC, Cf in series, sense capacitors, slope factor and
       the MIM corner), which put ss_hot at 7.6 to 8.2 kHz.
     - Loses margin on lowpass at ss_hot.
     - Cband of 15 units of 20 x 20 um (12.2 pF nominal) from the full load list.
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
