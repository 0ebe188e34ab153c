Design notes
============

These notes record each failure met while the first cut was built, with its cause and fix.
Figures name the bench and corner that gave them. Every run was made on 2026-12-23 with
``signoff sim`` on the schematic netlists of the design as it stood at that step, so a figure
here describes that step, not the final design. The final figures are in the README.

Diffusion resistor breaks the divider
-------------------------------------

The first divider used res_generic_pd below vi, as planned. At 1 uA the DC operating point
put vi at 0.101 V where 0.077 V was expected, and every res_generic_pd segment read about
three times its value. A single res_generic_pd between two sources showed why: the currents
at its two ends differed by 0.19 uA while the well supplied 7 pA. The kit's parasitic
diode model of that resistor carries a series resistance scaled by an area factor of 1e12,
so ngspice loses about 1 uA of precision in Kirchhoff's current law. res_generic_nd, whose
diode model differs, balances to 1e-13 A. The divider now uses res_generic_nd below vi.
Its coefficient (+1422 ppm/K) changes the share of res_high_po that nulls the first order
from 0.69 to 0.57.

Comparator delay moves with supply
----------------------------------

The first comparator had a plain mirror load. Its preamplifier output crawled from one rail
to the trip point on a 0.6 mV/ns ramp, and the delay of both edges together (2 td) was
34, 30 and 27.5 ns at 1.62, 1.8 and 1.98 V (whole oscillator at tt, code 64). The frequency
then moved by -0.45% and +0.34% across the supply. The delay scaled as 1/vdd, which shows
a fixed overdrive on a slope that follows vdd. A 150 kohm clamp between the two load nodes
keeps the preamplifier near its trip point, and a small cascode on the gain stage's load
lightens its output. The supply shift at tt is now 0.36% (supply bench, tt).

False double toggles with a fixed time step
-------------------------------------------

With ``.tran 1n 8u`` and ngspice's default tolerances, some runs showed half periods of
2 ns and 508 ns. The same circuit with a 0.2 ns maximum step was clean. Runs with
reltol=1e-4 and trtol=1 and no maximum step were clean too, agreed with the 0.2 ns runs
within 0.01%, and took 19 s where the 0.2 ns runs took 49 s. Every bench now uses
reltol=1e-4 and trtol=1 and leaves the step to ngspice.

Slow start of the reference mirror
----------------------------------

The first mirror used 32/2 um devices and a 128/2 um comparator tail. The follower's
2.2 uA had to discharge about 5 pF of gate on pbias, so the first ramp began 2 us after
enable and the first good period ended near 4.6 us at tt. The mirror unit is now 16/1 um
and the tail 64/1 um. The start-up figure is 3.2 us at tt (startup bench).

Junction leakage of the divider at 125 C
----------------------------------------

With a 1 uA divider of 1 um wide res_generic_nd, the drift bench at tt gave -0.82% at
-40 C and -3.77% at 125 C. A DC run of the reference path showed that the tap ratio rose
by only 2.2% at 125 C where the resistor coefficients predict 4.4%. A lone res_generic_nd
of 759 um lost 1.3% of its current to the substrate at 125 C. The divider now runs at
2 uA, its res_generic_nd is 0.42 um wide (a fifth of the junction area for the same
resistance), and the share of res_high_po was set to 0.615 by a minimax calculation that
includes the second-order coefficients. The drift bench at tt gives -1.13% and -1.69%.

Slip in a trim segment
----------------------

The trim bench's DC sweep at tt showed a step of 0.955% at code 111 and steps near 0% at
codes 63 and 95. The 16 r segment had been drawn 4.384 um long, which is the length for a
larger value, where 3.883 um gives 16 r with its head. The segment was corrected.

DC sweep with the whole oscillator in the deck
----------------------------------------------

The first trim deck swept all 128 codes with a DC analysis while the whole oscillator sat
in the same deck. Every point needed gmin stepping, because the disabled comparator has
floating nodes, and the sweep had not finished after three minutes. The sweep now runs the
reference path alone in its own deck (benches/trim_sweep.sp).

Ramp current noise
------------------

The jitter bench at tt estimated 1.09 ns with 4 pF capacitors, of which 0.91 ns came from
the ramp current. Larger OTA loads (8/16 um) and comparator loads (4/4 um) took the current
term to 0.82 ns, but the comparator term rose to 0.77 ns and the total to 1.14 ns. A larger
OTA pair (80/8 um) raised the current term to 0.93 ns and was dropped. The capacitors were
then doubled to 8 pF and the reference current with them, which halves the ramp's white
charge noise for the same slope. The current term fell to 0.74 ns and the total to 1.08 ns.
A mirror unit of 64/2 um gave 0.98 ns but moved start-up at ss_cold from 4.3 to 4.6 us, so
the unit stayed at 32/1 um.

Mirror ratio moves with supply at ss_cold
-----------------------------------------

At ss_cold the supply bench gave 0.68%, against 0.26% at tt. A DC run of the reference path
at -40 C showed the mirror's output-to-input ratio rising by 0.9% from 1.62 to 1.98 V. The
64/0.5 um cascodes have enough drain-induced barrier lowering that the input and output
cascodes, whose drains sit at pbias and at the ramp, left their sources 1.6 to 3.2 mV apart,
and the main devices run with only 0.12 V across them. Cascodes of 128/1 um hold the ratio
within 0.02% over supply, and the supply bench at ss_cold gives 0.32%.

Trim range misses 1 MHz at the extreme corners
----------------------------------------------

With the law (320 + code)/(447 - code) the trim bench gave 0.528 to 0.977 MHz at ss_cold
and 1.017 to 1.875 MHz at ff_hot, so 1 MHz lay outside the range at both. A DC run of the
reference path showed that the corners moved the tap ratio vi/vth by -11% and +14%, where
the resistor coefficients account for about 4% in each direction. The 0.42 um wide
res_generic_nd hardly changes at the corners (its sheet resistance and its width move in
opposite directions), while res_high_po moves by 14%, so the ratio followed the poly corner.
At 1.5 um the res_generic_nd follows the poly corners to within about 7%. The divider now
runs at 4 uA, which keeps the junction leakage of the wider resistor near 0.2%, and the law
was widened to (275 + code)/(402 - code), whose largest nominal step is 0.61%. The trim
bench then gave 0.535 to 1.062 MHz at ss_cold and 0.946 to 1.869 MHz at ff_hot, with the
largest step 0.57%.

Switch resistance at code 127
-----------------------------

The supply bench at codes 0 and 127 gave 0.08% and 0.59% at tt. At code 127 every trim
switch is closed, and their on-resistance, 0.05 of each segment, added 2.3% to R without the
matching term in the divider that cancels it at code 64. The gate drive follows vdd, so R
moved by about 0.5% across the supply. The trim switches now carry 0.02 of their segments
and the divider switches 0.04. Code 127 then gave 0.39% (supply_ends, tt) and its drift fell
from 1.97% to 1.67% (drift_ends, tt). The smaller switch resistance steepened the steps at
the ends of the range to 0.595% at ss_cold, so the law was moved back to
(285 + code)/(412 - code), which gives at most 0.58% at every corner.

Comparator delay over supply
----------------------------

The comparator delay bench drives the comparator from a real ramp (mirror into an 8 pF
capacitor) in both phases. With the 150 kohm clamp and a 10 uA tail, tdA + tdB moves by
2.60 ns at tt, 4.28 ns at ss_cold and 1.74 ns at ff_hot between 1.62 and 1.98 V, against the
2.5 ns budget, and the comparator's share of the jitter estimate is 0.77 ns at tt. The
attempts, each with the shift at tt and ss_cold (comparator_delay bench):

1. A 300 kohm clamp gave 2.47 and 3.72 ns, and 600 kohm gave 2.35 and 3.35 ns with the
   comparator jitter down to 0.31 ns. 1.2 Mohm gave 4.12 and 5.36 ns.
2. Twice the gain-stage load current gave 2.10 and 3.07 ns, and a 2/0.5 um gain stage
   1.82 and 2.69 ns.
3. Twice the tail current gave 1.67 and 2.40 ns. A 50 fF MIM capacitor on d2 lowered the
   noise but added a lag that moves with supply (3.65 and 4.77 ns), so it was dropped.
4. A 24/0.75 um pair and 4/8 um loads with a 1/1 um gain stage gave 0.39, 1.36 and 1.08 ns
   at tt, ss_cold and ff_hot, with 0.199 V left across the tail at the trip at ss_cold.

The last met the row at every corner, drew about 14 uA more, cut the comparator's jitter term
to 0.30 ns at tt and lowered f at code 64 by 0.35%. It was not adopted. In the trim bench at
ff_hot it toggled twice during start-up (half periods of 21 ns and 4 ns at code 127),
because a narrow glitch of cmp clocks the flip-flop without a full-width pulse through the
blanking RC, so the blanking never starts. The blanking must start on the phase change
itself before this comparator can be used, and the row stays open until then.
