BEAR bear_cmfb block bench: CM error, vcm_ref, CM loop, start-up

* The OTA inputs get their DC from the opposite output through 1e15 H in the copy that
* runs op and AC. The start-up copy uses 10 MOhm there instead, which settles the inputs
* in about 0.2 ms as the settle switch of the channel does. Its supply and bias currents
* ramp from 0 in 100 us.

VDD vdd 0 {vdd}
VCMFB vdd vdd_cmfb 0

* MIRROR EMULATION
IBP vbp 0 100n
XBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
IBN vdd vbn 100n
XBN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* CM LOOP, VOLTAGE INJECTION BETWEEN THE OTA OUTPUTS AND THE SENSE INPUTS
* The outputs carry 13 pF, the sense inputs about 0.2 pF each, so the injection reads
* the loop gain within a few percent.
X1 vdd 0 xp xn outp outn vbp vbn vcm_ref vsink bear_ota
X2 vdd_cmfb 0 senp senn vbp vbn vcm_ref vsink bear_cmfb
VCP senp outp dc 0 ac 1
VCN senn outn dc 0 ac 1
CLP outp 0 13p
CLN outn 0 13p
CFP xp outn 400f
CFN xn outp 400f
CIP xp 0 20p
CIN xn 0 20p
LFP xp outn 1e15
LFN xn outp 1e15

* START-UP COPY
VDDR vddr 0 pwl(0 0 100u {vdd})
IBPR vbpr 0 pwl(0 0 100u 100n)
XBPR vbpr vbpr vddr vddr sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
IBNR vddr vbnr pwl(0 0 100u 100n)
XBNR vbnr vbnr 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
X3 vddr 0 xpr xnr outpr outnr vbpr vbnr vcm_refr vsinkr bear_ota
X4 vddr 0 outpr outnr vbpr vbnr vcm_refr vsinkr bear_cmfb
CLPR outpr 0 13p
CLNR outnr 0 13p
CFPR xpr outnr 400f
CFNR xnr outpr 400f
CIPR xpr 0 20p
CINR xnr 0 20p
RFPR xpr outnr 10meg
RFNR xnr outpr 10meg

.control
set num_threads=1
save all @m.x2.xmdivt.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.x2.xmdivt.msky130_fd_pr__pfet_01v8_lvt[gm] @m.x2.xmdivt.msky130_fd_pr__pfet_01v8_lvt[gds]
+ @m.x2.xmdivb.msky130_fd_pr__pfet_01v8_lvt[gm] @m.x2.xmdivb.msky130_fd_pr__pfet_01v8_lvt[gds]
op

* OPERATING POINT
let vcm_out = (v(outp) + v(outn))/2
let vcm_err_mv = 1e3*(vcm_out - v(vcm_ref))
let vref_err_mv = 1e3*(v(vcm_ref) - v(vdd)/2)
let vout_cm_err_mv = 1e3*(vcm_out - v(vdd)/2)
let i_cmfb_ua = 1e6*i(VCMFB)
let i_divider_ua = 1e6*abs(@m.x2.xmdivt.msky130_fd_pr__pfet_01v8_lvt[id])
let vsink = v(vsink)
let vsense = v(x2.sense)
let vtail = v(x2.tail)
echo "vcm_err_mv = $&vcm_err_mv"
echo "vref_err_mv = $&vref_err_mv"
echo "vout_cm_err_mv = $&vout_cm_err_mv"
echo "i_cmfb_ua = $&i_cmfb_ua"
echo "i_divider_ua = $&i_divider_ua"
let gtop = @m.x2.xmdivt.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.x2.xmdivt.msky130_fd_pr__pfet_01v8_lvt[gds]
let gbottom = @m.x2.xmdivb.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.x2.xmdivb.msky130_fd_pr__pfet_01v8_lvt[gds]
let rref_kohm = 1e-3/(gtop + gbottom)
echo "rref_kohm = $&rref_kohm"
echo "vsink = $&vsink"
echo "vsense = $&vsense"
echo "vtail = $&vtail"

* CM LOOP
ac dec 20 1 100meg
let tcm = -(v(outp) + v(outn))/(v(senp) + v(senn))
let tcm_db = db(tcm)
let tcm_ph = 180*cph(tcm)/pi
meas ac cm_loop_db find tcm_db at=1
meas ac cm_fc_hz when tcm_db=0
meas ac cm_phase find tcm_ph at=cm_fc_hz
let cm_pm_deg = 180 + cm_phase
let cm_fc_khz = cm_fc_hz/1e3
echo "cm_fc_khz = $&cm_fc_khz"
echo "cm_pm_deg = $&cm_pm_deg"

* START-UP
* Every copy draws its own mismatch, so the start-up copy is judged against its own
* final state and against VDD/2.
tran 2u 3m
let cm_r = (v(outpr) + v(outnr))/2
let xp_off = v(xpr) - v(outnr)
let cm_err = cm_r - v(vdd)/2
meas tran startup_cm_end find cm_r at=3m
meas tran startup_cm_err find cm_err at=3m
meas tran startup_xp_end find xp_off at=3m
meas tran startup_vsink find v(vsinkr) at=3m
meas tran startup_cm_max max cm_r
let cm_dev = abs(cm_r - startup_cm_end)
meas tran startup_settle_s when cm_dev=5m fall=last
let startup_cm_err_mv = 1e3*startup_cm_err
let startup_xp_mv = 1e3*startup_xp_end
let startup_settle_us = 1e6*startup_settle_s
echo "startup_cm_err_mv = $&startup_cm_err_mv"
echo "startup_xp_mv = $&startup_xp_mv"
echo "startup_settle_us = $&startup_settle_us"
.endc
.end
