* HOIRO reference path at code 64, as in the oscillator
* pol and polb set the phase: polb high while C1 ramps (phase A).

.subckt reference vdd vss vth vi rs pcas pbias ich1 ich2 pol polb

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
xmirror en vdd vss pcas ich1 ich2 pbias pol polb hoiro_mirror

* wire loads of the top level
cw_vth vth vss 15f
cw_vi vi vss 10f
cw_rs rs vss 15f
cw_pbias pbias vss 25f
cw_pcas pcas vss 25f
cw_ich1 ich1 vss 20f
cw_ich2 ich2 vss 20f
.ends reference
