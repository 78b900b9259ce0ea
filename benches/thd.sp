BEAR thd: distortion of a differential tone at 1 kHz, hp_sel high
.param vin_pp=5m tone_hz=1k
.csparam tone_hz={tone_hz}
.csparam step_s={1/(200*tone_hz)}
.csparam stop_s={15/tone_hz}
.include $ROOT/benches/fixture.spice
xdut vdd 0 inp inn outp outn iref hp_sel settle bear_channel

vdd vdd 0 {vdd}
vhp hp_drive 0 {vdd}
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
wrdata thd.txt vout vin
print tone_hz > thd_tone.txt
.endc
.end
