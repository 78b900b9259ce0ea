BEAR record: 1 kHz, 1 mVpp tone with 50 Hz body common mode
.include $ROOT/benches/fixture.spice
xdut vdd 0 inp inn outp outn iref hp_sel settle bear_channel

vdd vdd 0 {vdd}
vhp hp_drive 0 0
vsettle settle_drive 0 0

* 100 mVpp of mains on the body
vbody body 0 {vdd/2}
vcm src_n body dc 0 sin(0 50m 50)
vsig src_p src_n dc 0.3 sin(0.3 0.5m 1k)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn src_p src_n
tran 5u 25m 0 5u
let vout = v(outp) - v(outn)
let vin = v(src_p) - v(src_n)
wrdata record.txt vout vin
.endc
.end
