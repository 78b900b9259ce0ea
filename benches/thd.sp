BEAR thd: distortion of a differential tone at 1 kHz, hp_sel high
.param vin_pp=5m
.include $ROOT/benches/fixture.spice
xdut vdd 0 inp inn outp outn iref hp_sel settle bear_channel

vdd vdd 0 {vdd}
vhp hp_drive 0 {vdd}
vsettle settle_drive 0 0

vbody src_n 0 {vdd/2}
vsig src_p src_n dc 0.3 sin(0.3 {vin_pp/2} 1k)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn
tran 5u 15m 0 5u
let vout = v(outp) - v(outn)
wrdata thd.txt vout
.endc
.end
