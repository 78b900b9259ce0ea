BEAR bear_ota noise bench: OTA alone and in the channel's feedback network

* Both copies take their DC from the opposite output through 1e15 H, which is
* noiseless. Each input source drives the pair as +0.5 and -0.5, so the input-referred
* figures are differential. The channel copy's source sits before Cin, so its figures
* carry the (Cin + Cf + Cp)/Cin penalty.

VDD vdd 0 {vdd}

* MIRROR EMULATION
IBP vbp 0 100n
XBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
IBN vdd vbn 100n
XBN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* CHANNEL-LIKE: 20 pF Cin, 400 fF Cf, 13 pF a side
X1 vdd 0 xp xn outp outn vbp vbn vcm_ref vsink bear_ota
X2 vdd 0 outp outn vbp vbn vcm_ref vsink bear_cmfb
VSIG sig 0 dc 0 ac 1
ESP inp 0 sig 0 0.5
ESN inn 0 sig 0 -0.5
CINP inp xp 20p
CINN inn xn 20p
CFP xp outn 400f
CFN xn outp 400f
LFP xp outn 1e15
LFN xn outp 1e15
CLP outp 0 13p
CLN outn 0 13p

* OTA ALONE, INPUTS DRIVEN THROUGH 1 F
X3 vdd 0 xp3 xn3 outp3 outn3 vbp vbn vcm_ref3 vsink3 bear_ota
X4 vdd 0 outp3 outn3 vbp vbn vcm_ref3 vsink3 bear_cmfb
VSIG3 sig3 0 dc 0 ac 1
ESP3 inp3 0 sig3 0 0.5
ESN3 inn3 0 sig3 0 -0.5
CBP3 inp3 xp3 1
CBN3 inn3 xn3 1
CFP3 xp3 outn3 400f
CFN3 xn3 outp3 400f
LFP3 xp3 outn3 1e15
LFN3 xn3 outp3 1e15
CLP3 outp3 0 13p
CLN3 outn3 0 13p

* INPUT CAPACITANCE
* The outputs are held at AC ground by 1 F, and the current into xp5 at 100 Hz gives the
* capacitance of one input to AC ground with a differential drive.
X5 vdd 0 xp5 xn5 outp5 outn5 vbp vbn vcm_ref5 vsink5 bear_ota
X6 vdd 0 outp5 outn5 vbp vbn vcm_ref5 vsink5 bear_cmfb
VSIG5 sig5 0 dc 0 ac 1
ESP5 inp5 0 sig5 0 0.5
ESN5 inn5 0 sig5 0 -0.5
VIP5 inp5 ip5 0
CBP5 ip5 xp5 1
CBN5 inn5 xn5 1
LFP5 xp5 outn5 1e15
LFN5 xn5 outp5 1e15
CLP5 outp5 0 1
CLN5 outn5 0 1

.control
set num_threads=1

* INPUT CAPACITANCE AND NOISE GAIN WITH Cin 20 pF AND Cf 0.4 pF
ac lin 1 100 100
let cp_ff = 1e15*mag(i(VIP5))/(2*pi*100*mag(v(xp5)))
let noise_gain = (20e-12 + 0.4e-12 + cp_ff*1e-15)/20e-12
echo "cp_ff = $&cp_ff"
echo "noise_gain = $&noise_gain"

* CHANNEL, 1 Hz TO 10 kHz AT 20 POINTS A DECADE
noise v(outp,outn) VSIG dec 20 1 10k
setplot noise1
let chan_1hz_nv = 1e9*inoise_spectrum[0]
let chan_1khz_nv = 1e9*inoise_spectrum[60]
echo "chan_1hz_nv = $&chan_1hz_nv"
echo "chan_1khz_nv = $&chan_1khz_nv"
setplot noise2
let vin_uvrms = 1e6*inoise_total
echo "vin_uvrms = $&vin_uvrms"

* OTA ALONE, 1 Hz TO 100 kHz
noise v(outp3,outn3) VSIG3 dec 20 1 100k
setplot noise3
let ota_1hz_nv = 1e9*inoise_spectrum[0]
let ota_1khz_nv = 1e9*inoise_spectrum[60]
let ota_100khz_nv = 1e9*inoise_spectrum[100]
echo "ota_1hz_nv = $&ota_1hz_nv"
echo "ota_1khz_nv = $&ota_1khz_nv"
echo "ota_100khz_nv = $&ota_100khz_nv"
.endc
.end
