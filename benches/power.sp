BEAR power: idle supply power, reference current included
.include $ROOT/benches/fixture.spice
xdut vdd 0 inp inn outp outn iref hp_sel settle bear_channel

vdd vdd 0 {vdd}
vhp hp_drive 0 0
vsettle settle_drive 0 0

vbody src_n 0 {vdd/2}
vsig src_p src_n dc 0.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd vdd#branch
tran 10u 2m 0 10u
let supply_power = -v(vdd) * i(vdd)
wrdata power.txt supply_power
.endc
.end
