.include $ROOT/spice/bear_channel.spice

* electrode leads with 10 % imbalance
* They are noiseless so that the noise figure is the amplifier's own.
rlead_p src_p inp 20k noisy=0
rlead_n src_n inn 22k noisy=0

* reference current with a finite output resistance
iref vdd iref 100n
rref vdd iref 1g

* control-pin drivers
rhp hp_drive hp_sel 1k
rsettle settle_drive settle 1k

* ADC sampling capacitors
cadc_p outp 0 1p
cadc_n outn 0 1p
