BEAR noise: input-referred noise, amplifier alone and with the electrodes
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

* amplifier alone
noise v(outp, outn) vsig dec 20 0.5 20k
setplot noise1
wrdata noise.txt inoise_spectrum

* with the electrode leads' thermal noise
alter rlead_p noisy = 1
alter rlead_n noisy = 1
noise v(outp, outn) vsig dec 20 0.5 20k
setplot noise3
wrdata noise_leads.txt inoise_spectrum
.endc
.end
