v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=settle}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=outp}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=outn}
T {Differential output short for settle} -400 -220 0 0 0.3 0.3 {}
T {Joins outp and outn through 0.1 to 0.6 MOhm while settle is high, so that the loop gain stays flat where the shorted PRs roll the feedback off} -400 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MSP L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=outp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=settle_b}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=mid}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=outp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=MSN L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 lab=outn}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=settle_b}
C {devices/lab_pin.sym} 20 190 0 1 {name=l7 lab=mid}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 lab=outn}
T {mirror image about mid, each well on its own output,} 160 60 0 0 0.2 0.2 {}
T {so no junction is forward biased by a large swing or an overload} 160 80 0 0 0.2 0.2 {}
T {sized for a settle loop gain of 4 to 22 dB over the corners} 160 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MIP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 680 0 0 0 {name=l10 lab=settle}
C {devices/lab_pin.sym} 720 30 0 1 {name=l11 lab=settle_b}
C {devices/lab_pin.sym} 720 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 70 0 1 {name=l13 lab=settle_b}
C {devices/lab_pin.sym} 680 100 0 0 {name=l14 lab=settle}
C {devices/lab_pin.sym} 720 130 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 720 100 0 1 {name=l16 lab=vss}
T {settle inverter} 860 50 0 0 0.2 0.2 {}
