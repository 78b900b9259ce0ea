* CORE WITH LOOP-BREAK PORTS
* The stability testbench opens the differential loop between the feedback network (xp, xn)
* and the OTA gates (xp_gate, xn_gate), and the common-mode loop between the CMFB output
* (vsink) and the OTA sinks (vsink_gate). bear_channel ties each pair.
.subckt bear_channel_core vdd vss inp inn outp outn iref hp_sel settle
+ xp xn xp_gate xn_gate vsink vsink_gate

* bias
xmirror vdd vss iref vbp vbn bear_mirror

* amplifier
xota vdd vss xp_gate xn_gate outp outn vbp vbn vcm_ref vsink_gate bear_ota
xcmfb vdd vss outp outn vbp vbn vcm_ref vsink bear_cmfb

* input and feedback capacitors
xcaps inp inn xp xn outp outn vss bear_caps

* pseudo-resistors and their gate line
* Each junction dummy sits in a well on the other output, so the input junctions cancel in the
* differential mode.
xprp outn xp vgate outp vdd bear_pseudores
xprn outp xn vgate outn vdd bear_pseudores
xreplica vdd vss vcm_ref vbp vbn hp_sel settle vres vgate bear_replica

* differential output short while settle is high
* It keeps the loop gain flat where the shorted pseudo-resistors roll the feedback off.
xsettle vdd vss settle outp outn bear_settle

* band-limiting capacitors, 9 units of 20 x 20 um a side (7.3 pF nominal)
xband outp outn vss bear_band

* The joins between the leaves carry no estimated load here. The top cell bear_channel draws
* them, and its own configuration simulates them extracted.
.ends bear_channel_core

* CHANNEL
.subckt bear_channel vdd vss inp inn outp outn iref hp_sel settle
xcore vdd vss inp inn outp outn iref hp_sel settle xp xn xp xn vsink vsink bear_channel_core
.ends bear_channel
