BEAR hpf: high-pass corner at both hp_sel settings
.include $ROOT/benches/fixture.spice
xdut vdd 0 inp inn outp outn iref hp_sel settle bear_channel

vdd vdd 0 {vdd}
vhp hp_drive 0 0
vsettle settle_drive 0 0

vbody src_n 0 {vdd/2}
vsig src_p src_n dc 0.3 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn vdd

* hp_sel low
ac dec 20 1m 100k
let gain = vdb(outp, outn)
wrdata hpf_low.txt gain

* hp_sel high
op
let supply = v(vdd)
alter vhp dc = $&supply
ac dec 20 1m 100k
let gain = vdb(outp, outn)
wrdata hpf_high.txt gain
.endc
.end
