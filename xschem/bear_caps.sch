v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=xp}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=xn}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=outp}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=outn}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=vss}
T {Cin/Cf unit array, cap_mim_m3_1 W=10 L=10 (about 0.2 pF). Cin is 100 units and Cf 2 units a side, Cin/Cf = 50.} -400 -600 0 0 0.3 0.3 {}
T {Top plate (c0) of every active unit on xp or xn, so each bottom-plate parasitic sits on inp, inn, outp or outn.} -400 -560 0 0 0.2 0.2 {}
T {Layout (layout/bear_caps.tcl), common centroid on 12 by 24 unit cells: Cin+ and Cin- in a checkerboard of 10 by 20,} -400 -530 0 0 0.2 0.2 {}
T {the two centre columns hold the cross-coupled Cf quad and 16 dummies, and a ring of 68 dummies goes outside.} -400 -505 0 0 0.2 0.2 {}
T {204 active units and 84 dummies in all.} -400 -480 0 0 0.2 0.2 {}
T {CIN} 0 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -340 0 0 {name=CINP[1:100] model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -370 0 1 {name=l1 lab=xp}
C {devices/lab_pin.sym} 0 -310 0 1 {name=l2 lab=inp}
T {Cin+, 100 units} 40 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 -340 0 0 {name=CINN[1:100] model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 -370 0 1 {name=l3 lab=xn}
C {devices/lab_pin.sym} 250 -310 0 1 {name=l4 lab=inn}
T {Cin-, 100 units} 290 -350 0 0 0.15 0.15 {}
T {CF} 500 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -340 0 0 {name=CFP[1:2] model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -370 0 1 {name=l5 lab=xp}
C {devices/lab_pin.sym} 500 -310 0 1 {name=l6 lab=outn}
T {Cf+, 2 units} 540 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 -340 0 0 {name=CFN[1:2] model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 750 -370 0 1 {name=l7 lab=xn}
C {devices/lab_pin.sym} 750 -310 0 1 {name=l8 lab=outp}
T {Cf-, 2 units} 790 -350 0 0 0.15 0.15 {}
T {DUMMIES} 0 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -120 0 0 {name=CDUM[1:84] model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -150 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 0 -90 0 1 {name=l10 lab=vss}
T {ring and centre dummies, both plates on vss} 40 -130 0 0 0.15 0.15 {}
