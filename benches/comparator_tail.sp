* HOIRO comparator tail headroom at the trip

.param vsup={vdd}
vdd vdd 0 {vsup}

* reference path as in the oscillator
.subckt reference vdd vss vth vi rs pcas pbias ich1 ich2

* enable and code 64, through 1 kohm
ren vdd en 1k
renb vss en_b 1k
rt0 vss t0 1k
rt1 vss t1 1k
rt2 vss t2 1k
rt3 vss t3 1k
rt4 vss t4 1k
rt5 vss t5 1k
rt6 vdd t6 1k
rtb0 vdd tb0 1k
rtb1 vdd tb1 1k
rtb2 vdd tb2 1k
rtb3 vdd tb3 1k
rtb4 vdd tb4 1k
rtb5 vdd tb5 1k
rtb6 vss tb6 1k

xdivider en_b t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 vdd vss vth vi hoiro_divider
xv2i en en_b vi rs vdd vss rs pcas hoiro_v2i
xtrimres t0 t1 t2 t3 t4 t5 t6 rs vss hoiro_trimres
xmirror en vdd vss pcas ich1 ich2 pbias hoiro_mirror

* wire loads of the top level
cw_vth vth vss 15f
cw_vi vi vss 10f
cw_rs rs vss 15f
cw_pbias pbias vss 25f
cw_pcas pcas vss 25f
cw_ich1 ich1 vss 20f
cw_ich2 ich2 vss 20f
.ends reference

xref vdd 0 vth vi rs pcas pbias ich1 ich2 reference

* both timing capacitors in reset, as loads on the mirror
rrst1 vdd rst1 1k
rrst2 vdd rst2 1k
xcaps rst1 rst2 0 ich1 ich2 hoiro_caps

* both inputs at vth, phase A, the ramp input offset by vin
* The sweep of vin crosses the trip, so the tail is read exactly there.
vin ramp vth dc 0
rsa vdd sa 1k
rsb 0 sb 1k
rpol 0 pol 1k
rpolb vdd polb 1k
xcmp pbias pcas ramp vth vth sa sb pol polb vdd 0 cmp hoiro_comparator
cw_cmp cmp 0 5f
rready vdd ready 1k
xgate cmp ready 0 0 vdd vdd clkint sky130_fd_sc_hd__and2_1

.control
dc vin -50m 50m 0.1m
wrdata tail.txt v(vdd) v(xcmp.cs) v(cmp) v(vth)
.endc

.end
