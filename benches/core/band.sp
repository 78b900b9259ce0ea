BEAR band: capacitance of each side of the band-limiting array at 1 kHz
xdut outp outn 0 bear_band

* The outputs sit at the channel's output common mode and swing in opposite phase, so the
* coupling between them counts twice, as it does for the differential low-pass corner.
voutp outp 0 dc {vdd/2} ac 0.5
voutn outn 0 dc {vdd/2} ac 0.5 180

.control
set num_threads=1
save voutp#branch voutn#branch
ac lin 1 1k 1k
let band_p = abs(imag(voutp#branch)) / (2 * pi * 1000 * 0.5) * 1e12
let band_n = abs(imag(voutn#branch)) / (2 * pi * 1000 * 0.5) * 1e12
echo "band_pf = $&band_p"
echo "band_pf = $&band_n"
.endc
.end
