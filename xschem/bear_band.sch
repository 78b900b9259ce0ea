v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=outn}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=vss}
T {Band-limiting capacitors, cap_mim_m3_1 W=20 L=20 (about 0.81 pF), 9 units a side (7.3 pF nominal).} -400 -600 0 0 0.3 0.3 {}
T {Top plate (c0) on outp or outn, bottom plate on vss.} -400 -560 0 0 0.2 0.2 {}
T {Layout (layout/bear_band.tcl): 3 rows by 6 columns of active units, outp and outn placed point-symmetric about the centre,} -400 -530 0 0 0.2 0.2 {}
T {inside a ring of 22 narrow dummies (8 um deep) with both plates on vss.} -400 -505 0 0 0.2 0.2 {}
T {BAND} 0 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -340 0 0 {name=CBANDP[1:9] model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -370 0 1 {name=l1 lab=outp}
C {devices/lab_pin.sym} 0 -310 0 1 {name=l2 lab=vss}
T {outp side, 9 units} 40 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 -340 0 0 {name=CBANDN[1:9] model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 -370 0 1 {name=l3 lab=outn}
C {devices/lab_pin.sym} 250 -310 0 1 {name=l4 lab=vss}
T {outn side, 9 units} 290 -350 0 0 0.15 0.15 {}
T {DUMMIES} 0 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -120 0 0 {name=CDUMROW[1:12] model=cap_mim_m3_1 W=20 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -150 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 0 -90 0 1 {name=l6 lab=vss}
T {bottom and top rows} 40 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 -120 0 0 {name=CDUMCOL[1:6] model=cap_mim_m3_1 W=8 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 -150 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 250 -90 0 1 {name=l8 lab=vss}
T {west and east columns} 290 -130 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -120 0 0 {name=CDUMCORNER[1:4] model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -150 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 500 -90 0 1 {name=l10 lab=vss}
T {corners} 540 -130 0 0 0.15 0.15 {}
