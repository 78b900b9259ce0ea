blk_pr_noise: channel noise of one pseudo-resistor side against 4kTg, low setting

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
iref_n vdd vbn 100n
xmn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
iref_p vbp 0 100n
xmp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
vcm vcm_src 0 {vdd/2}
rcm vcm_src vcm_ref 150k
vhp hp_sel 0 0
vst settle 0 0
xrep vdd 0 vcm_ref vbp vbn hp_sel settle vres vgate bear_replica

* DUT
* in floats on 1 pF, so its noise is i / (w C) well above g / (2 pi C). The sweep source on in
* stays disconnected through 1e30 Ohm and only sets the reference for inoise.
vout out 0 {vdd/2}
vcross cross 0 {vdd/2}
xpr out in vgate cross vdd bear_pseudores
cnode in 0 1p
vref ref 0 dc {vdd/2} ac 1
rref ref in 1e30

* simulator temperature, for 4kT
btemp kelvin 0 v = temper + 273.15
rtemp kelvin 0 1g

* conductance at the same bias
vout2 out2 0 {vdd/2}
vin2 in2 0 {vdd/2 + 1m}
xpr2 out2 in2 vgate out2 vdd bear_pseudores

.control
set num_threads=1
op
let g_ps = 1e12 * abs(i(vin2)) / 1m
let kelvin = v(kelvin)
noise v(in) vref lin 1 100 100
setplot noise1
let si = (onoise_spectrum * 2 * pi * 100 * 1p)^2
let noise_g_ps = 1e12 * si / (4 * 1.380649e-23 * op1.kelvin)
let ratio = noise_g_ps / op1.g_ps
let g_ps = op1.g_ps
print g_ps noise_g_ps ratio
.endc
.end
