BEAR icmr: open-loop gain at 10 Hz with the OTA inputs moved off the output common mode
.include $ROOT/benches/core/loop.spice
vdd vdd 0 {vdd}

.control
set num_threads=1
save outp outn xp xn
ac dec 10 1 100
let aol = (v(outp) - v(outn)) / (v(xp) - v(xn))
meas ac aol_db find vdb(aol) at=10
.endc
.end
