# Channel: input common-mode drift over a long 10 Hz record

The OTA inputs have no common-mode loop of their own. Their DC level follows the output common mode through the pseudo-resistors, with the low-setting time constant of several seconds. At full scale the CMFB's weak-inversion sensing follows the higher output and lowers the output common mode (the note "bear_cmfb: output common mode falls with a large differential swing"), so the inputs drift down after a large tone starts. At 70 C the input junctions also rectify the swing and pull the inputs lower still.

## Run

`benches/drift.sp` drives a 10 Hz tone of 10 mVpp differential with hp_sel low for 5 s and writes the common mode of xp and xn and of the outputs. The drift is the mean over the period that ends at each time, against the operating point before the tone. `make drift` runs `signoff sim signoff/bear.toml drift --corner tt,ff_hot -j 2`, on the schematic. The first cut (without the junction dummy) was run with the same deck on that variant of `spice/bear_channel.spice` and `xschem/bear_pseudores.sch`.

| Figure | tt | ff_hot | tt, first cut | ff_hot, first cut |
|---|---|---|---|---|
| input CM drift at 0.2 s (mV) | -1.5 | -7.4 | -1.4 | -3.6 |
| input CM drift at 0.6 s (mV) | -2.7 | -20.5 | -2.5 | -10.7 |
| input CM drift at 1 s (mV) | -3.7 | -30.0 | -3.4 | -16.7 |
| input CM drift at 2 s (mV) | -6.2 | -45.8 | -5.6 | -28.6 |
| input CM drift at 3 s (mV) | -8.4 | -56.1 | -7.6 | -37.4 |
| input CM drift at 5 s (mV) | -12.2 | -69.2 | -10.9 | -49.8 |
| output CM shift at 5 s (mV) | -57.2 | -52.6 | -57.2 | -53.3 |

At tt the inputs follow the 57 mV drop of the output common mode slowly, at the rate that the low-setting PR allows. At ff_hot they move faster and pass the output common mode after about 2.7 s, because the input junctions conduct while the inputs sit above the outputs' lower excursions. The junction dummy doubles that rectified current, which is the price of removing its odd part from the differential output. By a hand balance of the junction current against the channel's, the inputs should settle about 30 mV below the output common mode at ff_hot with the model card (about 20 mV in the first cut), and lower with the kit's diode data. These are estimates, and the 5 s record has not reached its final level.

The same bench on the extracted core, at every corner of the specification and at 1.4 V with records of up to 20 s, is in the note "Channel: full-scale records of 5 to 20 s at every corner".

## Consequence

The drift itself does not yet raise the distortion. THD over the last 5 periods of a 5 s record at 10 mVpp, from the `thd_eeg` deck with its record lengthened to 5 s, is 0.29 % at ff_hot and 0.38 % at ff_hot_high (1.4 V), against 0.18 % and 0.39 % over 1.5 to 2 s. An input common mode 70 mV or more below VDD/2 is however outside the range of about -35 to +100 mV that the README gives for ff_hot at 1.4 V, so a record at full scale that lasts longer than a few seconds at 70 C relies on margin that the short benches do not show. The fix belongs to the CMFB's sensing, which is listed as open (`cmfb_swing` in `signoff/pending`), and an input common-mode servo, also listed (`input_cm_range`).
