BEAR thd_eeg: distortion of a differential tone at 10 Hz, hp_sel low
.param vin_pp=5m tone_hz=10
.csparam tone_hz={tone_hz}
.csparam step_s={1/(500*tone_hz)}
.csparam stop_s={20/tone_hz}
.include $ROOT/benches/fixture.spice
xdut vdd 0 inp inn outp outn iref hp_sel settle bear_channel

vdd vdd 0 {vdd}
vhp hp_drive 0 0
vsettle settle_drive 0 0

vbody src_n 0 {vdd/2}
vsig src_p src_n dc 0.3 sin(0.3 {vin_pp/2} {tone_hz})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn src_p src_n
tran $&step_s $&stop_s 0 $&step_s
let vout = v(outp) - v(outn)
let vin = v(src_p) - v(src_n)
wrdata thd_eeg.txt vout vin
print tone_hz > thd_eeg_tone.txt
.endc
.end
