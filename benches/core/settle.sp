BEAR settle: on-resistance of the switch between outp and outn with settle high
xdut vdd 0 settle outp outn bear_settle
vsup vdd 0 {vdd}
vsettle settle 0 {vdd}

* both outputs at VDD/2, a 1 V probe on outp
voutp outp 0 dc {vdd/2} ac 1
voutn outn 0 dc {vdd/2} ac 0

.control
set num_threads=1
save voutn#branch
ac lin 1 1 1
let ron = 1e-6 / real(voutn#branch)
echo "ron_mohm = $&ron"
.endc
.end
