v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=out}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=in}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=gate}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=cross}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=vdd}
T {Balanced PMOS pseudo-resistor, one side} -400 -220 0 0 0.3 0.3 {}
T {Two pfet_01v8_lvt units in series, mirrored about the middle node, n-well on out} -400 -190 0 0 0.2 0.2 {}
T {and a junction dummy on in whose n-well is on the other side's output} -400 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=out}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=gate}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=mid}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=M2 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 lab=in}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=gate}
C {devices/lab_pin.sym} 20 190 0 1 {name=l7 lab=mid}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 lab=out}
T {PR unit, copied 100 times in bear_replica} 160 -20 0 0 0.2 0.2 {}
T {minimum W for small diffusions and gate, L=2 against DIBL near Vds=0} 160 0 0 0 0.2 0.2 {}
T {mirror image of M1} 160 140 0 0 0.2 0.2 {}
T {well on out, so the OTA output supplies its leakage} 160 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 320 0 0 {name=M3 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 290 0 1 {name=l11 lab=in}
C {devices/lab_pin.sym} -20 320 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 20 350 0 1 {name=l13 lab=cross}
C {devices/lab_pin.sym} 20 320 0 1 {name=l14 lab=cross}
T {junction dummy, channel held off by its gate on vdd} 160 300 0 0 0.2 0.2 {}
T {its in diffusion matches that of M2, so the two junctions on in} 160 320 0 0 0.2 0.2 {}
T {cancel in the differential mode} 160 340 0 0 0.2 0.2 {}
