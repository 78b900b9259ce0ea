# Channel: iref pin voltage and source compliance

The iref pin is the drain of the mirror's cascoded NMOS input, so its voltage is set by that
diode stack and barely moves with the supply. The first port table asked for a source that can
reach 0.6 V while the pin sits at up to 0.594 V, and the testbench's source could rise to VDD,
so no row saw a source run out of headroom. With a source law that stops at 0.6 V, ss_cold with
80 nA set delivered 53 nA, and the low-pass corner fell to 6.33 kHz.

## Pin range

From `signoff sim signoff/bear.toml ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at
iref_na=80,100,120 --samples 0` on 2026-12-25, with the extracted OTA, CMFB and array of the time
and the mirror as schematic (the mirror has not changed since). The figure is `iref_pin_v` of
the ac bench, from the operating point.

| Corner | 80 nA | 100 nA | 120 nA |
|---|---|---|---|
| tt | 0.538 V | 0.548 V | 0.556 V |
| ss_cold | 0.577 V | 0.586 V | 0.594 V |
| ss_hot | 0.522 V | 0.533 V | 0.543 V |
| ff_cold | 0.542 V | 0.551 V | 0.558 V |
| ff_hot | 0.487 V | 0.498 V | 0.507 V |

The mismatch spread is small (sigma 1.4 mV at tt over 50 samples of the same bench).

## What the port table asks

- The pin sits at 0.48 to 0.60 V. The project row iref_pin holds it there at every corner with
  80 and 120 nA.
- The source must hold its current up to at least 0.8 V, which is 0.2 V above the highest pin
  voltage. A PMOS output from a 1.4 V supply does that easily.
- The fixture's source has exactly that compliance. It delivers iref_na times
  tanh((min(vdd, 0.8 V) - v(iref)) / 50 mV), so it stops at 0.8 V, or at its supply during a
  ramp, and every row of the channel runs with it. At the highest pin voltage it still delivers
  99.95 % of its current. The drawn core's benches use the same law.
