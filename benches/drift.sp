BEAR drift: input common mode over a long 10 Hz record at full scale, hp_sel low
.param vin_pp=10m record_s=5
.csparam record_s={record_s}
.include $ROOT/benches/fixture.spice
xdut vdd 0 inp inn outp outn iref hp_sel settle bear_channel

vdd vdd 0 {vdd}
vhp hp_drive 0 0
vsettle settle_drive 0 0

vbody src_n 0 {vdd/2}
vsig src_p src_n dc 0.3 sin(0.3 {vin_pp/2} 10)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn xdut.xp xdut.xn src_p src_n
tran 100u $&record_s 0 100u
let in_cm = (v(xdut.xp) + v(xdut.xn))/2
let out_cm = (v(outp) + v(outn))/2
let vout = v(outp) - v(outn)
let vin = v(src_p) - v(src_n)
wrdata drift.txt in_cm out_cm vout vin
print record_s > drift_length.txt
.endc
.end
