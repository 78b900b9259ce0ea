BEAR bear_mirror block bench: operating point, unit currents against Vds and vdd, start-up

* The iref source is 100 nA with 1 GOhm to vss, and its current falls off within about
* 0.1 V of its own rail, as a PMOS output would. Without that limit an ideal source
* would charge the pin to tens of volts while the cascodes are still off at start-up.

.param gload=1m

* OPERATING POINT COPY
VDD vdd 0 {vdd}
VSUP vdd vdd_mir 0
BREF vdd iref_src I = 100n * (1 - exp(-max(v(vdd, iref_src), 0) / 25m))
RREF iref_src 0 1G
VIREF iref_src iref 0
X1 vdd_mir 0 iref vbp vbn bear_mirror

* unit loads: 30 PMOS into vdd/2, 10 NMOS into 0.3 V
EHALF half 0 vdd 0 0.5
VPLOAD pload half 0
XPL1 pload vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPL2 pload vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPL3 pload vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPL4 pload vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPL5 pload vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPL6 pload vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPL7 pload vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPL8 pload vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPL9 pload vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPL10 pload vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPL11 pload vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPL12 pload vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPL13 pload vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPL14 pload vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPL15 pload vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPL16 pload vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPL17 pload vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPL18 pload vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPL19 pload vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPL20 pload vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPL21 pload vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPL22 pload vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPL23 pload vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPL24 pload vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPL25 pload vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPL26 pload vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPL27 pload vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPL28 pload vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPL29 pload vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPL30 pload vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
VNLOAD nload 0 0.3
XNL1 nload vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XNL2 nload vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XNL3 nload vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XNL4 nload vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XNL5 nload vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XNL6 nload vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XNL7 nload vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XNL8 nload vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XNL9 nload vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XNL10 nload vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* probe units for the Vds sweeps
VPVSD vdd pprobe 0.4
XPP pprobe vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
VNVDS nprobe 0 0.3
XNP nprobe vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* START-UP COPIES
* The supplies sit at vdd for the operating point and the sweeps. The transient starts
* from uic, so every node begins at 0 V and the supply ramps from 0 in 100 us. In the
* first copy the iref source hangs on the ramp. In the second it runs from a rail that
* is at full vdd from the start, so iref is there before the supply.
VDDR vddr 0 dc {vdd} pwl(0 0 100u {vdd})
BREFR vddr irefr_src I = 100n * (1 - exp(-max(v(vddr, irefr_src), 0) / 25m))
RREFR irefr_src 0 1G
VIREFR irefr_src irefr 0
X2 vddr 0 irefr vbpr vbnr bear_mirror
EHALFR halfr 0 vddr 0 0.5
VPLOADR ploadr halfr 0
XPLR1 ploadr vbpr vddr vddr sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLR2 ploadr vbpr vddr vddr sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLR3 ploadr vbpr vddr vddr sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLR4 ploadr vbpr vddr vddr sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLR5 ploadr vbpr vddr vddr sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLR6 ploadr vbpr vddr vddr sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLR7 ploadr vbpr vddr vddr sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLR8 ploadr vbpr vddr vddr sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLR9 ploadr vbpr vddr vddr sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLR10 ploadr vbpr vddr vddr sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLR11 ploadr vbpr vddr vddr sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLR12 ploadr vbpr vddr vddr sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLR13 ploadr vbpr vddr vddr sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLR14 ploadr vbpr vddr vddr sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLR15 ploadr vbpr vddr vddr sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLR16 ploadr vbpr vddr vddr sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLR17 ploadr vbpr vddr vddr sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLR18 ploadr vbpr vddr vddr sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLR19 ploadr vbpr vddr vddr sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLR20 ploadr vbpr vddr vddr sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLR21 ploadr vbpr vddr vddr sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLR22 ploadr vbpr vddr vddr sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLR23 ploadr vbpr vddr vddr sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLR24 ploadr vbpr vddr vddr sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLR25 ploadr vbpr vddr vddr sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLR26 ploadr vbpr vddr vddr sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLR27 ploadr vbpr vddr vddr sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLR28 ploadr vbpr vddr vddr sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLR29 ploadr vbpr vddr vddr sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLR30 ploadr vbpr vddr vddr sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
VNLOADR nloadr 0 0.3
XNLR1 nloadr vbnr 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XNLR2 nloadr vbnr 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XNLR3 nloadr vbnr 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XNLR4 nloadr vbnr 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XNLR5 nloadr vbnr 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XNLR6 nloadr vbnr 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XNLR7 nloadr vbnr 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XNLR8 nloadr vbnr 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XNLR9 nloadr vbnr 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XNLR10 nloadr vbnr 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

VDDF vddf 0 dc {vdd} pwl(0 0 100u {vdd})
BREFF vdd ireff_src I = 100n * (1 - exp(-max(v(vdd, ireff_src), 0) / 25m))
RREFF ireff_src 0 1G
VIREFF ireff_src ireff 0
X4 vddf 0 ireff vbpf vbnf bear_mirror
EHALFF halff 0 vddf 0 0.5
VPLOADF ploadf halff 0
XPLF1 ploadf vbpf vddf vddf sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLF2 ploadf vbpf vddf vddf sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLF3 ploadf vbpf vddf vddf sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLF4 ploadf vbpf vddf vddf sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLF5 ploadf vbpf vddf vddf sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLF6 ploadf vbpf vddf vddf sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLF7 ploadf vbpf vddf vddf sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLF8 ploadf vbpf vddf vddf sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLF9 ploadf vbpf vddf vddf sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLF10 ploadf vbpf vddf vddf sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLF11 ploadf vbpf vddf vddf sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLF12 ploadf vbpf vddf vddf sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLF13 ploadf vbpf vddf vddf sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLF14 ploadf vbpf vddf vddf sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLF15 ploadf vbpf vddf vddf sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLF16 ploadf vbpf vddf vddf sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLF17 ploadf vbpf vddf vddf sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLF18 ploadf vbpf vddf vddf sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLF19 ploadf vbpf vddf vddf sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLF20 ploadf vbpf vddf vddf sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLF21 ploadf vbpf vddf vddf sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLF22 ploadf vbpf vddf vddf sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLF23 ploadf vbpf vddf vddf sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLF24 ploadf vbpf vddf vddf sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLF25 ploadf vbpf vddf vddf sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLF26 ploadf vbpf vddf vddf sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLF27 ploadf vbpf vddf vddf sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLF28 ploadf vbpf vddf vddf sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLF29 ploadf vbpf vddf vddf sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLF30 ploadf vbpf vddf vddf sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
VNLOADF nloadf 0 0.3
XNLF1 nloadf vbnf 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XNLF2 nloadf vbnf 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XNLF3 nloadf vbnf 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XNLF4 nloadf vbnf 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XNLF5 nloadf vbnf 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XNLF6 nloadf vbnf 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XNLF7 nloadf vbnf 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XNLF8 nloadf vbnf 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XNLF9 nloadf vbnf 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XNLF10 nloadf vbnf 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* STUCK-STATE COPY
* Supply at full vdd from the start. vcn is held at vss and vcp, pbias and vbp at vdd,
* so every cascode and every PMOS is off, then the holds let go at 200 us. The holds
* are off for the operating point.
VHOLD hold 0 dc 0 pwl(0 1 200u 1 210u 0)
BREFS vdd irefs_src I = 100n * (1 - exp(-max(v(vdd, irefs_src), 0) / 25m))
RREFS irefs_src 0 1G
VIREFS irefs_src irefs 0
X3 vdd 0 irefs vbps vbns bear_mirror
BHVCN x3.vcn 0 I = v(hold) * gload * v(x3.vcn)
BHVCP x3.vcp vdd I = v(hold) * gload * v(x3.vcp, vdd)
BHPB x3.pbias vdd I = v(hold) * gload * v(x3.pbias, vdd)
BHVBP vbps vdd I = v(hold) * gload * v(vbps, vdd)
VPLOADS ploads half 0
XPLS1 ploads vbps vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLS2 ploads vbps vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLS3 ploads vbps vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLS4 ploads vbps vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLS5 ploads vbps vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLS6 ploads vbps vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLS7 ploads vbps vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLS8 ploads vbps vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLS9 ploads vbps vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLS10 ploads vbps vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLS11 ploads vbps vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLS12 ploads vbps vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLS13 ploads vbps vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLS14 ploads vbps vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLS15 ploads vbps vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLS16 ploads vbps vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLS17 ploads vbps vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLS18 ploads vbps vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLS19 ploads vbps vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLS20 ploads vbps vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLS21 ploads vbps vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLS22 ploads vbps vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLS23 ploads vbps vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLS24 ploads vbps vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLS25 ploads vbps vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLS26 ploads vbps vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLS27 ploads vbps vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLS28 ploads vbps vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLS29 ploads vbps vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XPLS30 ploads vbps vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
VNLOADS nloads 0 0.3
XNLS1 nloads vbns 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XNLS2 nloads vbns 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XNLS3 nloads vbns 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XNLS4 nloads vbns 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XNLS5 nloads vbns 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XNLS6 nloads vbns 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XNLS7 nloads vbns 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XNLS8 nloads vbns 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XNLS9 nloads vbns 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XNLS10 nloads vbns 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

.control
set num_threads=1

* OPERATING POINT
op
let iref_na = i(viref) * 1e9
let mn1 = v(x1.ncas)
let mn3 = v(x1.ncopy)
let mn5 = v(x1.vcp)
let mp1 = v(vdd) - v(x1.pcas)
let mp5 = v(vdd) - v(x1.vcn)
let mn2 = v(iref) - v(x1.ncas)
let mn4 = v(vbp) - v(x1.ncopy)
let mp2 = v(x1.pcas) - v(vbp)
let unit_min = mn1
if mn3 < unit_min
  let unit_min = mn3
end
if mn5 < unit_min
  let unit_min = mn5
end
if mp1 < unit_min
  let unit_min = mp1
end
if mp5 < unit_min
  let unit_min = mp5
end
let pload_na = i(vpload) * 1e9 / 30
let nload_na = -i(vnload) * 1e9 / 10
let supply_na = i(vsup) * 1e9
let total_na = supply_na + iref_na
let vbp_vsg = v(vdd) - v(vbp)
let vbn_v = v(vbn)
let iref_pin_v = v(iref)
let iref_headroom_v = v(vdd) - v(iref)
let pload_err_pct = 100 * (pload_na / iref_na - 1)
let nload_err_pct = 100 * (nload_na / iref_na - 1)
echo "iref_na = $&iref_na"
echo "iref_pin_v = $&iref_pin_v"
echo "iref_headroom_v = $&iref_headroom_v"
echo "vbn_v = $&vbn_v"
echo "vbp_vsg_v = $&vbp_vsg"
echo "vcn_v = $&v(x1.vcn)"
echo "vcp_v = $&v(x1.vcp)"
echo "mn1_vds_v = $&mn1"
echo "mn3_vds_v = $&mn3"
echo "mn5_vds_v = $&mn5"
echo "mp1_vsd_v = $&mp1"
echo "mp5_vsd_v = $&mp5"
echo "mn2_vds_v = $&mn2"
echo "mn4_vds_v = $&mn4"
echo "mp2_vsd_v = $&mp2"
echo "unit_vds_min_v = $&unit_min"
echo "pload_na = $&pload_na"
echo "nload_na = $&nload_na"
echo "pload_err_pct = $&pload_err_pct"
echo "nload_err_pct = $&nload_err_pct"
echo "supply_na = $&supply_na"
echo "total_na = $&total_na"
set iref_op = $&iref_na
set vbn_op = $&v(vbn)
set vbp_op = $&v(vbp)

* UNIT CURRENT AGAINST VDS
* Sweep points 0.2 to 0.7 V. The error is taken against the current into the iref pin.
dc vpvsd 0.2 0.7 0.1
let ip = -i(vpvsd) * 1e9
let value = ip[0]
echo "ip_vsd_200mv_na = $&value"
let value = ip[1]
echo "ip_vsd_300mv_na = $&value"
let value = ip[2]
echo "ip_vsd_400mv_na = $&value"
let value = ip[3]
echo "ip_vsd_500mv_na = $&value"
let value = ip[4]
echo "ip_vsd_600mv_na = $&value"
let value = ip[5]
echo "ip_vsd_700mv_na = $&value"
let errp = vecmax(abs(100 * (ip / $iref_op - 1)))
echo "ip_err_max_pct = $&errp"

dc vnvds 0.2 0.7 0.1
let in = -i(vnvds) * 1e9
let value = in[0]
echo "in_vds_200mv_na = $&value"
let value = in[1]
echo "in_vds_300mv_na = $&value"
let value = in[2]
echo "in_vds_400mv_na = $&value"
let value = in[3]
echo "in_vds_500mv_na = $&value"
let value = in[4]
echo "in_vds_600mv_na = $&value"
let value = in[5]
echo "in_vds_700mv_na = $&value"
let errn = vecmax(abs(100 * (in / $iref_op - 1)))
echo "in_err_max_pct = $&errn"

* SUPPLY SENSITIVITY, 1.4 TO 1.8 V
* Probes at Vsd 0.4 V and Vds 0.3 V, loads at vdd/2 and 0.3 V.
alter vpvsd dc = 0.4
alter vnvds dc = 0.3
dc vdd 1.4 1.8 0.4
let ip = -i(vpvsd)
let in = -i(vnvds)
let ipl = i(vpload)
let inl = -i(vnload)
let ir = i(viref)
let ip_sens = 100 * (ip[1] - ip[0]) / (0.5 * (ip[1] + ip[0])) / 0.4
let in_sens = 100 * (in[1] - in[0]) / (0.5 * (in[1] + in[0])) / 0.4
let ipl_sens = 100 * (ipl[1] - ipl[0]) / (0.5 * (ipl[1] + ipl[0])) / 0.4
let inl_sens = 100 * (inl[1] - inl[0]) / (0.5 * (inl[1] + inl[0])) / 0.4
let ir_sens = 100 * (ir[1] - ir[0]) / (0.5 * (ir[1] + ir[0])) / 0.4
echo "ip_vdd_sens_pct_per_v = $&ip_sens"
echo "in_vdd_sens_pct_per_v = $&in_sens"
echo "pload_vdd_sens_pct_per_v = $&ipl_sens"
echo "nload_vdd_sens_pct_per_v = $&inl_sens"
echo "iref_vdd_sens_pct_per_v = $&ir_sens"

* START-UP AND RELEASE OF THE HOLDS
* Gear integration, because trapezoidal ringing in the load currents outlasts the run
* after the holds let go.
option method=gear
save v(vddr) v(vbnr) v(vbpr) i(vploadr) i(vnloadr) v(vddf) v(vbnf) v(vbpf) i(vploadf) i(vnloadf)
+ v(vbns) v(vbps) i(vploads) i(vnloads)
tran 1u 3m 0 2u uic
let last = length(time) - 1

let vbn_end = v(vbnr)[last]
let vbp_end = v(vbpr)[last]
let vsg_end = v(vddr)[last] - vbp_end
let ip_end = i(vploadr)[last]
let in_end = -i(vnloadr)[last]
let t_vbn = 1e6 * vecmax(time * (abs(v(vbnr) - vbn_end) gt 0.01 * vbn_end))
let t_vbp = 1e6 * vecmax(time * (abs(v(vbpr) - vbp_end) gt 0.01 * vbp_end))
let t_vsg = 1e6 * vecmax(time * (abs(v(vddr) - v(vbpr) - vsg_end) gt 0.01 * vsg_end))
let t_ip = 1e6 * vecmax(time * (abs(i(vploadr) - ip_end) gt 0.01 * ip_end))
let t_in = 1e6 * vecmax(time * (abs(-i(vnloadr) - in_end) gt 0.01 * in_end))
let vbn_peak = vecmax(v(vbnr))
let in_peak = -1e6 * vecmin(i(vnloadr)) / 10
let dvbn = 1000 * (vbn_end - $vbn_op)
let dvbp = 1000 * (vbp_end - $vbp_op)
echo "startup_vbn_us = $&t_vbn"
echo "startup_vbp_us = $&t_vbp"
echo "startup_vbp_vsg_us = $&t_vsg"
echo "startup_pload_us = $&t_ip"
echo "startup_nload_us = $&t_in"
echo "startup_vbn_peak_v = $&vbn_peak"
echo "startup_nload_peak_ua = $&in_peak"
echo "startup_vbn_end_mv = $&dvbn"
echo "startup_vbp_end_mv = $&dvbp"

let vbn_end = v(vbnf)[last]
let vbp_end = v(vbpf)[last]
let vsg_end = v(vddf)[last] - vbp_end
let ip_end = i(vploadf)[last]
let in_end = -i(vnloadf)[last]
let t_vbn = 1e6 * vecmax(time * (abs(v(vbnf) - vbn_end) gt 0.01 * vbn_end))
let t_vbp = 1e6 * vecmax(time * (abs(v(vbpf) - vbp_end) gt 0.01 * vbp_end))
let t_vsg = 1e6 * vecmax(time * (abs(v(vddf) - v(vbpf) - vsg_end) gt 0.01 * vsg_end))
let t_ip = 1e6 * vecmax(time * (abs(i(vploadf) - ip_end) gt 0.01 * ip_end))
let t_in = 1e6 * vecmax(time * (abs(-i(vnloadf) - in_end) gt 0.01 * in_end))
let vbn_peak = vecmax(v(vbnf))
let in_peak = -1e6 * vecmin(i(vnloadf)) / 10
let dvbn = 1000 * (vbn_end - $vbn_op)
let dvbp = 1000 * (vbp_end - $vbp_op)
echo "startup_early_iref_vbn_us = $&t_vbn"
echo "startup_early_iref_vbp_us = $&t_vbp"
echo "startup_early_iref_vbp_vsg_us = $&t_vsg"
echo "startup_early_iref_pload_us = $&t_ip"
echo "startup_early_iref_nload_us = $&t_in"
echo "startup_early_iref_vbn_peak_v = $&vbn_peak"
echo "startup_early_iref_nload_peak_ua = $&in_peak"
echo "startup_early_iref_vbn_end_mv = $&dvbn"
echo "startup_early_iref_vbp_end_mv = $&dvbp"

* after the holds let go at 210 us
let vbn_end = v(vbns)[last]
let vbp_end = v(vbps)[last]
let ip_end = i(vploads)[last]
let in_end = -i(vnloads)[last]
let t_vbn = 1e6 * vecmax(time * (abs(v(vbns) - vbn_end) gt 0.01 * vbn_end)) - 210
let t_vbp = 1e6 * vecmax(time * (abs(v(vbps) - vbp_end) gt 0.01 * vbp_end)) - 210
let t_ip = 1e6 * vecmax(time * (abs(i(vploads) - ip_end) gt 0.01 * ip_end)) - 210
let t_in = 1e6 * vecmax(time * (abs(-i(vnloads) - in_end) gt 0.01 * in_end)) - 210
let dvbn = 1000 * (vbn_end - $vbn_op)
let dvbp = 1000 * (vbp_end - $vbp_op)
let ip_end = ip_end * 1e9 / 30
let in_end = in_end * 1e9 / 10
echo "release_vbn_us = $&t_vbn"
echo "release_vbp_us = $&t_vbp"
echo "release_pload_us = $&t_ip"
echo "release_nload_us = $&t_in"
echo "release_vbn_end_mv = $&dvbn"
echo "release_vbp_end_mv = $&dvbp"
echo "release_pload_na = $&ip_end"
echo "release_nload_na = $&in_end"
.endc

.end
