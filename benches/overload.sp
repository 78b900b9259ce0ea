BEAR overload: output common mode after a saturating electrode artefact
.include $ROOT/benches/fixture.spice
xdut vdd 0 inp inn outp outn iref hp_sel settle bear_channel

vdd vdd 0 {vdd}
vhp hp_drive 0 0
.param settle_after=1
vsettle settle_drive 0 dc 0 pwl(0 0 11.02m 0 11.03m {vdd * settle_after} 12.03m {vdd * settle_after} 12.04m 0)

* A 200 mV differential step for 10 ms saturates the channel, and settle is held for 1 ms
* after it ends (settle_after=0 leaves it low).
vbody src_n 0 {vdd/2}
vsig src_p src_n dc 0.3 pwl(0 0.3 1m 0.3 1.01m 0.5 11m 0.5 11.01m 0.3)

.control
set num_threads=1
save outp outn vdd xdut.xp xdut.xn xdut.xcore.xcmfb.sense xdut.xcore.xcmfb.refarm xdut.vsink
tran 20u 40m 0 20u
let cm_error = 1000 * ((v(outp) + v(outn)) / 2 - v(vdd) / 2)
let dm = v(outp) - v(outn)
meas tran dm_during_v find dm at=10m
meas tran cm_during_mv find cm_error at=10m
meas tran cm_after_2ms_mv find cm_error at=13m
meas tran cm_after_5ms_mv find cm_error at=16m
meas tran cm_after_25ms_mv find cm_error at=36m
let xcm = 1000 * ((v(xdut.xp) + v(xdut.xn)) / 2 - v(vdd) / 2)
let sense_error = 1000 * (v(xdut.xcore.xcmfb.sense) - v(xdut.xcore.xcmfb.refarm))
meas tran xcm_before_mv find xcm at=0.9m
meas tran xcm_during_mv find xcm at=10m
meas tran xcm_after_2ms_mv find xcm at=13m
meas tran xcm_after_25ms_mv find xcm at=36m
meas tran sense_during_mv find sense_error at=10m
meas tran sense_after_2ms_mv find sense_error at=13m
meas tran vsink_after_2ms find v(xdut.vsink) at=13m
meas tran vsink_before find v(xdut.vsink) at=0.9m
.endc
.end
