v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=outp}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=vbp}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=vbn}
C {devices/opin.sym} -400 -220 0 0 {name=p7 lab=vcm_ref}
C {devices/opin.sym} -400 -190 0 0 {name=p8 lab=vsink}
T {CMFB: RESISTIVE AVERAGER, DIODE SENSING, REFERENCE ARM, PMOS-PAIR ERROR AMPLIFIER, vcm_ref DIVIDER} -400 -520 0 0 0.5 0.5 {}
T {raising the output common mode raises vsink, which pulls more current from the OTA} -400 -470 0 0 0.3 0.3 {}
T {vcm_ref DIVIDER} -310 -20 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -250 100 0 0 {name=MDIVT L=20 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -230 130 0 1 {name=l1 lab=vcm_ref}
C {devices/lab_pin.sym} -270 100 0 0 {name=l2 lab=vcm_ref}
C {devices/lab_pin.sym} -230 70 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -230 100 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -250 250 0 0 {name=MDIVB L=20 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -230 280 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} -270 250 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -230 220 0 1 {name=l7 lab=vcm_ref}
C {devices/lab_pin.sym} -230 250 0 1 {name=l8 lab=vcm_ref}
T {matched diodes, each in its own well,} -200 160 0 0 0.3 0.3 {}
T {0.20 uA at tt, 32 nA at ss_cold, 0.55 uA at ff_hot} -200 180 0 0 0.3 0.3 {}
T {SENSE AND REFERENCE} 190 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 250 -300 0 0 {name=RAVGP L=20000 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 -330 0 1 {name=l200 lab=outp}
C {devices/lab_pin.sym} 250 -270 0 1 {name=l201 lab=mid}
C {devices/lab_pin.sym} 230 -300 0 0 {name=l202 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 -300 0 0 {name=RAVGN L=20000 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -330 0 1 {name=l203 lab=outn}
C {devices/lab_pin.sym} 400 -270 0 1 {name=l204 lab=mid}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l205 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 -300 0 0 {name=MSEN[1:2] L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 570 -270 0 1 {name=l206 lab=sense}
C {devices/lab_pin.sym} 530 -300 0 0 {name=l207 lab=sense}
C {devices/lab_pin.sym} 570 -330 0 1 {name=l208 lab=mid}
C {devices/lab_pin.sym} 570 -300 0 1 {name=l209 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 -150 0 0 {name=CSENP model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 350 -180 0 1 {name=l210 lab=sense}
C {devices/lab_pin.sym} 350 -120 0 1 {name=l211 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -150 0 0 {name=CSENN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -180 0 1 {name=l212 lab=sense}
C {devices/lab_pin.sym} 600 -120 0 1 {name=l213 lab=outn}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 -300 0 0 {name=RREF L=20000 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -330 0 1 {name=l214 lab=vcm_ref}
C {devices/lab_pin.sym} 800 -270 0 1 {name=l215 lab=refmid}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l216 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 950 -300 0 0 {name=MREF L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 970 -270 0 1 {name=l217 lab=refarm}
C {devices/lab_pin.sym} 930 -300 0 0 {name=l218 lab=refarm}
C {devices/lab_pin.sym} 970 -330 0 1 {name=l219 lab=refmid}
C {devices/lab_pin.sym} 970 -300 0 1 {name=l220 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 -150 0 0 {name=CREF1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 950 -180 0 1 {name=l221 lab=refarm}
C {devices/lab_pin.sym} 950 -120 0 1 {name=l222 lab=vcm_ref}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -150 0 0 {name=CREF2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -180 0 1 {name=l223 lab=refarm}
C {devices/lab_pin.sym} 1100 -120 0 1 {name=l224 lab=vcm_ref}
T {twins of the sense capacitors} 950 -90 0 0 0.3 0.3 {}
T {SUB-nA SINKS} 190 0 0 0 0.4 0.4 {}
T {20 parallel units at 2.5 nA each, copied by stacks of 10 units} 190 30 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 50 100 0 0 {name=MBIASS1 L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 70 130 0 1 {name=l29 lab=nbias_source1}
C {devices/lab_pin.sym} 30 100 0 0 {name=l30 lab=vbp}
C {devices/lab_pin.sym} 70 70 0 1 {name=l31 lab=nbias}
C {devices/lab_pin.sym} 70 100 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 50 200 0 0 {name=MBIASS2 L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 70 230 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 30 200 0 0 {name=l34 lab=vbp}
C {devices/lab_pin.sym} 70 170 0 1 {name=l35 lab=nbias_source1}
C {devices/lab_pin.sym} 70 200 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 50 350 0 0 {name=MBIAS[1:20] L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 70 320 0 1 {name=l37 lab=nbias}
C {devices/lab_pin.sym} 30 350 0 0 {name=l38 lab=nbias}
C {devices/lab_pin.sym} 70 380 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 70 350 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 350 100 0 0 {name=MSINKA1 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 370 70 0 1 {name=l41 lab=sense}
C {devices/lab_pin.sym} 330 100 0 0 {name=l42 lab=nbias}
C {devices/lab_pin.sym} 370 130 0 1 {name=l43 lab=sinka1}
C {devices/lab_pin.sym} 370 100 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 350 200 0 0 {name=MSINKA2 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 370 170 0 1 {name=l45 lab=sinka1}
C {devices/lab_pin.sym} 330 200 0 0 {name=l46 lab=nbias}
C {devices/lab_pin.sym} 370 230 0 1 {name=l47 lab=sinka2}
C {devices/lab_pin.sym} 370 200 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 350 300 0 0 {name=MSINKA3 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 370 270 0 1 {name=l49 lab=sinka2}
C {devices/lab_pin.sym} 330 300 0 0 {name=l50 lab=nbias}
C {devices/lab_pin.sym} 370 330 0 1 {name=l51 lab=sinka3}
C {devices/lab_pin.sym} 370 300 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 350 400 0 0 {name=MSINKA4 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 370 370 0 1 {name=l53 lab=sinka3}
C {devices/lab_pin.sym} 330 400 0 0 {name=l54 lab=nbias}
C {devices/lab_pin.sym} 370 430 0 1 {name=l55 lab=sinka4}
C {devices/lab_pin.sym} 370 400 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 350 500 0 0 {name=MSINKA5 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 370 470 0 1 {name=l57 lab=sinka4}
C {devices/lab_pin.sym} 330 500 0 0 {name=l58 lab=nbias}
C {devices/lab_pin.sym} 370 530 0 1 {name=l59 lab=sinka5}
C {devices/lab_pin.sym} 370 500 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 350 600 0 0 {name=MSINKA6 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 370 570 0 1 {name=l61 lab=sinka5}
C {devices/lab_pin.sym} 330 600 0 0 {name=l62 lab=nbias}
C {devices/lab_pin.sym} 370 630 0 1 {name=l63 lab=sinka6}
C {devices/lab_pin.sym} 370 600 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 350 700 0 0 {name=MSINKA7 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 370 670 0 1 {name=l65 lab=sinka6}
C {devices/lab_pin.sym} 330 700 0 0 {name=l66 lab=nbias}
C {devices/lab_pin.sym} 370 730 0 1 {name=l67 lab=sinka7}
C {devices/lab_pin.sym} 370 700 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 350 800 0 0 {name=MSINKA8 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 370 770 0 1 {name=l69 lab=sinka7}
C {devices/lab_pin.sym} 330 800 0 0 {name=l70 lab=nbias}
C {devices/lab_pin.sym} 370 830 0 1 {name=l71 lab=sinka8}
C {devices/lab_pin.sym} 370 800 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 350 900 0 0 {name=MSINKA9 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 370 870 0 1 {name=l73 lab=sinka8}
C {devices/lab_pin.sym} 330 900 0 0 {name=l74 lab=nbias}
C {devices/lab_pin.sym} 370 930 0 1 {name=l75 lab=sinka9}
C {devices/lab_pin.sym} 370 900 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 350 1000 0 0 {name=MSINKA10 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 370 970 0 1 {name=l77 lab=sinka9}
C {devices/lab_pin.sym} 330 1000 0 0 {name=l78 lab=nbias}
C {devices/lab_pin.sym} 370 1030 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 370 1000 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MSINKB1 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 70 0 1 {name=l81 lab=sense}
C {devices/lab_pin.sym} 580 100 0 0 {name=l82 lab=nbias}
C {devices/lab_pin.sym} 620 130 0 1 {name=l83 lab=sinkb1}
C {devices/lab_pin.sym} 620 100 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MSINKB2 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 170 0 1 {name=l85 lab=sinkb1}
C {devices/lab_pin.sym} 580 200 0 0 {name=l86 lab=nbias}
C {devices/lab_pin.sym} 620 230 0 1 {name=l87 lab=sinkb2}
C {devices/lab_pin.sym} 620 200 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MSINKB3 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 270 0 1 {name=l89 lab=sinkb2}
C {devices/lab_pin.sym} 580 300 0 0 {name=l90 lab=nbias}
C {devices/lab_pin.sym} 620 330 0 1 {name=l91 lab=sinkb3}
C {devices/lab_pin.sym} 620 300 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MSINKB4 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 370 0 1 {name=l93 lab=sinkb3}
C {devices/lab_pin.sym} 580 400 0 0 {name=l94 lab=nbias}
C {devices/lab_pin.sym} 620 430 0 1 {name=l95 lab=sinkb4}
C {devices/lab_pin.sym} 620 400 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MSINKB5 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 470 0 1 {name=l97 lab=sinkb4}
C {devices/lab_pin.sym} 580 500 0 0 {name=l98 lab=nbias}
C {devices/lab_pin.sym} 620 530 0 1 {name=l99 lab=sinkb5}
C {devices/lab_pin.sym} 620 500 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MSINKB6 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 570 0 1 {name=l101 lab=sinkb5}
C {devices/lab_pin.sym} 580 600 0 0 {name=l102 lab=nbias}
C {devices/lab_pin.sym} 620 630 0 1 {name=l103 lab=sinkb6}
C {devices/lab_pin.sym} 620 600 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=MSINKB7 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 670 0 1 {name=l105 lab=sinkb6}
C {devices/lab_pin.sym} 580 700 0 0 {name=l106 lab=nbias}
C {devices/lab_pin.sym} 620 730 0 1 {name=l107 lab=sinkb7}
C {devices/lab_pin.sym} 620 700 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MSINKB8 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 770 0 1 {name=l109 lab=sinkb7}
C {devices/lab_pin.sym} 580 800 0 0 {name=l110 lab=nbias}
C {devices/lab_pin.sym} 620 830 0 1 {name=l111 lab=sinkb8}
C {devices/lab_pin.sym} 620 800 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=MSINKB9 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 870 0 1 {name=l113 lab=sinkb8}
C {devices/lab_pin.sym} 580 900 0 0 {name=l114 lab=nbias}
C {devices/lab_pin.sym} 620 930 0 1 {name=l115 lab=sinkb9}
C {devices/lab_pin.sym} 620 900 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MSINKB10 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 970 0 1 {name=l117 lab=sinkb9}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l118 lab=nbias}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 850 100 0 0 {name=MSINKR1 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 870 70 0 1 {name=l121 lab=refarm}
C {devices/lab_pin.sym} 830 100 0 0 {name=l122 lab=nbias}
C {devices/lab_pin.sym} 870 130 0 1 {name=l123 lab=sinkr1}
C {devices/lab_pin.sym} 870 100 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 850 200 0 0 {name=MSINKR2 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 870 170 0 1 {name=l125 lab=sinkr1}
C {devices/lab_pin.sym} 830 200 0 0 {name=l126 lab=nbias}
C {devices/lab_pin.sym} 870 230 0 1 {name=l127 lab=sinkr2}
C {devices/lab_pin.sym} 870 200 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 850 300 0 0 {name=MSINKR3 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 870 270 0 1 {name=l129 lab=sinkr2}
C {devices/lab_pin.sym} 830 300 0 0 {name=l130 lab=nbias}
C {devices/lab_pin.sym} 870 330 0 1 {name=l131 lab=sinkr3}
C {devices/lab_pin.sym} 870 300 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 850 400 0 0 {name=MSINKR4 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 870 370 0 1 {name=l133 lab=sinkr3}
C {devices/lab_pin.sym} 830 400 0 0 {name=l134 lab=nbias}
C {devices/lab_pin.sym} 870 430 0 1 {name=l135 lab=sinkr4}
C {devices/lab_pin.sym} 870 400 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 850 500 0 0 {name=MSINKR5 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 870 470 0 1 {name=l137 lab=sinkr4}
C {devices/lab_pin.sym} 830 500 0 0 {name=l138 lab=nbias}
C {devices/lab_pin.sym} 870 530 0 1 {name=l139 lab=sinkr5}
C {devices/lab_pin.sym} 870 500 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 850 600 0 0 {name=MSINKR6 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 870 570 0 1 {name=l141 lab=sinkr5}
C {devices/lab_pin.sym} 830 600 0 0 {name=l142 lab=nbias}
C {devices/lab_pin.sym} 870 630 0 1 {name=l143 lab=sinkr6}
C {devices/lab_pin.sym} 870 600 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 850 700 0 0 {name=MSINKR7 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 870 670 0 1 {name=l145 lab=sinkr6}
C {devices/lab_pin.sym} 830 700 0 0 {name=l146 lab=nbias}
C {devices/lab_pin.sym} 870 730 0 1 {name=l147 lab=sinkr7}
C {devices/lab_pin.sym} 870 700 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 850 800 0 0 {name=MSINKR8 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 870 770 0 1 {name=l149 lab=sinkr7}
C {devices/lab_pin.sym} 830 800 0 0 {name=l150 lab=nbias}
C {devices/lab_pin.sym} 870 830 0 1 {name=l151 lab=sinkr8}
C {devices/lab_pin.sym} 870 800 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 850 900 0 0 {name=MSINKR9 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 870 870 0 1 {name=l153 lab=sinkr8}
C {devices/lab_pin.sym} 830 900 0 0 {name=l154 lab=nbias}
C {devices/lab_pin.sym} 870 930 0 1 {name=l155 lab=sinkr9}
C {devices/lab_pin.sym} 870 900 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 850 1000 0 0 {name=MSINKR10 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 870 970 0 1 {name=l157 lab=sinkr9}
C {devices/lab_pin.sym} 830 1000 0 0 {name=l158 lab=nbias}
C {devices/lab_pin.sym} 870 1030 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 870 1000 0 1 {name=l160 lab=vss}
T {ERROR AMPLIFIER} 1340 -420 0 0 0.4 0.4 {}
T {MTAILQ and MCASA/MCASR copy the OTA pair's source and the sinks' drain,} 1340 -390 0 0 0.3 0.3 {}
T {so the tail and sink units work at the same Vds as those in bear_ota} 1340 -370 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1550 -300 0 0 {name=MTAIL[1:2] L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1570 -270 0 1 {name=l161 lab=tailrep}
C {devices/lab_pin.sym} 1530 -300 0 0 {name=l162 lab=vbp}
C {devices/lab_pin.sym} 1570 -330 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 1570 -300 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1550 -150 0 0 {name=MTAILQ L=2 W=41 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1570 -120 0 1 {name=l165 lab=tail}
C {devices/lab_pin.sym} 1530 -150 0 0 {name=l166 lab=vcm_ref}
C {devices/lab_pin.sym} 1570 -180 0 1 {name=l167 lab=tailrep}
C {devices/lab_pin.sym} 1570 -150 0 1 {name=l168 lab=vdd}
T {0.8 of the OTA pair's density (0.2 uA in 41 um, 1 uA a side in 164 um)} 1600 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=MERRS L=5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l169 lab=dummy}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l170 lab=sense}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l171 lab=tail}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 0 0 0 {name=MERRR L=5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l173 lab=vsink}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l174 lab=refarm}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l175 lab=tail}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l176 lab=vdd}
T {10 um2 a side for offset} 1750 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 150 0 0 {name=MCASA L=1.2 W=34 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l177 lab=dummy}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l178 lab=vcm_ref}
C {devices/lab_pin.sym} 1420 180 0 1 {name=l179 lab=qdummy}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 150 0 0 {name=MCASR L=1.2 W=34 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 120 0 1 {name=l181 lab=vsink}
C {devices/lab_pin.sym} 1680 150 0 0 {name=l182 lab=vcm_ref}
C {devices/lab_pin.sym} 1720 180 0 1 {name=l183 lab=qsink}
C {devices/lab_pin.sym} 1720 150 0 1 {name=l184 lab=vss}
T {OTA pair density at 100 nA} 1750 130 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MLOADA L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l185 lab=qdummy}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l186 lab=dummy}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=MLOADR L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 270 0 1 {name=l189 lab=qsink}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l190 lab=vsink}
C {devices/lab_pin.sym} 1720 330 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 1720 300 0 1 {name=l192 lab=vss}
T {vsink master, one unit against 20 in the OTA} 1750 330 0 0 0.3 0.3 {}
T {mid is the outputs' mean less one unit's drop at 0.28 nA, and refarm's diode sees vcm_ref less the same drop} 190 -390 0 0 0.3 0.3 {}
T {114 MOhm each (one serpentine of 100 runs of 200 um), about 8.8 nS on each output} 190 -230 0 0 0.3 0.3 {}
T {linear: CM within 0.15 mV of rest out to 0.45 V a side, where the OTA compresses first} 190 -210 0 0 0.3 0.3 {}
T {two units of MREF's size, so both stacks run at its density} 520 -360 0 0 0.3 0.3 {}
T {two units, not nf=2, which ngspice gives 1.4 mV less Vsg at ss_cold} 520 -340 0 0 0.3 0.3 {}
T {one unit, one stack: its drop matches the averager's (42 mV at tt)} 770 -360 0 0 0.3 0.3 {}
T {systematic error, output CM less vcm_ref: -1.0 mV at ss_cold, within 0.3 mV elsewhere} 770 -400 0 0 0.3 0.3 {}
T {sense capacitors reach sense directly. Across the resistors, the 2.7 pF that the kit puts on mid} 190 -60 0 0 0.3 0.3 {}
T {and the diode's pole cut the CM loop to 28 kHz and 46 deg. Here it crosses at 61 to 75 kHz with 83 to 85 deg} 190 -40 0 0 0.3 0.3 {}
T {KIT RESISTOR} 190 1100 0 0 0.4 0.4 {}
T {res_xhigh_po is a behavioural resistor in ngspice. It makes 0.14 % of its 4kTR noise voltage in .noise} 190 1130 0 0 0.3 0.3 {}
T {(blk_cmfb rn_noise_ratio) and has no temperature coefficient. The missing noise is 1.2e-14 A/rtHz} 190 1150 0 0 0.3 0.3 {}
T {a leg at the outputs, under 0.5 nV/rtHz at the OTA input. The operating point was checked at the} 190 1170 0 0 0.3 0.3 {}
T {five corners at 1.4 V and their own supply: equal drops of 35 to 50 mV on both arms, no false point.} 190 1190 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -560 0 0 {name=MCLAMPM L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 -590 0 1 {name=l230 lab=mid}
C {devices/lab_pin.sym} 1080 -560 0 0 {name=l231 lab=vss}
C {devices/lab_pin.sym} 1120 -530 0 1 {name=l232 lab=vss}
C {devices/lab_pin.sym} 1120 -560 0 1 {name=l233 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -560 0 0 {name=MCLAMPR L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1270 -590 0 1 {name=l234 lab=refmid}
C {devices/lab_pin.sym} 1230 -560 0 0 {name=l235 lab=vss}
C {devices/lab_pin.sym} 1270 -530 0 1 {name=l236 lab=vss}
C {devices/lab_pin.sym} 1270 -560 0 1 {name=l237 lab=vss}
T {off junction clamps on mid and refmid, 2/4 like the sinks. The kit's xhigh poly model turns negative} 190 -640 0 0 0.3 0.3 {}
T {above 1000 V across it, and without a junction to vss ngspice found mid at -82 kV in 15 of 200} 190 -620 0 0 0.3 0.3 {}
T {channel mismatch runs. Their leakage moves the output CM by at most 0.12 mV (ff_hot).} 190 -600 0 0 0.3 0.3 {}
