.include $ROOT/spice/bear_channel.spice

* electrode leads with 10 % imbalance
* They are noiseless so that the noise figure is the amplifier's own.
rlead_p src_p inp 20k noisy=0
rlead_n src_n inn 22k noisy=0

* reference current
* The source has exactly the compliance of the port table. It stops delivering as the pin nears
* 0.8 V, or its supply while that is lower, as a PMOS output would, so the pin starts at 0 V with
* the supply. iref_delay > 0 holds it off until then (late bias).
.param iref_na=100 iref_delay=0 iref_compliance=0.8
.param iref_off={iref_delay > 0 ? 0 : 1}
viref_on iref_on 0 dc 1 pwl(0 {iref_off} {iref_delay + 1n} {iref_off} {iref_delay + 100u} 1)
biref vdd iref i = {iref_na * 1n} * v(iref_on)
+ * tanh(max(min(v(vdd), {iref_compliance}) - v(iref), 0) / 50m)
rref vdd iref 1g

* control-pin drivers
* settle_hold is the time for which the port table asks settle to be held after the supply
* and iref are valid, or after a supply step.
.param settle_hold=5m
rhp hp_drive hp_sel 1k
rsettle settle_drive settle 1k

* ADC sampling capacitors
cadc_p outp 0 1p
cadc_n outn 0 1p
