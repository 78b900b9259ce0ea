BEAR startup: supply ramp with settle held 1 ms after it
.include $ROOT/benches/fixture.spice
xdut vdd 0 inp inn outp outn iref hp_sel settle bear_channel

* The DC values give the operating point that the ramp must reach.
vdd vdd 0 dc {vdd} pwl(0 0 10u 0 110u {vdd})
vhp hp_drive 0 0
vsettle settle_drive 0 dc 0 pwl(0 0 10u 0 110u {vdd} 1.11m {vdd} 1.12m 0)

vbody src_n 0 {vdd/2}
vsig src_p src_n dc 0.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn xdut.xp xdut.xn xdut.xcore.vres xdut.vsink
op
print v(outp) v(outn) v(xdut.xp) v(xdut.xn) v(xdut.xcore.vres) v(xdut.vsink) > startup_op.txt
tran 20u 80m 0 20u
let outp = v(outp)
let outn = v(outn)
let xp = v(xdut.xp)
let xn = v(xdut.xn)
let vres = v(xdut.xcore.vres)
let vsink = v(xdut.vsink)
wrdata startup.txt outp outn xp xn vres vsink
.endc
.end
