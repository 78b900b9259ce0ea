BEAR pseudores: conductance of one pseudo-resistor side between in and out at Vds = 0
.include $ROOT/build/netlists/bear_replica.spice

* BIAS
* vbn from a 100 nA diode as the mirror gives it, and vcm_ref through the CMFB divider's
* output resistance, so the replica sets the gate line as in the channel.
vsup vdd 0 {vdd}
iref_n vdd vbn 100n
xmn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
iref_p vbp 0 100n
xmp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
vcm vcm_src 0 {vdd/2}
rcm vcm_src vcm_ref 150k
.param hpsel=0
vhp hp_sel 0 {hpsel*vdd}
vst settle 0 0
xrep vdd 0 vcm_ref vbp vbn hp_sel settle vres vgate bear_replica

* DUT
* in, out and cross all sit at VDD/2. The probe drives out alone, so the current into in counts
* the channel and the junction of M2 to its well on out.
xdut out in vgate cross vdd bear_pseudores
vout out 0 dc {vdd/2} ac 1
vin in 0 {vdd/2}
vcross cross 0 {vdd/2}

.control
set num_threads=1
save vin#branch
ac lin 1 1e-3 1e-3
let g_low = 1e12 * real(vin#branch)
echo "g_low_ps = $&g_low"
alterparam hpsel=1
reset
ac lin 1 1e-3 1e-3
let g_high = 1e12 * real(vin#branch)
echo "g_high_ps = $&g_high"
.endc
.end
