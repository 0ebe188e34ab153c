* HOIRO reference current over all trim codes
* The reference path alone, for the sweep of all codes, in phase A. The ramp outputs are held
* at half the threshold, where the cascodes see their mean voltage.
.param vsup={vdd}
vdd vdd 0 {vsup}
vcode_ref code_ref 0 0
ven_ref en_ref 0 {vsup}
ven_b_ref en_b_ref 0 0
vpol_ref pol_ref 0 0
vpolb_ref polb_ref 0 {vsup}
bs0 s0 0 v = v(vdd) * (floor((v(code_ref) + 0.25) / 1) - 2 * floor((v(code_ref) + 0.25) / 2))
bs1 s1 0 v = v(vdd) * (floor((v(code_ref) + 0.25) / 2) - 2 * floor((v(code_ref) + 0.25) / 4))
bs2 s2 0 v = v(vdd) * (floor((v(code_ref) + 0.25) / 4) - 2 * floor((v(code_ref) + 0.25) / 8))
bs3 s3 0 v = v(vdd) * (floor((v(code_ref) + 0.25) / 8) - 2 * floor((v(code_ref) + 0.25) / 16))
bs4 s4 0 v = v(vdd) * (floor((v(code_ref) + 0.25) / 16) - 2 * floor((v(code_ref) + 0.25) / 32))
bs5 s5 0 v = v(vdd) * (floor((v(code_ref) + 0.25) / 32) - 2 * floor((v(code_ref) + 0.25) / 64))
bs6 s6 0 v = v(vdd) * (floor((v(code_ref) + 0.25) / 64) - 2 * floor((v(code_ref) + 0.25) / 128))
bsb0 sb0 0 v = v(vdd) - v(s0)
bsb1 sb1 0 v = v(vdd) - v(s1)
bsb2 sb2 0 v = v(vdd) - v(s2)
bsb3 sb3 0 v = v(vdd) - v(s3)
bsb4 sb4 0 v = v(vdd) - v(s4)
bsb5 sb5 0 v = v(vdd) - v(s5)
bsb6 sb6 0 v = v(vdd) - v(s6)
xdivider_ref en_b_ref s0 s1 s2 s3 s4 s5 s6 sb0 sb1 sb2 sb3 sb4 sb5 sb6 vdd 0 vth_ref vi_ref hoiro_divider
xv2i_ref en_ref en_b_ref vi_ref rs_ref vdd 0 rs_ref pcas_ref hoiro_v2i
xtrimres_ref s0 s1 s2 s3 s4 s5 s6 rs_ref 0 hoiro_trimres
xmirror_ref en_ref vdd 0 pcas_ref ich1_ref ich2_ref pbias_ref pol_ref polb_ref hoiro_mirror
vramp1 ich1_ref 0 {0.08 * vsup}
vramp2 ich2_ref 0 {0.08 * vsup}

* Seed the operating point. Without it the first point fails to converge at ss, -40 C, 1.98 V.
.nodeset v(vth_ref)={0.155 * vsup} v(vi_ref)={0.037 * vsup} v(rs_ref)={0.037 * vsup}
+ v(pcas_ref)={vsup - 1.22} v(pbias_ref)={vsup - 1.12}

.control
dc vcode_ref 0 127 1
wrdata sweep.txt i(vramp1) v(vth_ref) v(vi_ref)
.endc

.end
