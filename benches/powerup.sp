* HOIRO power-up with en tied high, from both flip-flop states
.include spice/hoiro.spice

* supply ramp from 0.7 V, where the logic holds a state and the comparator is dead
* A dead comparator (no tail current) drives cmp high in phase B and low in phase A. The
* released capacitor sits above the threshold, as if it had charged during the dead time,
* so in phase B cmp stays high when the comparator wakes and no clock edge comes from it.
.param vsup={vdd} vstart=0.7
vdd vdd 0 pwl(0 {vstart} 20u {vsup})

* en tied high and code 64, through 1 kohm
ren vdd en 1k
rt0 0 trim0 1k
rt1 0 trim1 1k
rt2 0 trim2 1k
rt3 0 trim3 1k
rt4 0 trim4 1k
rt5 0 trim5 1k
rt6 vdd trim6 1k

* two copies, one waking in each phase with its released capacitor above the threshold
xphase_a vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 trim6 0 0 clk_a hoiro
xphase_b vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 trim6 0 0 clk_b hoiro
cclk_a clk_a 0 20f
cclk_b clk_b 0 20f

* set the flip-flop state, master and slave alike, and a settled blanking delay in each copy
* With cmp high the clock is high, so the slave follows the master, and a master left to the
* operating point would flip the state without a clock edge. The blanking node is set too,
* because with cmp high the operating point would otherwise balance the blanking loop at
* mid-supply.
.ic v(xphase_a.xlogic.xff.a_543_47#)={vstart} v(xphase_a.xlogic.xff.a_1283_21#)={vstart}
.ic v(xphase_a.xlogic.qrc)=0 v(xphase_a.ich1)=0.4
.ic v(xphase_b.xlogic.xff.a_543_47#)=0 v(xphase_b.xlogic.xff.a_1283_21#)=0
.ic v(xphase_b.xlogic.qrc)={vstart} v(xphase_b.ich2)=0.4

.control
tran 1n 30u
wrdata powerup_a.txt v(clk_a) v(xphase_a.rst1) v(xphase_a.rst2)
wrdata powerup_b.txt v(clk_b) v(xphase_b.rst1) v(xphase_b.rst2)
wrdata powerup_cmp.txt v(vdd) v(xphase_a.cmp) v(xphase_b.cmp) v(xphase_a.xlogic.ready) v(xphase_b.xlogic.ready)
.endc

.end
