BEAR cmrr: rejection of body common mode at 50 Hz, and output common mode
.include $ROOT/benches/fixture.spice
xdut vdd 0 inp inn outp outn iref hp_sel settle bear_channel

vdd vdd 0 {vdd}
vhp hp_drive 0 0
vsettle settle_drive 0 0

vbody body 0 {vdd/2}
vcm src_n body dc 0 ac 0
vsig src_p src_n dc 0.3 ac 1

.control
set num_threads=1
save outp outn vdd
op
let vcm_error_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vdd) / 2)

ac lin 1 50 50
let dm_gain = mag(v(outp) - v(outn))
alter vsig acmag = 0
alter vcm acmag = 1
ac lin 1 50 50
let cm_gain = mag(v(outp) - v(outn))

let cmrr_db = 20 * log10(ac1.dm_gain / ac2.cm_gain)
let vcm_error_mv = op1.vcm_error_mv
let pass = (cmrr_db >= 50) * (abs(vcm_error_mv) <= 100)
print cmrr_db vcm_error_mv pass
.endc
.end
