* HOIRO power-up in phase B with C2 above the threshold
.include benches/powerup.inc

* set the flip-flop state, master and slave alike, and a settled blanking delay
* The state is the other one of powerup_a.sp, for the same reasons.
.ic v(xdut.xlogic.xff.a_543_47#)=0 v(xdut.xlogic.xff.a_1283_21#)=0
.ic v(xdut.xlogic.qrc)={vstart} v(xdut.ich2)=0.4

.control
tran 5n 13u
wrdata powerup_b.txt v(clk) v(xdut.rst1) v(xdut.rst2)
wrdata powerup_b_cmp.txt v(vdd) v(xdut.cmp) v(xdut.xlogic.ready)
.endc

.end
