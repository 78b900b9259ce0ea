BEAR bear_ota block bench: operating point, open-loop gain, gm, DM loop

* The inputs get their DC from the opposite output through 1e15 H, so the operating
* point is the closed-loop one and the loop is open at every frequency of the AC run.

VDD vdd 0 {vdd}
VOTA vdd vdd_ota 0
VCMFB vdd vdd_cmfb 0
BUT ut4 0 V=4*8.617333e-5*(temper+273.15)

* MIRROR EMULATION
IBP vbp 0 100n
XBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
IBN vdd vbn 100n
XBN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* OPEN LOOP, DIFFERENTIAL DRIVE
X1 vdd_ota 0 xp xn outp outn vbp vbn vcm_ref vsink bear_ota
X2 vdd_cmfb 0 outp outn vbp vbn vcm_ref vsink bear_cmfb
CLP outp 0 13p
CLN outn 0 13p
CFP xp outn 400f
CFN xn outp 400f
LFP xp outn 1e15
LFN xn outp 1e15
VDP dp 0 dc 0 ac 0.5
VDN dn 0 dc 0 ac 0.5 180
CDP dp xp 1
CDN dn xn 1

* OPEN LOOP WITH 62 mV A SIDE
* The sources in the DC paths hold outp - outn at 124 mV with the inputs at the common mode.
X3 vdd 0 xp3 xn3 outp3 outn3 vbp vbn vcm_ref3 vsink3 bear_ota
X4 vdd 0 outp3 outn3 vbp vbn vcm_ref3 vsink3 bear_cmfb
CLP3 outp3 0 13p
CLN3 outn3 0 13p
CFP3 xp3 outn3 400f
CFN3 xn3 outp3 400f
LFP3 xp3 fp3 1e15
LFN3 xn3 fn3 1e15
VSP3 fp3 outn3 62m
VSN3 fn3 outp3 -62m
VDP3 dp3 0 dc 0 ac 0.5
VDN3 dn3 0 dc 0 ac 0.5 180
CDP3 dp3 xp3 1
CDN3 dn3 xn3 1

* OPEN LOOP, COMMON-MODE DRIVE
X5 vdd 0 xp5 xn5 outp5 outn5 vbp vbn vcm_ref5 vsink5 bear_ota
X6 vdd 0 outp5 outn5 vbp vbn vcm_ref5 vsink5 bear_cmfb
CLP5 outp5 0 13p
CLN5 outn5 0 13p
CFP5 xp5 outn5 400f
CFN5 xn5 outp5 400f
LFP5 xp5 outn5 1e15
LFN5 xn5 outp5 1e15
VC5 c5 0 dc 0 ac 1
CCP5 c5 xp5 1
CCN5 c5 xn5 1

* DM LOOP, VOLTAGE INJECTION BETWEEN THE OUTPUTS AND Cf
* The OTA output (13 pF) drives Cf in series with Cin, about 0.39 pF, so the
* injection reads the loop gain within about 3 %.
X7 vdd 0 xp7 xn7 outp7 outn7 vbp vbn vcm_ref7 vsink7 bear_ota
X8 vdd 0 outp7 outn7 vbp vbn vcm_ref7 vsink7 bear_cmfb
CLP7 outp7 0 13p
CLN7 outn7 0 13p
VTN7 yn7 outn7 dc 0 ac 0.5
VTP7 yp7 outp7 dc 0 ac 0.5 180
CFP7 xp7 yn7 400f
CFN7 xn7 yp7 400f
CIP7 xp7 0 20p
CIN7 xn7 0 20p
LFP7 xp7 yn7 1e15
LFN7 xn7 yp7 1e15

* WEAK-INVERSION REFERENCES
* One copy of each pair device sits at the source, drain and body voltages of X1's side p,
* with its gate 0.4 V nearer the source, where it carries a few tens of pA.
EPRS prs 0 x1.psource 0 1
EPRD prd 0 x1.pdrain_p 0 1
EPRG prg 0 xp 0 1
VPRG prg prg4 -0.4
XPR prd prg4 prs vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=164 nf=8
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
ENRS nrs 0 x1.nsource 0 1
ENRD nrd 0 x1.ndrain_p 0 1
ENRG nrg 0 xp 0 1
VNRG nrg nrg4 0.4
XNR nrd nrg4 nrs 0 sky130_fd_pr__nfet_01v8 L=1.6 W=453 nf=16
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

.control
set num_threads=1
save all @m.x1.xmpp.msky130_fd_pr__pfet_01v8_lvt[gm] @m.x1.xmnp.msky130_fd_pr__nfet_01v8[gm]
+ @m.x1.xmpp.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.x1.xmpp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.x1.xmpcp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.x1.xmncp.msky130_fd_pr__nfet_01v8[vdsat] @m.x1.xmnp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xbp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.x2.xmloadr.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.x1.xmnp.msky130_fd_pr__nfet_01v8[id]
+ @m.xpr.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xpr.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xnr.msky130_fd_pr__nfet_01v8[gm] @m.xnr.msky130_fd_pr__nfet_01v8[id]
op

* OPERATING POINT
let i_ota_ua = 1e6*i(VOTA)
let i_stack_ua = 2e6*@m.x1.xmpp.msky130_fd_pr__pfet_01v8_lvt[id]
let i_bias_ua = i_ota_ua - i_stack_ua
let i_cmfb_ua = 1e6*i(VCMFB)
let gmp_us = 1e6*@m.x1.xmpp.msky130_fd_pr__pfet_01v8_lvt[gm]
let gmn_us = 1e6*@m.x1.xmnp.msky130_fd_pr__nfet_01v8[gm]
let gm_side_us = gmp_us + gmn_us
let vcm_out = (v(outp) + v(outn))/2
let vcm_err_mv = 1e3*(vcm_out - v(vcm_ref))
let vsg_p = v(x1.psource) - v(xp)
let vgs_n = v(xp) - v(x1.nsource)
echo "i_ota_ua = $&i_ota_ua"
echo "i_stack_ua = $&i_stack_ua"
echo "i_bias_ua = $&i_bias_ua"
echo "i_cmfb_ua = $&i_cmfb_ua"
echo "gmp_us = $&gmp_us"
echo "gmn_us = $&gmn_us"
echo "gm_side_us = $&gm_side_us"
echo "vcm_err_mv = $&vcm_err_mv"
echo "vsg_p = $&vsg_p"
echo "vgs_n = $&vgs_n"

* GM/ID OF EACH PAIR AGAINST ITS WEAK-INVERSION PLATEAU
* ic solves gm/Id = plateau * 2/(1 + sqrt(1 + 4 ic)).
let gmid_p = @m.x1.xmpp.msky130_fd_pr__pfet_01v8_lvt[gm]/abs(@m.x1.xmpp.msky130_fd_pr__pfet_01v8_lvt[id])
let gmid_n = @m.x1.xmnp.msky130_fd_pr__nfet_01v8[gm]/abs(@m.x1.xmnp.msky130_fd_pr__nfet_01v8[id])
let gmid_p_wi = @m.xpr.msky130_fd_pr__pfet_01v8_lvt[gm]/abs(@m.xpr.msky130_fd_pr__pfet_01v8_lvt[id])
let gmid_n_wi = @m.xnr.msky130_fd_pr__nfet_01v8[gm]/abs(@m.xnr.msky130_fd_pr__nfet_01v8[id])
let slope_p = 1/(gmid_p_wi*ut4/4)
let slope_n = 1/(gmid_n_wi*ut4/4)
let ic_p = ((2*gmid_p_wi/gmid_p - 1)^2 - 1)/4
let ic_n = ((2*gmid_n_wi/gmid_n - 1)^2 - 1)/4
echo "gmid_p = $&gmid_p"
echo "gmid_n = $&gmid_n"
echo "gmid_p_wi = $&gmid_p_wi"
echo "gmid_n_wi = $&gmid_n_wi"
echo "slope_p = $&slope_p"
echo "slope_n = $&slope_n"
echo "ic_p = $&ic_p"
echo "ic_n = $&ic_n"

* HEADROOM OF THE STACK
let ut4 = v(ut4)
let vds_tail = v(vdd) - v(x1.psource)
let vds_pin = v(x1.psource) - v(x1.pdrain_p)
let vds_pcasc = v(x1.pdrain_p) - v(outn)
let vds_ncasc = v(outn) - v(x1.ndrain_p)
let vds_nin = v(x1.ndrain_p) - v(x1.nsource)
let vds_sink = v(x1.nsource)
* Tail and sink units share their gate and source with the bench diode and the vsink
* master, so these give their Vdsat.
let vdsat_tail = abs(@m.xbp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vdsat_sink = @m.x2.xmloadr.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_pin = abs(@m.x1.xmpp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vdsat_pcasc = abs(@m.x1.xmpcp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vdsat_ncasc = @m.x1.xmncp.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_nin = @m.x1.xmnp.msky130_fd_pr__nfet_01v8[vdsat]
echo "ut4 = $&ut4"
echo "vds_tail = $&vds_tail"
echo "vdsat_tail = $&vdsat_tail"
echo "vds_pin = $&vds_pin"
echo "vdsat_pin = $&vdsat_pin"
echo "vds_pcasc = $&vds_pcasc"
echo "vdsat_pcasc = $&vdsat_pcasc"
echo "vds_ncasc = $&vds_ncasc"
echo "vdsat_ncasc = $&vdsat_ncasc"
echo "vds_nin = $&vds_nin"
echo "vdsat_nin = $&vdsat_nin"
echo "vds_sink = $&vds_sink"
echo "vdsat_sink = $&vdsat_sink"
let vout_swing = v(outp3) - v(outn3)
let vcm_swing_mv = 1e3*((v(outp3) + v(outn3))/2 - v(vcm_ref3))
echo "vout_swing = $&vout_swing"
echo "vcm_swing_mv = $&vcm_swing_mv"

* GAIN AND LOOP
ac dec 20 0.1 100meg
let adm = (v(outp) - v(outn))/(v(xp) - v(xn))
let adm_db = db(adm)
let asw_db = db((v(outp3) - v(outn3))/(v(xp3) - v(xn3)))
let acd = (v(outp5) - v(outn5))/v(c5)
let cmdm = 100*abs(acd)/abs(adm)
let tdm = -(v(outp7) - v(outn7))/(v(yp7) - v(yn7))
let tdm_db = db(tdm)
let tdm_ph = 180*cph(tdm)/pi
meas ac gain_db find adm_db at=1
meas ac gain_swing_db find asw_db at=1
meas ac cmdm_pct find cmdm at=50
let adm_rel = adm_db - gain_db + 3
meas ac ol_f3db_hz when adm_rel=0
meas ac ol_ugf_hz when adm_db=0
let ol_ugf_mhz = ol_ugf_hz/1e6
meas ac dm_loop_db find tdm_db at=1
meas ac dm_fc_hz when tdm_db=0
meas ac dm_phase find tdm_ph at=dm_fc_hz
let dm_pm_deg = 180 + dm_phase
let dm_fc_khz = dm_fc_hz/1e3
echo "dm_fc_khz = $&dm_fc_khz"
echo "dm_pm_deg = $&dm_pm_deg"
.endc
.end
