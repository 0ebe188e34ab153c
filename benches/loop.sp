* HOIRO converter loop gain at codes 0 and 127 in both phases
.options num_threads=1

* supply and enable
.param vsup={vdd}
vdd vdd 0 {vsup}
ven en 0 {vsup}
ven_b en_b 0 0
vcode code 0 0

* trim bits and their complements from the node code, each through a 1 kohm source
bt0 t0_src 0 v = v(vdd) * (floor((v(code) + 0.25) / 1) - 2 * floor((v(code) + 0.25) / 2))
bt1 t1_src 0 v = v(vdd) * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
bt2 t2_src 0 v = v(vdd) * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
bt3 t3_src 0 v = v(vdd) * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))
bt4 t4_src 0 v = v(vdd) * (floor((v(code) + 0.25) / 16) - 2 * floor((v(code) + 0.25) / 32))
bt5 t5_src 0 v = v(vdd) * (floor((v(code) + 0.25) / 32) - 2 * floor((v(code) + 0.25) / 64))
bt6 t6_src 0 v = v(vdd) * (floor((v(code) + 0.25) / 64) - 2 * floor((v(code) + 0.25) / 128))
btb0 tb0_src 0 v = v(vdd) - v(t0_src)
btb1 tb1_src 0 v = v(vdd) - v(t1_src)
btb2 tb2_src 0 v = v(vdd) - v(t2_src)
btb3 tb3_src 0 v = v(vdd) - v(t3_src)
btb4 tb4_src 0 v = v(vdd) - v(t4_src)
btb5 tb5_src 0 v = v(vdd) - v(t5_src)
btb6 tb6_src 0 v = v(vdd) - v(t6_src)
rt0 t0_src t0 1k
rt1 t1_src t1 1k
rt2 t2_src t2 1k
rt3 t3_src t3 1k
rt4 t4_src t4 1k
rt5 t5_src t5 1k
rt6 t6_src t6 1k
rtb0 tb0_src tb0 1k
rtb1 tb1_src tb1 1k
rtb2 tb2_src tb2 1k
rtb3 tb3_src tb3 1k
rtb4 tb4_src tb4 1k
rtb5 tb5_src tb5 1k
rtb6 tb6_src tb6 1k

* reference path as in the oscillator, with sense taken apart from rs for the injection
xdivider en_b t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 vdd 0 vth vi hoiro_divider
xv2i en en_b vi sense vdd 0 rs pcas hoiro_v2i
xtrimres t0 t1 t2 t3 t4 t5 t6 rs 0 hoiro_trimres
xmirror en vdd 0 pcas ich1 ich2 pbias pol polb hoiro_mirror

* comparator as the load on pbias and pcas, in the phase of the mirror
xcomparator pbias pcas ich1 ich2 vth sa sb pol polb vdd 0 cmp hoiro_comparator
vsa sa 0 {vsup}
vsb sb 0 0
vpol pol 0 0
vpolb polb 0 {vsup}

* ramps held near mid-ramp, since the cascode output is all the ramp sees
vramp1 ich1 0 {0.08 * vsup}
vramp2 ich2 0 {0.08 * vsup}

* wire loads of the top level
cw_vth vth 0 15f
cw_vi vi 0 10f
cw_rs rs 0 15f
cw_pbias pbias 0 25f
cw_pcas pcas 0 25f
cw_cmp cmp 0 5f

* loop break at the input pair's gate, by double injection
* The loop stays closed through vinject, so the gate of the input pair keeps loading rs. A
* voltage and a current injection at one point give the loop gain exactly, T = (Tv Ti - 1) /
* (Tv + Ti + 2) with Tv = -v(rs)/v(inject) and Ti = i(vinject)/i(vgate). A replica gate on rs
* would miss the pair's coupling to its tail and to the OTA output, which move with the loop.
vinject inject rs dc 0 ac 0
vgate inject sense dc 0
iinject 0 inject dc 0 ac 0

.control
* keep the supply as a string, for the phase sources
op
let supply = v(vdd)
set supply = "$&supply"

foreach phase 0 1
  * set the phase: polb high in phase A, pol high in phase B
  if $phase = 0
    alter vpol dc = 0
    alter vpolb dc = $supply
    alter vsa dc = $supply
    alter vsb dc = 0
    set suffix = ""
    set name = a
  else
    alter vpol dc = $supply
    alter vpolb dc = 0
    alter vsa dc = 0
    alter vsb dc = $supply
    set suffix = "_phase_b"
    set name = b
  end

  foreach code 0 127
    alter vcode dc = $code

    * record the operating point, since rs must sit within a few mV of vi
    op
    let vi_mv = v(vi) * 1000
    let offset_mv = (v(rs) - v(vi)) * 1000
    echo "operating point at code $code, phase $name: vi $&vi_mv mV, rs - vi $&offset_mv mV"
    wrdata loop_op_code{$code}{$suffix}.txt v(vi) v(rs) v(sense)

    * inject a voltage, then a current
    alter @vinject[acmag] = 1
    alter @iinject[acmag] = 0
    ac dec 50 1 20g
    wrdata loop_code{$code}{$suffix}.txt v(rs) v(inject)
    alter @vinject[acmag] = 0
    alter @iinject[acmag] = 1
    ac dec 50 1 20g
    wrdata loop_current_code{$code}{$suffix}.txt i(vinject) i(vgate)
    alter @iinject[acmag] = 0
  end
end
.endc

.end
