* HOIRO power-up core: a slow supply ramp with en tied high
.include spice/hoiro.spice

* supply ramp from 0.7 V, where the logic holds a state and the comparator is dead
* A dead comparator (no tail current) drives cmp high in phase B and low in phase A. The
* released capacitor sits above the threshold, as if it had charged during the dead time,
* so in phase B cmp stays high when the comparator wakes and no clock edge comes from it.
* The ramp takes 5 us, many times the blanking delay and the reference's start, so the
* comparator still wakes while the supply is low. post.py counts from its end (RAMP_END).
.param vsup={vdd} vstart=0.7
vdd vdd 0 pwl(0 {vstart} 5u {vsup})

* en tied high and code 64, through 1 kohm
ren vdd en 1k
rt0 0 trim0 1k
rt1 0 trim1 1k
rt2 0 trim2 1k
rt3 0 trim3 1k
rt4 0 trim4 1k
rt5 0 trim5 1k
rt6 vdd trim6 1k

xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 trim6 0 0 clk hoiro
cclk clk 0 20f
