* HOIRO ramps, comparator and logic with the loop opened at cmp
* The whole oscillator, with the comparator's output loaded by a copy of the logic's input gate
* and the logic's cmp input driven by a source. Each drive pulse toggles the phase, so a run
* holds one ramp of C2 (phase B) and one of C1 (phase A), each from its release to its trip.
* The supply, trim code and coarse code follow the nodes vdd, code and coarse.

.param vsup={vdd}
vdd vdd 0 {vsup}
vcode code 0 64
vcoarse coarse 0 1

* enable with a 1 ns edge at 20 ns, through a 1 kohm source
ben en_src 0 v = v(vdd) * min(1, max(0, (time - 20n) / 1n))
ren en_src en 1k

* trim and coarse code bits, each through a 1 kohm source
bt0 trim0_src 0 v = v(vdd) * (floor((v(code) + 0.25) / 1) - 2 * floor((v(code) + 0.25) / 2))
bt1 trim1_src 0 v = v(vdd) * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
bt2 trim2_src 0 v = v(vdd) * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
bt3 trim3_src 0 v = v(vdd) * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))
bt4 trim4_src 0 v = v(vdd) * (floor((v(code) + 0.25) / 16) - 2 * floor((v(code) + 0.25) / 32))
bt5 trim5_src 0 v = v(vdd) * (floor((v(code) + 0.25) / 32) - 2 * floor((v(code) + 0.25) / 64))
bt6 trim6_src 0 v = v(vdd) * (floor((v(code) + 0.25) / 64) - 2 * floor((v(code) + 0.25) / 128))
rt0 trim0_src trim0 1k
rt1 trim1_src trim1 1k
rt2 trim2_src trim2 1k
rt3 trim3_src trim3 1k
rt4 trim4_src trim4 1k
rt5 trim5_src trim5 1k
rt6 trim6_src trim6 1k
bc0 coarse0_src 0 v = v(vdd) * (floor((v(coarse) + 0.25) / 1) - 2 * floor((v(coarse) + 0.25) / 2))
bc1 coarse1_src 0 v = v(vdd) * (floor((v(coarse) + 0.25) / 2) - 2 * floor((v(coarse) + 0.25) / 4))
rc0 coarse0_src coarse0 1k
rc1 coarse1_src coarse1 1k

* drive pulses into the logic's cmp input, 20 ns wide with 0.2 ns edges; the control section
* sets their times with alter @vdrive[pwl]
vdrive drive_src 0 pwl(0 0 1u 0)
rdrive drive_src drive 1k

* the oscillator of spice/hoiro.spice, opened between comparator and logic
xlogic en drive trim0 trim1 trim2 trim3 trim4 trim5 trim6 vdd 0 clk sa sb rst1 rst2 pol polb en_b
+ t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 hoiro_logic
xdivider en_b t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 vdd 0 vth vi hoiro_divider
xv2i en en_b vi rs vdd 0 rs pcas hoiro_v2i
xtrimres t0 t1 t2 t3 t4 t5 t6 rs 0 hoiro_trimres
xmirror en vdd 0 pcas ich1 ich2 pbias pol polb hoiro_mirror
xcaps rst1 rst2 0 ich1 ich2 coarse0 coarse1 hoiro_caps
xcomparator pbias pcas ich1 ich2 vth sa sb pol polb vdd 0 cmp hoiro_comparator

* the comparator's load: the logic's input gate, with ready and en high
rready vdd ready 1k
xgate cmp ready ready 0 0 vdd vdd cmp_load sky130_fd_sc_hd__and3_1

* wire loads as in spice/hoiro.spice
cw_ich1 ich1 0 20f
cw_ich2 ich2 0 20f
cw_vth vth 0 15f
cw_vi vi 0 10f
cw_rs rs 0 15f
cw_pbias pbias 0 25f
cw_pcas pcas 0 25f
cw_cmp cmp 0 5f
cw_drive drive 0 5f
cw_sa sa 0 8f
cw_sb sb 0 8f
cw_rst1 rst1 0 8f
cw_rst2 rst2 0 8f
cclk clk 0 20f

.end
