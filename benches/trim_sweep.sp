* HOIRO reference current over all trim codes
* The reference path alone, for the sweep of all codes, in phase A. The ramp outputs are held
* at half the threshold, where the cascodes see their mean voltage.
.options num_threads=1

* Skip gmin stepping and fall back on source stepping at once. With ff devices at 0 C and
* below an on switch of 0.15 um that carries a few uA defeats Newton at every DC point, however
* close the start, and gmin stepping then fails too while source stepping converges.
.options gminsteps=0

.param vsup={vdd}
vdd vdd 0 {vsup}
vcode_ref code_ref 0 0
ven_ref en_ref 0 {vsup}
ven_b_ref en_b_ref 0 0
vpol_ref pol_ref 0 0
vpolb_ref polb_ref 0 {vsup}

* Move each bit linearly from its value at one code to its value at the next. The sweep then
* steps every switch gate by a quarter of the supply, and source stepping, which scales
* vcode_ref with the supplies, never meets a jump in the decoder.
.func bit(code, weight) = floor((code + 0.5) / weight) - 2 * floor((code + 0.5) / (2 * weight))
.func level(x, weight) = bit(floor(x), weight) + (x - floor(x)) * (bit(floor(x) + 1, weight) - bit(floor(x), weight))
bs0 s0 0 v = v(vdd) * level(v(code_ref), 1)
bs1 s1 0 v = v(vdd) * level(v(code_ref), 2)
bs2 s2 0 v = v(vdd) * level(v(code_ref), 4)
bs3 s3 0 v = v(vdd) * level(v(code_ref), 8)
bs4 s4 0 v = v(vdd) * level(v(code_ref), 16)
bs5 s5 0 v = v(vdd) * level(v(code_ref), 32)
bs6 s6 0 v = v(vdd) * level(v(code_ref), 64)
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

* Seed the first point. Without it the first point fails at ss, -40 C, 1.98 V, and at tt it
* lands loosely on the solution, so that most later points fall back on source stepping.
.nodeset v(vth_ref)={0.155 * vsup} v(vi_ref)={0.047 * vsup} v(rs_ref)={0.047 * vsup}
+ v(pcas_ref)={vsup - 1.22} v(pbias_ref)={vsup - 1.12}

.control
* sweep four points a code
dc vcode_ref 0 127 0.25

* keep the integer codes
let points = 4
let codes = vector(128)
let current = vector(128)
let threshold = vector(128)
let tap = vector(128)
let index = 0
while index < 128
  let codes[index] = v(code_ref)[index * points]
  let current[index] = i(vramp1)[index * points]
  let threshold[index] = v(vth_ref)[index * points]
  let tap[index] = v(vi_ref)[index * points]
  let index = index + 1
end

* write them with the code as the scale
set sweep = $curplot
setplot new
let code = {$sweep}.codes
let ramp_current = {$sweep}.current
let vth = {$sweep}.threshold
let vi = {$sweep}.tap
setscale code
wrdata sweep.txt ramp_current vth vi
.endc

.end
