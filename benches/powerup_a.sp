* HOIRO power-up in phase A with C1 above the threshold
.include benches/powerup.inc

* set the flip-flop state, master and slave alike, and a settled blanking delay
* With cmp high the clock is high, so the slave follows the master, and a master left to the
* operating point would flip the state without a clock edge. The blanking node is set too,
* because with cmp high the operating point would otherwise balance the blanking loop at
* mid-supply.
.ic v(xdut.xlogic.xff.a_543_47#)={vstart} v(xdut.xlogic.xff.a_1283_21#)={vstart}
.ic v(xdut.xlogic.qrc)=0 v(xdut.ich1)=0.4

.control
tran 5n 13u
wrdata powerup_a.txt v(clk) v(xdut.rst1) v(xdut.rst2)
wrdata powerup_a_cmp.txt v(vdd) v(xdut.cmp) v(xdut.xlogic.ready)
.endc

.end
