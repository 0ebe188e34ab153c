* HOIRO comparator tail headroom at the trip

.param vsup={vdd}
vdd vdd 0 {vsup}

.include benches/reference.inc

xref vdd 0 vth vi rs pcas pbias ich1 ich2 pol polb reference

* both timing capacitors in reset, as loads on the mirror
rrst1 vdd rst1 1k
rrst2 vdd rst2 1k
xcaps rst1 rst2 0 ich1 ich2 vdd 0 hoiro_caps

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
