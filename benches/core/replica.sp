BEAR replica: high-pass corner that the gate line sets in the channel's feedback network
.include $ROOT/build/netlists/bear_pseudores.spice

vdd vdd 0 {vdd}

* BIAS
* vbn from a unit NMOS diode on 100 nA, vbp from a unit PMOS diode (the replica does not use it)
iref_n vdd vbn 100n
xmn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
iref_p vbp 0 100n
xmp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* vcm_ref with the CMFB divider's output resistance
vcm vcm_src 0 {vdd/2}
rcm vcm_src vcm_ref 150k
vhp hp_sel 0 0
vsettle settle 0 0

xrep vdd 0 vcm_ref vbp vbn hp_sel settle vres vgate bear_replica

* FEEDBACK NETWORK
* Cin (100 units) and Cf (2 units) on each side and both pseudo-resistors on the gate line, as
* in the channel, around an ideal fully differential amplifier whose outputs sit at VDD/2
vinp inp 0 dc {vdd/2} ac 0.5
vinn inn 0 dc {vdd/2} ac 0.5 180
xcinp inp xp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=100
xcinn inn xn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=100
xcfp1 xp outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcfp2 xp outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcfn1 xn outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcfn2 xn outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xprp outn xp vgate outp vdd bear_pseudores
xprn outp xn vgate outn vdd bear_pseudores
eoutp outp 0 value = {vdd/2 + 500 * (v(xp) - v(xn))}
eoutn outn 0 value = {vdd/2 - 500 * (v(xp) - v(xn))}

.control
set num_threads=1
save outp outn vres vgate vdd

* hp_sel low, then high
foreach setting 0 1
  set tag = low
  if $setting = 1
    set tag = high
    op
    let supply = v(vdd)
    alter vhp dc = $&supply
  end
  op
  let vgate_v = v(vgate)
  echo "vgate_{$tag}_v = $&vgate_v"
  ac dec 40 10m 10k
  let gain = vdb(outp, outn)
  meas ac mid_db find gain at=1k
  let edge = gain - mid_db + 3.0103
  meas ac fhp when edge=0 cross=1
  echo "fhp_{$tag}_hz = $&fhp"
end
.endc
.end
