BEAR ac: midband gain and low-pass corner
.include $ROOT/benches/fixture.spice
xdut vdd 0 inp inn outp outn iref hp_sel settle bear_channel

vdd vdd 0 {vdd}
vhp hp_drive 0 0
vsettle settle_drive 0 0

* body at mid-supply, 300 mV electrode offset on the positive lead
vbody src_n 0 {vdd/2}
vsig src_p src_n dc 0.3 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn iref

op
let iref_pin_v = v(iref)
print iref_pin_v

ac dec 20 0.01 1meg
let gain = vdb(outp, outn)
wrdata ac.txt gain
.endc
.end
