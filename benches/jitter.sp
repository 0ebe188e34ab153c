* HOIRO period jitter, .noise runs of the comparator, mirror and threshold tap, and released ramps

.param vsup={vdd}
vdd vdd 0 {vsup}

.include benches/reference.inc

* comparator at its trip point in phase A
* Both inputs come from stimulus sources through noiseless resistors, so the run sees the
* comparator and its bias alone. The threshold tap is judged in its own run.
xrefa vdd 0 vth_a vi_a rs_a pcas_a pbias_a ich1_a ich2_a pol_a polb_a reference

* both ramps in reset, vc2 idle at ground
rrst1_a vdd rst1_a 1k
rrst2_a vdd rst2_a 1k
xcaps_a rst1_a rst2_a 0 ich1_a ich2_a vdd 0 hoiro_caps

* ramp input and threshold, sa high, the logic's gate as load
vref ref_src 0 dc {0.16 * vsup}
rref ref_src cth_a 1k noisy=0
vin in_src ref_src dc 0 ac 1
rin in_src vc1_a 1k noisy=0
rsa_a vdd sa_a 1k
rsb_a 0 sb_a 1k
rpol_a 0 pol_a 1k
rpolb_a vdd polb_a 1k
xcmpa pbias_a pcas_a vc1_a ich2_a cth_a sa_a sb_a pol_a polb_a vdd 0 cmp_a hoiro_comparator
cw_cmp_a cmp_a 0 5f
rready_a vdd ready_a 1k
xgate_a cmp_a ready_a 0 0 vdd vdd clkint_a sky130_fd_sc_hd__and2_1

* ramp output held at mid-ramp, with the comparator and the reset ramp as loads
xrefb vdd 0 vth_b vi_b rs_b pcas_b pbias_b ich1_b ich2_b pol_b polb_b reference

* ich1 ramping and held, ich2 in reset
rrst1_b 0 rst1_b 1k
rrst2_b vdd rst2_b 1k
xcaps_b rst1_b rst2_b 0 ich1_b ich2_b vdd 0 hoiro_caps
vhold ich1_b 0 dc {0.08 * vsup} ac 1

* current probe, since .noise reads voltages only
hprobe probe 0 vhold 1

* comparator in phase A and the logic's gate
rsa_b vdd sa_b 1k
rsb_b 0 sb_b 1k
rpol_b 0 pol_b 1k
rpolb_b vdd polb_b 1k
xcmpb pbias_b pcas_b ich1_b ich2_b vth_b sa_b sb_b pol_b polb_b vdd 0 cmp_b hoiro_comparator
cw_cmp_b cmp_b 0 5f
rready_b vdd ready_b 1k
xgate_b cmp_b ready_b 0 0 vdd vdd clkint_b sky130_fd_sc_hd__and2_1

* released ramp for the slope and capacitance at each coarse code
* The probe sits between the reference path and the capacitors, so the current that it reads
* charges the capacitors, the comparator's input and the reset switch.
xrefr vdd 0 vth_r vi_r rs_r pcas_r pbias_r ich1_r ich2_r pol_r polb_r reference
vprobe ich1_r ramp_r dc 0
vrelease release_src 0 pulse({vsup} 0 100n 1n 1n 1 2)
rrst1_r release_src rst1_r 1k
rrst2_r vdd rst2_r 1k
vcoarse0 coarse0_src 0 dc 0
vcoarse1 coarse1_src 0 dc 0
rcoarse0_r coarse0_src coarse0_r 1k
rcoarse1_r coarse1_src coarse1_r 1k
xcaps_r rst1_r rst2_r 0 ramp_r ich2_r coarse0_r coarse1_r hoiro_caps

* comparator in phase A and the logic's gate
rsa_r vdd sa_r 1k
rsb_r 0 sb_r 1k
rpol_r 0 pol_r 1k
rpolb_r vdd polb_r 1k
xcmpr pbias_r pcas_r ramp_r ich2_r vth_r sa_r sb_r pol_r polb_r vdd 0 cmp_r hoiro_comparator
cw_cmp_r cmp_r 0 5f
rready_r vdd ready_r 1k
xgate_r cmp_r ready_r 0 0 vdd vdd clkint_r sky130_fd_sc_hd__and2_1

.control
* ngspice refuses .noise under KLU, so select the sparse solver
option sparse

* find the threshold and hold the ramp at half of it
op
let half_supply = v(vdd) / 2
set half_supply = "$&half_supply"
let level = v(vth_b)
let fraction = level / v(vdd)
if fraction < 0.1
  echo "error: threshold tap at $&level V, below 0.1 vsup"
  quit 1
end
if fraction > 0.25
  echo "error: threshold tap at $&level V, above 0.25 vsup"
  quit 1
end
let middle = level / 2
alter vref dc = $&level
alter vhold dc = $&middle
op
let level = v(vth_b)
let current = i(vhold)
if current < 0.5u
  echo "error: ramp current $&current A, below 0.5 uA"
  quit 1
end
let current_ua = current * 1e6
echo "vth_v = $&level"
echo "ramp_current_ua = $&current_ua"
echo "vth $&level" > operating_point.txt
echo "current $&current" >> operating_point.txt
let supply = v(vdd)
set supply = "$&supply"

* bisect the input offset for the trip of the gain stage
set low = -0.05
set high = 0.05
alter vin dc = $low
op
if v(xcmpa.o2) < $half_supply
  echo "error: comparator output low below the threshold"
  quit 1
end
alter vin dc = $high
op
if v(xcmpa.o2) > $half_supply
  echo "error: comparator output high above the threshold"
  quit 1
end
set step = 0
while $step < 30
  destroy all
  let trial = ($low + $high) / 2
  set trial = "$&trial"
  alter vin dc = $trial
  op
  if v(xcmpa.o2) > $half_supply
    set low = $trial
  else
    set high = $trial
  end
  let step = $step + 1
  set step = "$&step"
end
destroy all
let offset = ($low + $high) / 2
let offset_mv = offset * 1e3
echo "comparator_trip_offset_mv = $&offset_mv"
alter vin dc = $&offset

* measure the comparator at its first stage, referred to the ramp input
noise v(xcmpa.d2) vin dec 20 10 1g
setplot noise1
wrdata comparator_noise.txt inoise_spectrum onoise_spectrum

* measure the ramp current into the held output, 1 V per A, with each device's share
noise v(probe) vhold dec 20 10 1g 1
setplot noise3
wrdata current_noise.txt onoise_spectrum
set filetype=ascii
write current_devices.raw

* measure the threshold tap
noise v(vth_b) vhold dec 20 10 1g
setplot noise5
wrdata vth_noise.txt onoise_spectrum

* release the ramp at every coarse code
option noinit
foreach coarse 0 1 2 3
  let bit1 = floor($coarse / 2)
  let bit0 = $coarse - 2 * bit1
  let drive0 = bit0 * $supply
  let drive1 = bit1 * $supply
  alter vcoarse0 dc = $&drive0
  alter vcoarse1 dc = $&drive1
  tran 1n 2u 0 5n
  wrdata ramp_c{$coarse}.txt v(ramp_r) i(vprobe)
  destroy all
end
.endc

.end
