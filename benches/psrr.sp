BEAR psrr: supply ripple referred to the input, at 50 Hz and 1 kHz
.include $ROOT/benches/fixture.spice
xdut vdd 0 inp inn outp outn iref hp_sel settle bear_channel

vdd vdd 0 dc {vdd} ac 0
vhp hp_drive 0 0
vsettle settle_drive 0 0

vbody src_n 0 {vdd/2}
vsig src_p src_n dc 0.3 ac 1

.control
set num_threads=1
save outp outn

* differential gain from the electrodes
ac dec 10 10 10k
let gain_dm = v(outp) - v(outn)

* differential output from the supply
alter @vsig[acmag] = 0
alter @vdd[acmag] = 1
ac dec 10 10 10k
let supply_dm = v(outp) - v(outn)

let psrr = db(ac1.gain_dm / supply_dm)
meas ac psrr_50hz_db find psrr at=50
meas ac psrr_1khz_db find psrr at=1k
.endc
.end
