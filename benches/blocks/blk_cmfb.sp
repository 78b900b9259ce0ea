BEAR bear_cmfb block bench: CM error, vcm_ref, CM loop, start-up, CM shift with swing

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

* HELD SWING, 62 mV AND 0.25 V A SIDE
* The sources in the DC paths hold outp - outn at twice the figure with the inputs at the
* common mode, as in blk_ota. The paths are 10 MOhm rather than 1e15 H, which stalls the
* transient, and give the same operating point.
X5 vdd 0 xp5 xn5 outp5 outn5 vbp vbn vcm_ref5 vsink5 bear_ota
X6 vdd 0 outp5 outn5 vbp vbn vcm_ref5 vsink5 bear_cmfb
CLP5 outp5 0 13p
CLN5 outn5 0 13p
CFP5 xp5 outn5 400f
CFN5 xn5 outp5 400f
CIP5 xp5 0 20p
CIN5 xn5 0 20p
RFP5 xp5 fp5 10meg
RFN5 xn5 fn5 10meg
VSP5 fp5 outn5 62m
VSN5 fn5 outp5 -62m

X7 vdd 0 xp7 xn7 outp7 outn7 vbp vbn vcm_ref7 vsink7 bear_ota
X8 vdd 0 outp7 outn7 vbp vbn vcm_ref7 vsink7 bear_cmfb
CLP7 outp7 0 13p
CLN7 outn7 0 13p
CFP7 xp7 outn7 400f
CFN7 xn7 outp7 400f
CIP7 xp7 0 20p
CIN7 xn7 0 20p
RFP7 xp7 fp7 10meg
RFN7 xn7 fn7 10meg
VSP7 fp7 outn7 250m
VSN7 fn7 outp7 -250m

* RESISTOR NOISE
* One averager unit alone against an ideal resistor of its nominal value. The kit's resistor is
* behavioural in ngspice and makes about 0.14 % of its 4kTR noise voltage here.
XRN rn 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=20000 mult=1
IRN 0 rn dc 0 ac 1
RID rid 0 {2000*20000/0.35}
IRI 0 rid dc 0 ac 1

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

* SWING
* The averager's drop against the reference resistor's is printed too, since a false operating
* point of the kit's resistor shows there first.
let vmid_drop_mv = 1e3*(vcm_out - v(x2.mid))
let vref_drop_mv = 1e3*(v(vcm_ref) - v(x2.refmid))
let vout_swing = v(outp5) - v(outn5)
let vcm_swing_mv = 1e3*((v(outp5) + v(outn5))/2 - v(vcm_ref5))
let vout_swing_fs = v(outp7) - v(outn7)
let vcm_swing_fs_mv = 1e3*((v(outp7) + v(outn7))/2 - v(vcm_ref7))
let vmid_drop_fs_mv = 1e3*((v(outp7) + v(outn7))/2 - v(x8.mid))
let vout_low_fs = min(v(outp7), v(outn7))
echo "vmid_drop_mv = $&vmid_drop_mv"
echo "vref_drop_mv = $&vref_drop_mv"
echo "vout_swing = $&vout_swing"
echo "vcm_swing_mv = $&vcm_swing_mv"
echo "vout_swing_fs = $&vout_swing_fs"
echo "vcm_swing_fs_mv = $&vcm_swing_fs_mv"
echo "vmid_drop_fs_mv = $&vmid_drop_fs_mv"
echo "vout_low_fs = $&vout_low_fs"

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

* RESISTOR NOISE
noise v(rn) IRN dec 10 1 10
noise v(rid) IRI dec 10 1 10
let rn_noise_ratio = noise1.onoise_spectrum[0]/noise3.onoise_spectrum[0]
echo "rn_noise_ratio = $&rn_noise_ratio"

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
