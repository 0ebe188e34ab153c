* HOIRO comparator delay on real ramps, phase A then phase B

.param vsup={vdd}
vdd vdd 0 {vsup}

.include benches/reference.inc

xref vdd 0 vth vi rs pcas pbias ich1 ich2 pol polb reference

* timing capacitors, C1 released in phase A and C2 in phase B
* Each ramp starts from reset well before the swap, so the comparator has settled when
* the ramp reaches vth, as it has in the oscillator. t_close is written out because
* ngspice drops the parentheses of a sum in braces inside a B-source expression.
.param t_release_a=100n t_swap=1.3u t_close=1.303u t_release_b=1.4u
brst1 rst1_src 0 v = v(vdd) * (1 - min(1, max(0, (time - {t_release_a}) / 1n)) + min(1, max(0, (time - {t_close}) / 1n)))
brst2 rst2_src 0 v = v(vdd) * (1 - min(1, max(0, (time - {t_release_b}) / 1n)))
rrst1 rst1_src rst1 1k
rrst2 rst2_src rst2 1k
cw_rst1 rst1 0 8f
cw_rst2 rst2 0 8f
xcaps rst1 rst2 0 ich1 ich2 vdd 0 hoiro_caps

* phase controls, sa falls 3 ns before sb rises, so the inputs break before they make
bsa sa_src 0 v = v(vdd) * (1 - min(1, max(0, (time - {t_swap}) / 1n)))
bsb sb_src 0 v = v(vdd) * min(1, max(0, (time - {t_close}) / 1n))
bpol pol_src 0 v = v(vdd) * min(1, max(0, (time - {t_swap}) / 1n))
bpolb polb_src 0 v = v(vdd) - v(pol_src)
rsa sa_src sa 1k
rsb sb_src sb 1k
rpol pol_src pol 1k
rpolb polb_src polb 1k
cw_sa sa 0 8f
cw_sb sb 0 8f

* comparator, loaded by the logic's gate
xcmp pbias pcas ich1 ich2 vth sa sb pol polb vdd 0 cmp hoiro_comparator
cw_cmp cmp 0 5f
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
