v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=vcm_ref}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=vbp}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=hp_sel}
C {devices/ipin.sym} -400 -220 0 0 {name=p7 lab=settle}
C {devices/opin.sym} -400 -190 0 0 {name=p8 lab=vres}
C {devices/opin.sym} -400 -160 0 0 {name=p9 lab=vgate}
T {Replica generator for the PR gate line} -400 -100 0 0 0.3 0.3 {}
T {PR-unit replica whose drain current is folded back onto vres by an NMOS and a PMOS mirror,} -400 -70 0 0 0.2 0.2 {}
T {set by an R-2R subthreshold ladder of nfet_01v8 sink units on vbn. vbp is not used.} -400 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MR[1:100] L=2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vcm_ref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vres}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=x}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vcm_ref}
T {100 copies of the PR unit, sources and wells on vcm_ref} 160 -40 0 0 0.2 0.2 {}
T {drains on x, not on vres, so that vres can rise above vcm_ref} 160 -20 0 0 0.2 0.2 {}
T {as the lvt unit needs its gate above its source at the low setting} 160 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1 L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=x}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=x}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN2 L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 170 0 1 {name=l9 lab=y}
C {devices/lab_pin.sym} 180 200 0 0 {name=l10 lab=x}
C {devices/lab_pin.sym} 220 230 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 220 200 0 1 {name=l12 lab=vss}
T {long and narrow, so that 6 pA still gives} 360 180 0 0 0.2 0.2 {}
T {Vgs above 4 Ut at ff_hot} 360 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP1 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l14 lab=y}
C {devices/lab_pin.sym} 20 430 0 1 {name=l15 lab=y}
C {devices/lab_pin.sym} 20 400 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MP2 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 370 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 180 400 0 0 {name=l18 lab=y}
C {devices/lab_pin.sym} 220 430 0 1 {name=l19 lab=vres}
C {devices/lab_pin.sym} 220 400 0 1 {name=l20 lab=vdd}
T {standard Vt, off current far below the tap} 360 380 0 0 0.2 0.2 {}
T {R-2R ladder: R is one sink unit, 2R two in series; leg k carries 100 nA / 2^(k+1)} 0 620 0 0 0.2 0.2 {}
T {legs 7 and 14 are the taps (391 pA and 3.05 pA), the others dump to vdd} 0 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MLB0 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 670 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} -20 700 0 0 {name=l30 lab=vbn}
C {devices/lab_pin.sym} 20 730 0 1 {name=l31 lab=lm0}
C {devices/lab_pin.sym} 20 700 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MLA0 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 1 {name=l33 lab=lm0}
C {devices/lab_pin.sym} -20 800 0 0 {name=l34 lab=vbn}
C {devices/lab_pin.sym} 20 830 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 920 0 0 {name=MLS0 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 890 0 1 {name=l37 lab=n1}
C {devices/lab_pin.sym} -20 920 0 0 {name=l38 lab=vbn}
C {devices/lab_pin.sym} 20 950 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 20 920 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MLB1 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 670 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 180 700 0 0 {name=l42 lab=vbn}
C {devices/lab_pin.sym} 220 730 0 1 {name=l43 lab=lm1}
C {devices/lab_pin.sym} 220 700 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MLA1 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 770 0 1 {name=l45 lab=lm1}
C {devices/lab_pin.sym} 180 800 0 0 {name=l46 lab=vbn}
C {devices/lab_pin.sym} 220 830 0 1 {name=l47 lab=n1}
C {devices/lab_pin.sym} 220 800 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 920 0 0 {name=MLS1 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 890 0 1 {name=l49 lab=n2}
C {devices/lab_pin.sym} 180 920 0 0 {name=l50 lab=vbn}
C {devices/lab_pin.sym} 220 950 0 1 {name=l51 lab=n1}
C {devices/lab_pin.sym} 220 920 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=MLB2 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 670 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 380 700 0 0 {name=l54 lab=vbn}
C {devices/lab_pin.sym} 420 730 0 1 {name=l55 lab=lm2}
C {devices/lab_pin.sym} 420 700 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MLA2 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 770 0 1 {name=l57 lab=lm2}
C {devices/lab_pin.sym} 380 800 0 0 {name=l58 lab=vbn}
C {devices/lab_pin.sym} 420 830 0 1 {name=l59 lab=n2}
C {devices/lab_pin.sym} 420 800 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 920 0 0 {name=MLS2 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 890 0 1 {name=l61 lab=n3}
C {devices/lab_pin.sym} 380 920 0 0 {name=l62 lab=vbn}
C {devices/lab_pin.sym} 420 950 0 1 {name=l63 lab=n2}
C {devices/lab_pin.sym} 420 920 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=MLB3 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 670 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 580 700 0 0 {name=l66 lab=vbn}
C {devices/lab_pin.sym} 620 730 0 1 {name=l67 lab=lm3}
C {devices/lab_pin.sym} 620 700 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MLA3 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 770 0 1 {name=l69 lab=lm3}
C {devices/lab_pin.sym} 580 800 0 0 {name=l70 lab=vbn}
C {devices/lab_pin.sym} 620 830 0 1 {name=l71 lab=n3}
C {devices/lab_pin.sym} 620 800 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 920 0 0 {name=MLS3 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 890 0 1 {name=l73 lab=n4}
C {devices/lab_pin.sym} 580 920 0 0 {name=l74 lab=vbn}
C {devices/lab_pin.sym} 620 950 0 1 {name=l75 lab=n3}
C {devices/lab_pin.sym} 620 920 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=MLB4 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 670 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 780 700 0 0 {name=l78 lab=vbn}
C {devices/lab_pin.sym} 820 730 0 1 {name=l79 lab=lm4}
C {devices/lab_pin.sym} 820 700 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MLA4 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 770 0 1 {name=l81 lab=lm4}
C {devices/lab_pin.sym} 780 800 0 0 {name=l82 lab=vbn}
C {devices/lab_pin.sym} 820 830 0 1 {name=l83 lab=n4}
C {devices/lab_pin.sym} 820 800 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 920 0 0 {name=MLS4 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 890 0 1 {name=l85 lab=n5}
C {devices/lab_pin.sym} 780 920 0 0 {name=l86 lab=vbn}
C {devices/lab_pin.sym} 820 950 0 1 {name=l87 lab=n4}
C {devices/lab_pin.sym} 820 920 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=MLB5 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 670 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 980 700 0 0 {name=l90 lab=vbn}
C {devices/lab_pin.sym} 1020 730 0 1 {name=l91 lab=lm5}
C {devices/lab_pin.sym} 1020 700 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MLA5 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l93 lab=lm5}
C {devices/lab_pin.sym} 980 800 0 0 {name=l94 lab=vbn}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l95 lab=n5}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 920 0 0 {name=MLS5 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 890 0 1 {name=l97 lab=n6}
C {devices/lab_pin.sym} 980 920 0 0 {name=l98 lab=vbn}
C {devices/lab_pin.sym} 1020 950 0 1 {name=l99 lab=n5}
C {devices/lab_pin.sym} 1020 920 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=MLB6 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l102 lab=vbn}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l103 lab=lm6}
C {devices/lab_pin.sym} 1220 700 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MLA6 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l105 lab=lm6}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l106 lab=vbn}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l107 lab=n6}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 920 0 0 {name=MLS6 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 890 0 1 {name=l109 lab=nh}
C {devices/lab_pin.sym} 1180 920 0 0 {name=l110 lab=vbn}
C {devices/lab_pin.sym} 1220 950 0 1 {name=l111 lab=n6}
C {devices/lab_pin.sym} 1220 920 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=MLB7 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 670 0 1 {name=l113 lab=th}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l114 lab=vbn}
C {devices/lab_pin.sym} 1420 730 0 1 {name=l115 lab=lmh}
C {devices/lab_pin.sym} 1420 700 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=MLA7 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l117 lab=lmh}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l118 lab=vbn}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l119 lab=nh}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 920 0 0 {name=MLS7 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 890 0 1 {name=l121 lab=n8}
C {devices/lab_pin.sym} 1380 920 0 0 {name=l122 lab=vbn}
C {devices/lab_pin.sym} 1420 950 0 1 {name=l123 lab=nh}
C {devices/lab_pin.sym} 1420 920 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=MLB8 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 670 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l126 lab=vbn}
C {devices/lab_pin.sym} 1620 730 0 1 {name=l127 lab=lm8}
C {devices/lab_pin.sym} 1620 700 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=MLA8 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l129 lab=lm8}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l130 lab=vbn}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l131 lab=n8}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 920 0 0 {name=MLS8 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 890 0 1 {name=l133 lab=n9}
C {devices/lab_pin.sym} 1580 920 0 0 {name=l134 lab=vbn}
C {devices/lab_pin.sym} 1620 950 0 1 {name=l135 lab=n8}
C {devices/lab_pin.sym} 1620 920 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 700 0 0 {name=MLB9 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l138 lab=vbn}
C {devices/lab_pin.sym} 1820 730 0 1 {name=l139 lab=lm9}
C {devices/lab_pin.sym} 1820 700 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=MLA9 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l141 lab=lm9}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l142 lab=vbn}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l143 lab=n9}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 920 0 0 {name=MLS9 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 890 0 1 {name=l145 lab=n10}
C {devices/lab_pin.sym} 1780 920 0 0 {name=l146 lab=vbn}
C {devices/lab_pin.sym} 1820 950 0 1 {name=l147 lab=n9}
C {devices/lab_pin.sym} 1820 920 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 700 0 0 {name=MLB10 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 670 0 1 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l150 lab=vbn}
C {devices/lab_pin.sym} 2020 730 0 1 {name=l151 lab=lm10}
C {devices/lab_pin.sym} 2020 700 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=MLA10 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l153 lab=lm10}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l154 lab=vbn}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l155 lab=n10}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 920 0 0 {name=MLS10 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 890 0 1 {name=l157 lab=n11}
C {devices/lab_pin.sym} 1980 920 0 0 {name=l158 lab=vbn}
C {devices/lab_pin.sym} 2020 950 0 1 {name=l159 lab=n10}
C {devices/lab_pin.sym} 2020 920 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 700 0 0 {name=MLB11 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 670 0 1 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 2180 700 0 0 {name=l162 lab=vbn}
C {devices/lab_pin.sym} 2220 730 0 1 {name=l163 lab=lm11}
C {devices/lab_pin.sym} 2220 700 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 800 0 0 {name=MLA11 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 770 0 1 {name=l165 lab=lm11}
C {devices/lab_pin.sym} 2180 800 0 0 {name=l166 lab=vbn}
C {devices/lab_pin.sym} 2220 830 0 1 {name=l167 lab=n11}
C {devices/lab_pin.sym} 2220 800 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 920 0 0 {name=MLS11 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 890 0 1 {name=l169 lab=n12}
C {devices/lab_pin.sym} 2180 920 0 0 {name=l170 lab=vbn}
C {devices/lab_pin.sym} 2220 950 0 1 {name=l171 lab=n11}
C {devices/lab_pin.sym} 2220 920 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 700 0 0 {name=MLB12 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 670 0 1 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 2380 700 0 0 {name=l174 lab=vbn}
C {devices/lab_pin.sym} 2420 730 0 1 {name=l175 lab=lm12}
C {devices/lab_pin.sym} 2420 700 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 800 0 0 {name=MLA12 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 770 0 1 {name=l177 lab=lm12}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l178 lab=vbn}
C {devices/lab_pin.sym} 2420 830 0 1 {name=l179 lab=n12}
C {devices/lab_pin.sym} 2420 800 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 920 0 0 {name=MLS12 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 890 0 1 {name=l181 lab=n13}
C {devices/lab_pin.sym} 2380 920 0 0 {name=l182 lab=vbn}
C {devices/lab_pin.sym} 2420 950 0 1 {name=l183 lab=n12}
C {devices/lab_pin.sym} 2420 920 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 700 0 0 {name=MLB13 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 670 0 1 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 2580 700 0 0 {name=l186 lab=vbn}
C {devices/lab_pin.sym} 2620 730 0 1 {name=l187 lab=lm13}
C {devices/lab_pin.sym} 2620 700 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 800 0 0 {name=MLA13 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 770 0 1 {name=l189 lab=lm13}
C {devices/lab_pin.sym} 2580 800 0 0 {name=l190 lab=vbn}
C {devices/lab_pin.sym} 2620 830 0 1 {name=l191 lab=n13}
C {devices/lab_pin.sym} 2620 800 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 700 0 0 {name=MLBT L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 670 0 1 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 2980 700 0 0 {name=l194 lab=vbn}
C {devices/lab_pin.sym} 3020 730 0 1 {name=l195 lab=lmt}
C {devices/lab_pin.sym} 3020 700 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 800 0 0 {name=MLAT L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 770 0 1 {name=l197 lab=lmt}
C {devices/lab_pin.sym} 2980 800 0 0 {name=l198 lab=vbn}
C {devices/lab_pin.sym} 3020 830 0 1 {name=l199 lab=nl}
C {devices/lab_pin.sym} 3020 800 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 920 0 0 {name=MLS13 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 890 0 1 {name=l901 lab=nl}
C {devices/lab_pin.sym} 2580 920 0 0 {name=l902 lab=vbn}
C {devices/lab_pin.sym} 2620 950 0 1 {name=l903 lab=n13}
C {devices/lab_pin.sym} 2620 920 0 1 {name=l904 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 700 0 0 {name=MLB14 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 670 0 1 {name=l905 lab=tl}
C {devices/lab_pin.sym} 2780 700 0 0 {name=l906 lab=vbn}
C {devices/lab_pin.sym} 2820 730 0 1 {name=l907 lab=lml}
C {devices/lab_pin.sym} 2820 700 0 1 {name=l908 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 800 0 0 {name=MLA14 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 770 0 1 {name=l909 lab=lml}
C {devices/lab_pin.sym} 2780 800 0 0 {name=l910 lab=vbn}
C {devices/lab_pin.sym} 2820 830 0 1 {name=l911 lab=nl}
C {devices/lab_pin.sym} 2820 800 0 1 {name=l912 lab=vss}
T {termination} 3060 800 0 0 0.2 0.2 {}
T {every ladder device is the mirror unit sink, so the ladder draws exactly one unit current} 0 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1150 0 0 {name=MSH1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l201 lab=vres}
C {devices/lab_pin.sym} -20 1150 0 0 {name=l202 lab=hp_sel}
C {devices/lab_pin.sym} 20 1180 0 1 {name=l203 lab=th}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 1150 0 0 {name=MSH2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 270 1120 0 1 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 230 1150 0 0 {name=l206 lab=hp_b}
C {devices/lab_pin.sym} 270 1180 0 1 {name=l207 lab=th}
C {devices/lab_pin.sym} 270 1150 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 1150 0 0 {name=MSL1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 1120 0 1 {name=l209 lab=vres}
C {devices/lab_pin.sym} 480 1150 0 0 {name=l210 lab=hp_b}
C {devices/lab_pin.sym} 520 1180 0 1 {name=l211 lab=tl}
C {devices/lab_pin.sym} 520 1150 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 1150 0 0 {name=MSL2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 770 1120 0 1 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 730 1150 0 0 {name=l214 lab=hp_sel}
C {devices/lab_pin.sym} 770 1180 0 1 {name=l215 lab=tl}
C {devices/lab_pin.sym} 770 1150 0 1 {name=l216 lab=vss}
T {tap select, hp_sel high puts the high tap on vres} 0 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1110 0 0 {name=MIP L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 1080 0 1 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 980 1110 0 0 {name=l218 lab=hp_sel}
C {devices/lab_pin.sym} 1020 1140 0 1 {name=l219 lab=hp_b}
C {devices/lab_pin.sym} 1020 1110 0 1 {name=l220 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1190 0 0 {name=MIN L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 1160 0 1 {name=l221 lab=hp_b}
C {devices/lab_pin.sym} 980 1190 0 0 {name=l222 lab=hp_sel}
C {devices/lab_pin.sym} 1020 1220 0 1 {name=l223 lab=vss}
C {devices/lab_pin.sym} 1020 1190 0 1 {name=l224 lab=vss}
T {hp_sel inverter} 1160 1150 0 0 0.2 0.2 {}
T {L=0.5 switches, pA through them} 0 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1400 0 0 {name=MS L=1 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l225 lab=vres}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l226 lab=settle}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l227 lab=vgate}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l228 lab=vdd}
T {pass device, off while settle is high} 160 1380 0 0 0.2 0.2 {}
T {L=1 keeps its off leakage from vres low} 160 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1400 0 0 {name=MT1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 1370 0 1 {name=l229 lab=vgate}
C {devices/lab_pin.sym} 680 1400 0 0 {name=l230 lab=settle}
C {devices/lab_pin.sym} 720 1430 0 1 {name=l231 lab=tmid}
C {devices/lab_pin.sym} 720 1400 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 1500 0 0 {name=MT2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 1470 0 1 {name=l233 lab=tmid}
C {devices/lab_pin.sym} 680 1500 0 0 {name=l234 lab=settle}
C {devices/lab_pin.sym} 720 1530 0 1 {name=l235 lab=vss}
C {devices/lab_pin.sym} 720 1500 0 1 {name=l236 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 950 1400 0 0 {name=MT3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 970 1370 0 1 {name=l237 lab=vdd}
C {devices/lab_pin.sym} 930 1400 0 0 {name=l238 lab=settle}
C {devices/lab_pin.sym} 970 1430 0 1 {name=l239 lab=tmid}
C {devices/lab_pin.sym} 970 1400 0 1 {name=l240 lab=vdd}
T {vgate tie to vss. While settle is low tmid sits at vdd,} 1110 1380 0 0 0.2 0.2 {}
T {so MT1 sees a negative Vgs and draws no leakage from vres.} 1110 1400 0 0 0.2 0.2 {}
