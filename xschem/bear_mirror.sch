v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=iref}
C {devices/opin.sym} -400 -310 0 0 {name=p4 lab=vbp}
C {devices/opin.sym} -400 -280 0 0 {name=p5 lab=vbn}
T {Cascoded bias mirror. Wide-swing NMOS input on iref and wide-swing PMOS diode on vbp.} -400 -560 0 0 0.3 0.3 {}
T {The cascode gates vcn and vcp come from two diode stacks fed by unit copies of the input,} -400 -525 0 0 0.2 0.2 {}
T {so every branch current follows iref and no cascode bias has a second stable state.} -400 -500 0 0 0.2 0.2 {}
T {iref and vbn are one net, joined by a metal strap. Unit devices: nfet_01v8 and pfet_01v8_lvt W=2 L=4.} -400 -475 0 0 0.2 0.2 {}
T {NMOS INPUT} 0 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -340 0 0 {name=MN2 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} -20 -340 0 0 {name=l2 lab=vcn}
C {devices/lab_pin.sym} 20 -310 0 1 {name=l3 lab=ncas}
C {devices/lab_pin.sym} 20 -340 0 1 {name=l4 lab=vss}
T {input cascode} 60 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -220 0 0 {name=MN1 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l5 lab=ncas}
C {devices/lab_pin.sym} -20 -220 0 0 {name=l6 lab=vbn}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l8 lab=vss}
T {unit, Vds 0.29 to 0.41 V} 60 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_m1.sym} 0 -60 0 0 {name=R1 W=1 L=2 model=res_generic_m1 mult=1}
C {devices/lab_pin.sym} 0 -90 0 1 {name=l9 lab=iref}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l10 lab=vbn}
T {pin strap, 0.25 Ohm} 40 -70 0 0 0.15 0.15 {}
T {VCN STACK} 300 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -340 0 0 {name=MP5 L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 280 -340 0 0 {name=l12 lab=pbias}
C {devices/lab_pin.sym} 320 -310 0 1 {name=l13 lab=vcn}
C {devices/lab_pin.sym} 320 -340 0 1 {name=l14 lab=vdd}
T {unit copy of MP3} 360 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -220 0 0 {name=MN6 L=0.5 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l15 lab=vcn}
C {devices/lab_pin.sym} 280 -220 0 0 {name=l16 lab=vcn}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l17 lab=nstack}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l18 lab=vss}
T {wide short diodes} 360 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MN7 L=0.5 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l19 lab=nstack}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l20 lab=nstack}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l22 lab=vss}
T {set MN1 below vbn} 360 -110 0 0 0.15 0.15 {}
T {VCP STACK} 600 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -340 0 0 {name=MP3 L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 580 -340 0 0 {name=l24 lab=pbias}
C {devices/lab_pin.sym} 620 -310 0 1 {name=l25 lab=pbias}
C {devices/lab_pin.sym} 620 -340 0 1 {name=l26 lab=vdd}
T {unit diode, gate of MP5} 660 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -220 0 0 {name=MP4[1:4] L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l27 lab=pbias}
C {devices/lab_pin.sym} 580 -220 0 0 {name=l28 lab=vcp}
C {devices/lab_pin.sym} 620 -190 0 1 {name=l29 lab=vcp}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l30 lab=pbias}
T {four copies of MP2,} 660 -230 0 0 0.15 0.15 {}
T {MP2 keeps about 80 mV} 660 -215 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MN5 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l31 lab=vcp}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l32 lab=vbn}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l34 lab=vss}
T {unit sink} 660 -110 0 0 0.15 0.15 {}
T {VBP DIODE} 900 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -340 0 0 {name=MP1[1:4] L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 880 -340 0 0 {name=l36 lab=vbp}
C {devices/lab_pin.sym} 920 -310 0 1 {name=l37 lab=pcas}
C {devices/lab_pin.sym} 920 -340 0 1 {name=l38 lab=vdd}
T {four units, Vsd 0.27 to 0.55 V} 960 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -220 0 0 {name=MP2[1:4] L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l39 lab=pcas}
C {devices/lab_pin.sym} 880 -220 0 0 {name=l40 lab=vcp}
C {devices/lab_pin.sym} 920 -190 0 1 {name=l41 lab=vbp}
C {devices/lab_pin.sym} 920 -220 0 1 {name=l42 lab=pcas}
T {four cascodes, own well} 960 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=MN4[1:4] L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l43 lab=vbp}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l44 lab=vcn}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l45 lab=ncopy}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l46 lab=vss}
T {four copy cascodes, as MN2} 960 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 20 0 0 {name=MN3[1:4] L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -10 0 1 {name=l47 lab=ncopy}
C {devices/lab_pin.sym} 880 20 0 0 {name=l48 lab=vbn}
C {devices/lab_pin.sym} 920 50 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 920 20 0 1 {name=l50 lab=vss}
T {four unit copies of MN1} 960 10 0 0 0.15 0.15 {}
