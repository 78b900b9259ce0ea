v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=xp}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=xn}
C {devices/opin.sym} -400 -280 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 -250 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -400 -220 0 0 {name=p7 lab=vbp}
C {devices/ipin.sym} -400 -190 0 0 {name=p8 lab=vbn}
C {devices/ipin.sym} -400 -160 0 0 {name=p9 lab=vcm_ref}
C {devices/ipin.sym} -400 -130 0 0 {name=p10 lab=vsink}
T {CURRENT-REUSE OTA, CASCODED, PMOS TAIL, NMOS SINKS ON vsink} -400 -520 0 0 0.5 0.5 {}
T {one branch a side, both pairs gated by the same input, each side inverting (xp to outn, xn to outp)} -400 -470 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -300 0 0 {name=MTAIL[1:20] L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l1 lab=psource}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l4 lab=vdd}
T {20 bias units, 2.0 uA} 140 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=MPP L=2 W=164 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l5 lab=pdrain_p}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l6 lab=xp}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l7 lab=psource}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -150 0 0 {name=MPN L=2 W=164 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l9 lab=pdrain_n}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l10 lab=xn}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l11 lab=psource}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l12 lab=vdd}
T {W/L 82, gm/Id 19.9 of a 28.7 /V plateau at tt, wells on vdd} 360 -200 0 0 0.3 0.3 {}
T {Vsg 0.25 V at fs, 1.4 V, 70 C covers its own Vds and the cascode's, so no wider} 360 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPCP L=8 W=360 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l13 lab=outn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l14 lab=pcasc}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l15 lab=pdrain_p}
C {devices/lab_pin.sym} 20 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MPCN L=8 W=360 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 30 0 1 {name=l17 lab=outp}
C {devices/lab_pin.sym} 280 0 0 0 {name=l18 lab=pcasc}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l19 lab=pdrain_n}
C {devices/lab_pin.sym} 320 0 0 1 {name=l20 lab=vdd}
T {L 8 for output resistance at 0.13 V (fs, 1.4 V, 70 C); W/L 45 keeps the density that sets pcasc} 360 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MNCP L=1.2 W=340 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 120 0 1 {name=l21 lab=outn}
C {devices/lab_pin.sym} -20 150 0 0 {name=l22 lab=ncasc}
C {devices/lab_pin.sym} 20 180 0 1 {name=l23 lab=ndrain_p}
C {devices/lab_pin.sym} 20 150 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=MNCN L=1.2 W=340 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 120 0 1 {name=l25 lab=outp}
C {devices/lab_pin.sym} 280 150 0 0 {name=l26 lab=ncasc}
C {devices/lab_pin.sym} 320 180 0 1 {name=l27 lab=ndrain_n}
C {devices/lab_pin.sym} 320 150 0 1 {name=l28 lab=vss}
T {W/L of the pair at L 1.2, so the bias shift carries over} 360 130 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNP L=1.6 W=453 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 1 {name=l29 lab=ndrain_p}
C {devices/lab_pin.sym} -20 300 0 0 {name=l30 lab=xp}
C {devices/lab_pin.sym} 20 330 0 1 {name=l31 lab=nsource}
C {devices/lab_pin.sym} 20 300 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MNN L=1.6 W=453 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 270 0 1 {name=l33 lab=ndrain_n}
C {devices/lab_pin.sym} 280 300 0 0 {name=l34 lab=xn}
C {devices/lab_pin.sym} 320 330 0 1 {name=l35 lab=nsource}
C {devices/lab_pin.sym} 320 300 0 1 {name=l36 lab=vss}
T {725 um2 for flicker, the most that keeps (Cin + Cf + Cp)/Cin under 1.2} 360 280 0 0 0.3 0.3 {}
T {W/L 283 as before, so Vgs and the inversion level hold} 360 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 450 0 0 {name=MSINK[1:20] L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 420 0 1 {name=l37 lab=nsource}
C {devices/lab_pin.sym} 80 450 0 0 {name=l38 lab=vsink}
C {devices/lab_pin.sym} 120 480 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 120 450 0 1 {name=l40 lab=vss}
T {20 units, gates from bear_cmfb} 140 480 0 0 0.3 0.3 {}
T {CASCODE GATE BIAS, 0.2 uA FROM vdd IN ALL} 840 -470 0 0 0.4 0.4 {}
T {PMOS CASCODE GATE} 840 -420 0 0 0.4 0.4 {}
T {pshift sits one replica Vsg above vcm_ref, and the diode stack at} 840 -390 0 0 0.3 0.3 {}
T {16 times the density of the follower sets pcasc about 2.8 n Ut below it} 840 -370 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -300 0 0 {name=MPBS L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l41 lab=pshift}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l42 lab=vbp}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -150 0 0 {name=MPBF[1:4] L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -120 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 880 -150 0 0 {name=l46 lab=vcm_ref}
C {devices/lab_pin.sym} 920 -180 0 1 {name=l47 lab=pshift}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l48 lab=pshift}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1150 -150 0 0 {name=MPBD1 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1170 -120 0 1 {name=l49 lab=pdiode1}
C {devices/lab_pin.sym} 1130 -150 0 0 {name=l50 lab=pcasc}
C {devices/lab_pin.sym} 1170 -180 0 1 {name=l51 lab=pshift}
C {devices/lab_pin.sym} 1170 -150 0 1 {name=l52 lab=pshift}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1150 -50 0 0 {name=MPBD2 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1170 -20 0 1 {name=l53 lab=pdiode2}
C {devices/lab_pin.sym} 1130 -50 0 0 {name=l54 lab=pcasc}
C {devices/lab_pin.sym} 1170 -80 0 1 {name=l55 lab=pdiode1}
C {devices/lab_pin.sym} 1170 -50 0 1 {name=l56 lab=pshift}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1150 50 0 0 {name=MPBD3 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1170 80 0 1 {name=l57 lab=pdiode3}
C {devices/lab_pin.sym} 1130 50 0 0 {name=l58 lab=pcasc}
C {devices/lab_pin.sym} 1170 20 0 1 {name=l59 lab=pdiode2}
C {devices/lab_pin.sym} 1170 50 0 1 {name=l60 lab=pshift}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1150 150 0 0 {name=MPBD4 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1170 180 0 1 {name=l61 lab=pcasc}
C {devices/lab_pin.sym} 1130 150 0 0 {name=l62 lab=pcasc}
C {devices/lab_pin.sym} 1170 120 0 1 {name=l63 lab=pdiode3}
C {devices/lab_pin.sym} 1170 150 0 1 {name=l64 lab=pshift}
C {sky130_fd_pr/nfet_01v8.sym} 1150 350 0 0 {name=MPBK1 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1170 320 0 1 {name=l65 lab=pcasc}
C {devices/lab_pin.sym} 1130 350 0 0 {name=l66 lab=vbn}
C {devices/lab_pin.sym} 1170 380 0 1 {name=l67 lab=psink1}
C {devices/lab_pin.sym} 1170 350 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1150 450 0 0 {name=MPBK2 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1170 420 0 1 {name=l69 lab=psink1}
C {devices/lab_pin.sym} 1130 450 0 0 {name=l70 lab=vbn}
C {devices/lab_pin.sym} 1170 480 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1170 450 0 1 {name=l72 lab=vss}
T {two units in series, about 50 nA} 1200 380 0 0 0.3 0.3 {}
T {NMOS CASCODE GATE} 1440 -420 0 0 0.4 0.4 {}
T {mirror image of the PMOS side, ratio 64} 1440 -390 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1750 -300 0 0 {name=MNBK1 L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1770 -270 0 1 {name=l73 lab=nsource_bias1}
C {devices/lab_pin.sym} 1730 -300 0 0 {name=l74 lab=vbp}
C {devices/lab_pin.sym} 1770 -330 0 1 {name=l75 lab=ncasc}
C {devices/lab_pin.sym} 1770 -300 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1750 -200 0 0 {name=MNBK2 L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1770 -170 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1730 -200 0 0 {name=l78 lab=vbp}
C {devices/lab_pin.sym} 1770 -230 0 1 {name=l79 lab=nsource_bias1}
C {devices/lab_pin.sym} 1770 -200 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1750 -100 0 0 {name=MNBD1 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1770 -130 0 1 {name=l81 lab=ncasc}
C {devices/lab_pin.sym} 1730 -100 0 0 {name=l82 lab=ncasc}
C {devices/lab_pin.sym} 1770 -70 0 1 {name=l83 lab=ndiode1}
C {devices/lab_pin.sym} 1770 -100 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1750 0 0 0 {name=MNBD2 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1770 -30 0 1 {name=l85 lab=ndiode1}
C {devices/lab_pin.sym} 1730 0 0 0 {name=l86 lab=ncasc}
C {devices/lab_pin.sym} 1770 30 0 1 {name=l87 lab=ndiode2}
C {devices/lab_pin.sym} 1770 0 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1750 100 0 0 {name=MNBD3 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1770 70 0 1 {name=l89 lab=ndiode2}
C {devices/lab_pin.sym} 1730 100 0 0 {name=l90 lab=ncasc}
C {devices/lab_pin.sym} 1770 130 0 1 {name=l91 lab=ndiode3}
C {devices/lab_pin.sym} 1770 100 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1750 200 0 0 {name=MNBD4 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1770 170 0 1 {name=l93 lab=ndiode3}
C {devices/lab_pin.sym} 1730 200 0 0 {name=l94 lab=ncasc}
C {devices/lab_pin.sym} 1770 230 0 1 {name=l95 lab=ndiode4}
C {devices/lab_pin.sym} 1770 200 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1750 300 0 0 {name=MNBD5 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1770 270 0 1 {name=l97 lab=ndiode4}
C {devices/lab_pin.sym} 1730 300 0 0 {name=l98 lab=ncasc}
C {devices/lab_pin.sym} 1770 330 0 1 {name=l99 lab=ndiode5}
C {devices/lab_pin.sym} 1770 300 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1750 400 0 0 {name=MNBD6 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1770 370 0 1 {name=l101 lab=ndiode5}
C {devices/lab_pin.sym} 1730 400 0 0 {name=l102 lab=ncasc}
C {devices/lab_pin.sym} 1770 430 0 1 {name=l103 lab=ndiode6}
C {devices/lab_pin.sym} 1770 400 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1750 500 0 0 {name=MNBD7 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1770 470 0 1 {name=l105 lab=ndiode6}
C {devices/lab_pin.sym} 1730 500 0 0 {name=l106 lab=ncasc}
C {devices/lab_pin.sym} 1770 530 0 1 {name=l107 lab=ndiode7}
C {devices/lab_pin.sym} 1770 500 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1750 600 0 0 {name=MNBD8 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1770 570 0 1 {name=l109 lab=ndiode7}
C {devices/lab_pin.sym} 1730 600 0 0 {name=l110 lab=ncasc}
C {devices/lab_pin.sym} 1770 630 0 1 {name=l111 lab=nshift}
C {devices/lab_pin.sym} 1770 600 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MNBF[1:8] L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l114 lab=vcm_ref}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l115 lab=nshift}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 450 0 0 {name=MNBS L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 420 0 1 {name=l117 lab=nshift}
C {devices/lab_pin.sym} 1480 450 0 0 {name=l118 lab=vbn}
C {devices/lab_pin.sym} 1520 480 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l120 lab=vss}
