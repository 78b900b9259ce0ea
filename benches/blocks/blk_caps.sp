BEAR bear_caps block bench: Cin, Cf, their ratio and the load on xp at 1 kHz

* Every pin is held by a source, one is driven with 1 V AC and the others read the
* current, so C = Im(I) / (2 pi f). xp, xn, outp and outn sit at vdd/2 as in the
* channel, inp and inn at 0 V.

* CIN+ AND CF- (inp and outp driven)
VINPA inpa 0 dc 0 ac 1
VINNA inna 0 0
VXPA xpa 0 {vdd/2}
VXNA xna 0 {vdd/2}
VOUTPA outpa 0 dc {vdd/2} ac 1
VOUTNA outna 0 {vdd/2}
XA inpa inna xpa xna outpa outna 0 bear_caps

* CIN- AND CF+ (inn and outn driven)
VINPB inpb 0 0
VINNB innb 0 dc 0 ac 1
VXPB xpb 0 {vdd/2}
VXNB xnb 0 {vdd/2}
VOUTPB outpb 0 {vdd/2}
VOUTNB outnb 0 dc {vdd/2} ac 1
XB inpb innb xpb xnb outpb outnb 0 bear_caps

* LOAD ON XP AND XN, every other pin at AC ground
VINPC inpc 0 0
VINNC innc 0 0
VXPC xpc 0 dc {vdd/2} ac 1
VXNC xnc 0 dc {vdd/2} ac 1
VOUTPC outpc 0 {vdd/2}
VOUTNC outnc 0 {vdd/2}
XC inpc innc xpc xnc outpc outnc 0 bear_caps

* ONE UNIT, 10 x 10 um
VUNIT unit 0 dc 0 ac 1
XUNIT unit 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1

* CBAND CANDIDATE, 15 units of 20 x 20 um
VBAND band 0 dc 0 ac 1
XBAND1 band 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
XBAND2 band 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
XBAND3 band 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
XBAND4 band 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
XBAND5 band 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
XBAND6 band 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
XBAND7 band 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
XBAND8 band 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
XBAND9 band 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
XBAND10 band 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
XBAND11 band 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
XBAND12 band 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
XBAND13 band 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
XBAND14 band 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
XBAND15 band 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
VBANDU bandu 0 dc 0 ac 1
XBANDU bandu 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1

.control
set num_threads=1
op
ac lin 1 1k 1k
let w = 2 * pi * real(frequency)
let cin_p = imag(i(vxpa)) / w
let cf_n = imag(i(vxna)) / w
let cin_n = imag(i(vxnb)) / w
let cf_p = imag(i(vxpb)) / w
let xp_load = -imag(i(vxpc)) / w
let xn_load = -imag(i(vxnc)) / w
let unit = -imag(i(vunit)) / w
let band = -imag(i(vband)) / w
let band_unit = -imag(i(vbandu)) / w

let cin_p_pf = cin_p * 1e12
let cin_n_pf = cin_n * 1e12
let cf_p_ff = cf_p * 1e15
let cf_n_ff = cf_n * 1e15
let ratio_p = cin_p / cf_p
let ratio_n = cin_n / cf_n
let ratio_db = 20 * log10(0.5 * (ratio_p + ratio_n))
let ratio_mismatch_pct = 100 * (ratio_p - ratio_n) / (0.5 * (ratio_p + ratio_n))
let xp_load_pf = xp_load * 1e12
let xn_load_pf = xn_load * 1e12
let xp_extra_ff = (xp_load - cin_p - cf_p) * 1e15
let beta_caps = cf_p / xp_load
let unit_ff = unit * 1e15
let band_pf = band * 1e12
let band_unit_ff = band_unit * 1e15

echo "unit_ff = $&unit_ff"
echo "cin_p_pf = $&cin_p_pf"
echo "cin_n_pf = $&cin_n_pf"
echo "cf_p_ff = $&cf_p_ff"
echo "cf_n_ff = $&cf_n_ff"
echo "ratio_p = $&ratio_p"
echo "ratio_n = $&ratio_n"
echo "ratio_db = $&ratio_db"
echo "ratio_mismatch_pct = $&ratio_mismatch_pct"
echo "xp_load_pf = $&xp_load_pf"
echo "xn_load_pf = $&xn_load_pf"
echo "xp_extra_ff = $&xp_extra_ff"
echo "beta_caps = $&beta_caps"
echo "cband_unit_ff = $&band_unit_ff"
echo "cband_pf = $&band_pf"
.endc

.end
