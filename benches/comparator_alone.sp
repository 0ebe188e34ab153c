* HOIRO comparator alone, delay on ramps from a kit mirror, phase A then phase B

.param vsup={vdd}
vdd vdd 0 {vsup}

* bias leg as in the mirror: 32/1 unit, 128/1 cascode, series-resistor cascode bias
* The bench current follows vdd, as the converter's current follows vi, so the ramp
* slope keeps its ratio to vth over the supply sweep.
gref pcas 0 vdd 0 2.64u
xmm0 a0 pbias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
+ nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 mult=1 m=1
xmc0 pbias pcas a0 vdd sky130_fd_pr__pfet_01v8 L=1 W=128 nf=8 ad=18.56 as=23.2 pd=130.3 ps=162.9
+ nrd=0.002266 nrs=0.002266 sa=0 sb=0 sd=0 mult=1 m=1
xrrb pcas pbias 0 sky130_fd_pr__res_high_po W=1 L=94.13 mult=1 m=1

* ramp currents, one mirror output for each capacitor
xmm1 a1 pbias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
+ nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 mult=1 m=1
xmc1 ich1 pcas a1 vdd sky130_fd_pr__pfet_01v8 L=1 W=128 nf=8 ad=18.56 as=23.2 pd=130.3 ps=162.9
+ nrd=0.002266 nrs=0.002266 sa=0 sb=0 sd=0 mult=1 m=1
xmm2 a2 pbias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
+ nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 mult=1 m=1
xmc2 ich2 pcas a2 vdd sky130_fd_pr__pfet_01v8 L=1 W=128 nf=8 ad=18.56 as=23.2 pd=130.3 ps=162.9
+ nrd=0.002266 nrs=0.002266 sa=0 sb=0 sd=0 mult=1 m=1

* timing capacitors with kit reset switches, C1 released in phase A and C2 in phase B
* Each ramp starts from reset well before the swap, so the comparator has settled when
* the ramp reaches vth, as it has in the oscillator. t_close is written out because
* ngspice drops the parentheses of a sum in braces inside a B-source expression.
.param t_release_a=100n t_swap=1.3u t_close=1.303u t_release_b=1.4u
c1 ich1 0 8p
c2 ich2 0 8p
xrs1 ich1 rst1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xrs2 ich2 rst2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
brst1 rst1_src 0 v = v(vdd) * (1 - min(1, max(0, (time - {t_release_a}) / 1n)) + min(1, max(0, (time - {t_close}) / 1n)))
brst2 rst2_src 0 v = v(vdd) * (1 - min(1, max(0, (time - {t_release_b}) / 1n)))
rrst1 rst1_src rst1 1k
rrst2 rst2_src rst2 1k

* threshold from a resistive divider with the divider's source resistance and filter
rtop vdd vth 378k
rbot vth 0 72k
cvth vth 0 2p

* phase controls, sa falls 3 ns before sb rises, as in the logic
bsa sa_src 0 v = v(vdd) * (1 - min(1, max(0, (time - {t_swap}) / 1n)))
bsb sb_src 0 v = v(vdd) * min(1, max(0, (time - {t_close}) / 1n))
bpol pol_src 0 v = v(vdd) * min(1, max(0, (time - {t_swap}) / 1n))
bpolb polb_src 0 v = v(vdd) - v(pol_src)
rsa sa_src sa 1k
rsb sb_src sb 1k
rpol pol_src pol 1k
rpolb polb_src polb 1k
csa sa 0 8f
csb sb 0 8f

* comparator, loaded by the logic's gate
xcmp pbias pcas ich1 ich2 vth sa sb pol polb vdd 0 cmp hoiro_comparator
ccmp cmp 0 5f
rready vdd ready 1k
xgate cmp ready 0 0 vdd vdd clkint sky130_fd_sc_hd__and2_1

.control
foreach supply 162 180 198
  let volts = $supply / 100
  alter vdd dc = $&volts
  tran 1n 2.6u
  wrdata delay_v{$supply}.txt v(vdd) v(sa) v(sb) v(ich1) v(ich2) v(vth) v(cmp)
  destroy all
end
.endc

.end
