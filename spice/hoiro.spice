* HOIRO oscillator top level

.subckt hoiro vdd vss en trim0 trim1 trim2 trim3 trim4 trim5 trim6 coarse0 coarse1 clk

* logic and trim decode
xlogic en cmp trim0 trim1 trim2 trim3 trim4 trim5 trim6 vdd vss clk sa sb rst1 rst2 pol polb en_b
+ t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 hoiro_logic

* reference: divider, converter, trim resistor, mirror
xdivider en_b t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 vdd vss vth vi hoiro_divider
xv2i en en_b vi rs vdd vss rs pcas hoiro_v2i
xtrimres t0 t1 t2 t3 t4 t5 t6 rs vss hoiro_trimres
xmirror en vdd vss pcas ich1 ich2 pbias pol polb hoiro_mirror

* ramps and comparator
xcaps rst1 rst2 vss ich1 ich2 coarse0 coarse1 hoiro_caps
xcomparator pbias pcas ich1 ich2 vth sa sb pol polb vdd vss cmp hoiro_comparator

* wire loads, estimated from a first floorplan
* Each ramp wire runs about 150 um on met2 from the capacitor to the comparator.
cw_ich1 ich1 vss 20f
cw_ich2 ich2 vss 20f
cw_vth vth vss 15f
cw_vi vi vss 10f
cw_rs rs vss 15f
cw_pbias pbias vss 25f
cw_pcas pcas vss 25f
cw_cmp cmp vss 5f
cw_sa sa vss 8f
cw_sb sb vss 8f
cw_rst1 rst1 vss 8f
cw_rst2 rst2 vss 8f
.ends hoiro
