BEAR step: 10 mV differential electrode step held, with no settle pulse
.param step_at=2m
.csparam step_at={step_at}
.csparam stop_s={step_at + 100m}
.csparam supply_v={vdd}
.include $ROOT/benches/fixture.spice
xdut vdd 0 inp inn outp outn iref hp_sel settle bear_channel

vdd vdd 0 {vdd}
vhp hp_drive 0 0
vsettle settle_drive 0 0

* 300 mV offset, the full-scale step on it, and a 1 kHz probe tone for the gain
vbody src_n 0 {vdd/2}
vstep offset src_n dc 0.3 pwl(0 0.3 {step_at} 0.3 {step_at + 10u} 0.31)
vtone src_p offset dc 0 sin(0 0.5m 1k)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn src_p src_n
tran 10u $&stop_s 0 10u
let vout = v(outp) - v(outn)
let vin = v(src_p) - v(src_n)
let vcm = (v(outp) + v(outn)) / 2
wrdata step.txt vout vin vcm
let vdd_v = $&supply_v
let step_s = $&step_at
print vdd_v step_s > step_info.txt
.endc
.end
