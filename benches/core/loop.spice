* OTA and CMFB in the channel's surroundings, biased by the mirror from a 100 nA source
.include $ROOT/build/netlists/bear_mirror.spice

* The source stops at 0.8 V, the compliance that the port table asks of the chip's iref source.
biref vdd iref i = 100n * tanh(max(min(v(vdd), 0.8) - v(iref), 0) / 50m)
rref vdd iref 1g
xmirror vdd 0 iref vbp vbn bear_mirror

xota vdd 0 xp xn outp outn vbp vbn vcm_ref vsink bear_ota
xcmfb vdd 0 outp outn vbp vbn vcm_ref vsink bear_cmfb

* Cin and Cf to the electrodes, whose body sits at VDD/2
xcaps inp inn xp xn outp outn 0 bear_caps
rlead_p inp body 20k
rlead_n inn body 22k
vbody body 0 {vdd/2}

* band-limiting capacitors and ADC
xbandp[1] outp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xbandp[2] outp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xbandp[3] outp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xbandp[4] outp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xbandp[5] outp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xbandp[6] outp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xbandp[7] outp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xbandp[8] outp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xbandp[9] outp 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xbandn[1] outn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xbandn[2] outn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xbandn[3] outn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xbandn[4] outn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xbandn[5] outn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xbandn[6] outn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xbandn[7] outn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xbandn[8] outn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xbandn[9] outn 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
cadc_p outp 0 1p
cadc_n outn 0 1p

* The pseudo-resistors' DC path, with the loop open at every frequency of the AC run.
* icm_shift moves the OTA inputs off the output common mode.
.param icm_shift=0
lfp xp shift_p 1e15
lfn xn shift_n 1e15
vshift_p shift_p outn {icm_shift}
vshift_n shift_n outp {icm_shift}

* differential drive at the OTA inputs
vdrive_p drive_p 0 dc 0 ac 0.5
vdrive_n drive_n 0 dc 0 ac 0.5 180
cdrive_p drive_p xp 1
cdrive_n drive_n xn 1
