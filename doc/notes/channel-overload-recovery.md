# Channel: output common mode after a saturating artefact

The CMFB senses the outputs through diode-connected PMOS devices biased at 0.28 nA each. An
unbiased sense node would act as a peak detector and hold the output common mode low after an
overload, so the sense devices carry a bias and a reference arm on vcm_ref carries the same.
This note records the run that checks the recovery.

## Run

`benches/overload.sp` drives a 200 mV differential step onto the electrodes for 10 ms (from 1 ms
to 11 ms) at the low high-pass setting, then removes it. The common-mode error of the outputs
against VDD/2 is read during the step and after it. The deck was run with
`signoff sim signoff/bear.toml overload --corner tt,ss_hot,ff_hot,ss_cold -j 4` on the schematic,
first without a settle pulse, then with settle held for 1 ms after the step ends (the committed
deck).

## Result without settle

| Corner | during (mV) | 1 ms after (mV) | 5 ms after (mV) | 25 ms after (mV) |
|---|---|---|---|---|
| tt | -212 | -299 | -294 | -278 |
| ss_cold | -239 | -296 | -295 | -291 |
| ss_hot | -107 | -272 | -254 | -179 |
| ff_hot | -94 | -276 | -236 | -170 |

After the step the sense node sits within 4 mV of the reference arm, so the CM loop is in
regulation. The error comes from the differential output that the step leaves behind. Cin and
Cf keep the charge that the pseudo-resistors moved during the step, and at the low setting it
decays with the high-pass time constant of about 0.5 s. The sense devices work in weak
inversion, so their node follows the higher output, and the loop holds that output at VDD/2
while the common mode sits lower by about half the differential swing. The input common mode
also drifts by 120 to 160 mV.

## Result with settle held for 1 ms after the step

| Corner | 2 ms after (mV) | 25 ms after (mV) |
|---|---|---|
| tt | -0.28 | -0.28 |
| ss_cold | -1.31 | -1.31 |
| ss_hot | -0.49 | -0.49 |
| ff_hot | -0.20 | -0.20 |

Shorting the pseudo-resistors removes the stored differential charge, and the output and input
common modes are back at their operating point within 2 ms.

## Consequence

The channel relies on settle after an artefact, as it does after power-up. The controller must
assert settle for at least 1 ms once an output has saturated. Without it the output common mode
stays 0.17 to 0.3 V low for tens of ms at the low setting. The same sensing makes the output
common mode fall with a large differential signal (about 39 mV for 62 mV a side held at DC, see
the note "bear_cmfb: output common mode falls with a large differential swing"), which is listed as open in `signoff/pending`.

## With the resistive averager

The CMFB now senses the output mean through its averager (the note "bear_cmfb: resistive
averager"), and the deck takes settle_after=0 to leave settle low. `signoff sim
signoff/bear.toml overload --corner tt,ss_cold,ss_hot,ff_hot --at settle_after=0,1 --samples 0`
on 2026-12-25, on the drawn OTA, CMFB and array:

| Corner | output CM, 2 ms after, no settle (mV) | 25 ms after, no settle (mV) | OTA input CM, 2 ms after, no settle (mV) | 25 ms after, no settle (mV) | output and input CM, 2 ms after, with settle (mV) |
|---|---|---|---|---|---|
| tt | -1.4 | -1.6 | +45.1 | +54.4 | -0.4, -0.3 |
| ss_cold | -16.3 | -17.3 | +85.3 | +89.4 | -1.5, -1.5 |
| ss_hot | +0.4 | +1.1 | -91.1 | -65.9 | -0.7, -0.7 |
| ff_hot | 0.0 | +0.2 | -84.5 | -77.9 | -0.5, -0.4 |

The output common mode no longer sags after the artefact. The charge that the pseudo-resistors
moved during it still shifts the OTA inputs by 45 to 91 mV, and at the low setting that decays
over seconds. At 70 C that is beyond the lower edge of the input common-mode range (about
-64 mV at ff_hot and 1.4 V), so settle is still needed after an artefact that saturates an
output. With it the inputs are back within 1.5 mV in 2 ms.
