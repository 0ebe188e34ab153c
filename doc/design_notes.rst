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


Second revision
===============

The notes below record the work that added the swapping mirror, the converter sized for noise,
the coarse range select, the resized comparator and the blanking started by the phase change.
Every run was made on 2026-12-23 with ``signoff sim`` on the schematic netlists, or with study
decks built from a signoff run folder where a note says so.

Study decks were not committed. Noise figures are .noise runs of the reference path at code 64, tt, with the ramp
held at vth/2 and the comparator as the load on pbias and pcas.

Ramp current noise by block
---------------------------

Density of the ramp current at 300 kHz, split by device over 200 to 400 kHz:

.. list-table::
   :header-rows: 1

   * - Block
     - Before (pA/rtHz)
     - After (pA/rtHz)
   * - converter
     - 3.86
     - 1.60
   * - mirror
     - 1.42
     - 1.42
   * - divider (vi tap)
     - 1.00
     - 0.99
   * - trim resistor
     - 0.94
     - 0.94
   * - total
     - 4.32
     - 2.55

The converter tail went from 2.4 to 9.7 uA (44/2 um), the pair to 160/2 um (gm 85 uS at tt,
gm/I 17 /V) and the loads to 12/8 um (gm 57 uS). A 320/2 um pair gained only 2%. Loads of
4/16 um cut the load noise further but left the pair 36 mV across it at ff_hot, where it fell
into triode and rs stood 59 mV from vi. With 12/8 um loads the pair keeps at least 0.24 V at
ss and ff, 125 C, 1.62 V. The mirror stays at 32/1 um units in weak inversion, because pbias
sets the comparator tail and there is no headroom at ss_cold for a strongly inverted unit
(pcas is 0.29 V at code 127). Its slow noise now cancels over a period, like its mismatch.
The jitter bench does not model that cancellation.

Compensation
------------

With 1.4 pF (cc 36 um) the phase margin at ff_hot, code 127 was 56 deg. With 3.2 pF (40 um)
the loop bench gives 63.0, 67.4 and 59.4 deg and 22.6, 23.5 and 22.5 dB at tt, ss_cold and
ff_hot, both phases, codes 0 and 127.

Converter chop dropped
----------------------

A chopped 5T converter (eight nfet switches, load diode and output swapped with pol) was
built as a study cell. A transient of the reference path with the phase toggling at 1 MHz
gave a mean ramp current against the static converter of -0.20% at -40 C, -0.06% at 27 C
and +0.26% at 125 C (tt), although d1 and the follower gate were matched within about 0.1 V.
The charge of the swapped drain node does not cancel, as the review found. The converter
offset is static (0.54 mV sigma, its change from 27 C to -40 or 125 C adds under 0.05% to
the frequency spread), so the chop was dropped and the trim removes the offset.

Mirror swap
-----------

The swap switches at L 0.15 um made the DC operating point at -40 C end in NaN in some
decks (plds split, ff). At L 0.18 um the same decks converge. Under the present logic the
ramp that starts on the released capacitor begins within 2 mV of ground (whole oscillator,
tt, code 0), so the steering causes no kick.

Mismatch, reference path only (fixed seeds 1 to 40, DC at code 64):

.. list-table::
   :header-rows: 1

   * - Figure
     - Plain design
     - Swapped mirror
   * - ramp current over vth, phase A, sigma
     - 2.31%
     - 2.11%
   * - phase B, sigma
     - 2.28%
     - 1.96%
   * - frequency (harmonic mean of both phases), sigma, 27 C
     - 1.89%
     - 0.66%
   * - change of each sample from 27 to -40 C, sigma
     - 0.42%
     - 0.05%
   * - converter offset sigma
     - 0.72 mV
     - 0.54 mV

Whole oscillator, code 64, tt, mismatch in the four reference leaves only, seeds 1 to 6:
2.42% sigma plain, 0.65% with the swapped mirror.

Divider share
-------------

An override of the resistor corner parameters by .param lines after the library, or before
it, has no effect in ngspice. A header with an edited copy of parameters_res_nom.spice does.
The width deltas of res_high_po and res_generic_nd come from sw_polycd and sw_activecd in the
FET parameter files, so the split corners use edited copies of both (tt FETs, 1.8 V):
phdl is res_high_po 370 ohm/sq, heads 1.125, res_generic_po 55.6, polycd +5.5 nm with
res_generic_nd 108 ohm/sq, activecd -22.5 nm, and plds the reverse.

DC drift of ramp current over vth (-40 C / 125 C against 27 C, code 64), share scaled by a
(a 1.0 is the present 0.633):

.. list-table::
   :header-rows: 1

   * - a (share)
     - tt
     - ss_cold
     - ff_hot
     - phdl
     - plds
   * - 0.90 (0.570)
     - -1.09/-1.60
     - -1.24/-1.55
     - -0.92/-1.75
     - -1.44/-1.15
     - -0.66/-2.12
   * - 0.95 (0.602)
     - -1.31/-1.32
     - -1.42/-1.22
     - -1.14/-1.46
     - -1.66/-0.86
     - n.a./-1.84
   * - 1.00 (0.633)
     - -1.54/-1.02
     - n.a.
     - -1.37/-1.15
     - -1.87/-0.55
     - n.a.
   * - 1.05 (0.665)
     - -1.78/-0.70
     - -1.87/-0.60
     - -1.61/-0.83
     - -2.09/-0.23
     - n.a./-1.22

The DC minimax lies near a 0.97 (share 0.614), set by phdl at -40 C against plds at 125 C,
about 1.73% where the present share gives 1.87% at phdl. Some DC points at -40 C still fail
to converge (n.a.), and one run hung. The share was not changed in this cut.

Range at ff_hot
---------------

trim_code0 at ff_hot is 0.952 MHz against at most 0.95 (trim bench), 0.946 before. The
converter's systematic offset at code 0 rose from 0.21 to 0.49 mV at ff_hot (loop bench),
which gives about 0.3%. A 12/1 um follower lowers it to 0.30 mV but moves code 127 at tt
to -0.24 mV. The coarse select is expected to re-centre the range.


Resized comparator adopted
--------------------------

The comparator of attempt 4 was taken over unchanged: 24/0.75 um pair in its own well,
4/8 um nfet loads, 0.35/600 um res_high_po clamp (about 600 kohm), 1/1 um gain stage on a
64/1 um load, and a 128/1 um tail (about 19 uA). It met its own rows with margin, so no
further sizing was needed.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - tt
     - ss_cold
     - ff_hot
   * - tdA + tdB shift over 1.62 to 1.98 V (comparator_delay), ns
     - 0.388
     - 1.365
     - 1.082
   * - tail source-drain voltage at the trip (comparator_tail), V
     - 0.447
     - 0.199
     - 0.730
   * - comparator jitter term (jitter), ns
     - 0.296
     - 0.327
     - 0.290

A per-device .noise summary of the comparator at tt (output at d2, 250 kHz to 1 GHz) puts
the loads first (Mn2 2.1 mV, Mn1 1.4 mV), then the pair (1.9 mV each) and the tail
(1.3 mV, seen through the unequal loads), of 4.2 mV in all. The input switches give
0.75 mV each. A lower comparator term would cost bandwidth and so delay shift, and the
term is well below the ramp current's, so the sizes were frozen.

Jitter split by block
---------------------

The jitter bench now keeps each device's own spectrum in the ramp-current run (ngspice's
per-device noise summary, written as an ASCII raw file), and the estimate splits the
current term by leaf. At tt (ns rms): comparator 0.296, threshold 0.211, current 0.769, of
which converter 0.675, mirror 0.287, divider 0.166, trim resistor 0.157, other 0.008. The
estimate is 0.851 ns. The largest single device is the converter's nfet load (xmld2).

Blanking started by the phase change
------------------------------------

The review found that an RC into one inverter gives qw = NOT q, so ready would only be high
inside the window. The delay is non-inverting: an RC (res_high_po 0.35/190 um, MIM
20 x 20 um) into a buf_1, and ready = q XNOR qw.

With the RC fed by q alone there is still no escape when cmp is already high before the
first toggle. A comparator without tail current drives cmp high in phase B (o2 is pulled
high, and the polarity swap passes o3). A DC sweep of the supply with the released
capacitor at 0.4 V (study deck) showed the comparator dead below about 0.8 V at tt, 0.9 V
at ss_cold and 0.6 V at ff_hot, with cmp high in phase B throughout. Then clkint is high from
power-up, q and qw agree, ready stays high and no edge ever comes. The RC is therefore fed
by q XOR clkint. In normal operation clkint is high for well under 1 ns, so the RC input
is q moved by that pulse. While clkint stays high, qw moves after one window, ready falls,
clkint falls, and one window later ready rises again and gives a clock edge.

Whole-oscillator study decks (codes 0 and 127) gave these ready-low windows, the longer one
after q falls, because the buffer trips below mid-supply:

.. list-table::
   :header-rows: 1

   * - Corner, code
     - window, ns
     - shortest half period, ns
   * - tt, 127
     - 82 and 111
     - 358
   * - ss_cold, 127
     - 106 and 158
     - 472
   * - ff_hot, 127
     - 62 and 87
     - 244
   * - ff_hot, 0
     - 80 and 99
     - 525

In every window cmp stayed below 2 mV after the swap and was low at the window's end, and
no clkint edge came inside a window, so the escape does not fire in normal operation. The
21 ns of comparator settling seen before came with the old reset order; with the new one
cmp falls at the swap.

Reset sequence
--------------

rst1 = NAND(sa, en) and rst2 = NAND(sb, en), which is NOT sa OR en_b. Measured from the pol
edge in the study decks at code 127 (ns):

.. list-table::
   :header-rows: 1

   * - Corner
     - old switch opens
     - old capacitor resets
     - new switch closes
     - new capacitor released
   * - tt
     - 0.03
     - 0.37
     - 0.48
     - 0.86
   * - ss_cold
     - 0.02
     - 0.60
     - 0.47
     - 0.99
   * - ff_hot
     - 0.01
     - 0.32
     - 0.37
     - 0.70

Both capacitors are in reset from the old reset to the new release, 0.4 to 0.5 ns.

Power-up bench
--------------

The supply now ramps from 0.7 V, where the comparator is dead at tt and ss_cold and
the logic holds its state. The first version set only the flip-flop's slave node. With cmp
high the clock is high, so the slave follows the master, and the master left to the
operating point flipped the state 0.1 us after the start, which gave the faulty logic the
edge it needs. The master node (a_543_47#) is now set as well. The blanking node qrc is set
too, because with cmp high the operating point balanced the blanking loop at mid-supply.

Coarse ladder off centre
------------------------

The first coarse select put 7.2 pF fixed and units of 0.8 and 1.6 pF on each ramp (7.2 to
9.6 pF). Worked through the measured corners, it left code 127 near 1.06 MHz at ss_cold with
the slow split corner, so 3 sigma of the remaining reference mismatch would have taken it
below 1.05 MHz. A fixed part of 6.6 pF with 1 and 2 pF units (6.6 to 9.6 pF) was chosen. With
the split resistor corners the split bench then gave 1.104 MHz at code 127 and coarse code 0
at ss_cold (poly high, diffusion low) and 0.886 MHz at code 0 and coarse code 3 at ff_hot
(poly low, diffusion high), 5.1% and 6.7% beyond the marks (split bench, schematic, before the
reference path was changed).

Split resistor corners
----------------------

(first figures) split bench at ss_cold, poly high and diffusion low: drift 1.85%, supply 0.29%.

Blanking loop without an operating point
----------------------------------------

With the blanking RC fed by q XOR clkint, the drift bench at tt and drift_ends at ff_hot
stopped at -40 C: the transient operating point failed after gmin and source stepping.
While en is low and cmp is high, clkint = ready and the loop from clkint through the RC,
the buffer and the XNOR back to ready inverts itself, so it has no stable DC solution. The
clock gate is now a three-input AND with en, so the loop is open while the part is disabled.
The drift bench at tt then gave 1.47% (drift, schematic).

Start-up escape counted as a double toggle
------------------------------------------

supply_ends at ss_cold gave no figure at 1.8 V and code 127. The comparator was still dead
when en rose, cmp stayed high, and the blanking escape toggled the flip-flop every 25 to
35 ns for about 0.3 us before the first ramp. The escape window is that short because the
RC, fed by q XOR clkint, reverses when ready falls and swings only between the buffer's
thresholds. The alternation check counts such a half period as a double toggle. Code 0 gave
0.05% (supply_ends, ss_cold, schematic). In the CI run of 17a237b, with the blanking gate
held by en and the extracted comparator, the same bench gave 0.48% at ss_cold, and the row
failed instead at ff_hot (1.12% at code 127). That failure came from the gain stage's trip point
(see Gain-stage trip point).

Crossings
---------

The loop, comparator_delay and startup benches were run once at four crossings of the
ranges (``make crossings`` with those three benches, schematic comparator, 2026-12-23):
slow and cold at 1.98 V (ss_cold_hv), fast and hot at 1.62 V (ff_hot_lv), slow devices with
low passives (ss_rc_low, 1.62 V, -40 C) and fast devices with high passives (ff_rc_high,
1.98 V, 125 C). Every row held. The trim and powerup benches were not run at the crossings.

.. list-table::
   :header-rows: 1

   * - Crossing
     - phase margin, deg
     - gain margin, dB
     - comparator delay shift, ns
     - first period, us
   * - ss_cold_hv
     - 60.4
     - 21.4
     - 1.25
     - 3.44
   * - ff_hot_lv
     - 62.4
     - 23.8
     - 1.12
     - 2.00
   * - ss_rc_low
     - 62.8
     - 22.1
     - 0.81
     - 2.40
   * - ff_rc_high
     - 63.1
     - 23.8
     - 1.04
     - 3.08

Extracted comparator
--------------------

The comparator was drawn in Magic from the kit's generators (layout/hoiro_comparator.tcl)
and passes DRC and LVS. Its first drawing (17a237b, 4341 um2) slowed the comparator and
made its delay move with supply. Its own bench, the comparator alone on ramps with a bench
mirror for pbias and pcas, gave a delay shift of 2.08 to 2.88 ns over the corners against
2.5 ns (signoff run of signoff/hoiro_comparator.toml), and the whole oscillator 2.32 ns at
tt and 3.08 ns at ss_cold (comparator_delay, CI run of 17a237b), where the schematic gave
0.62 and 1.25 ns.

The node capacitances of the extracted netlist put the cause on two nodes. The clamped
preamplifier output d2 carries about 11 fF of wiring and the gain-stage output o2 6 to 8 fF
(the 13 um cascode Mplc and the inverter at the far end of the row). With every wiring
capacitor removed from the extracted netlist, a study deck gave 0.58 ns at tt and 1.18 ns
at ss_cold, close to the schematic. The shift does not scale with the delay. The tail and
gain-stage currents follow vdd through the mirror and the ramp slope follows vdd too, so
every slow node adds a delay term that falls with supply.

Attempts on the delay shift, each with the figures of the bench named:

1. The gain stage Mn3 was cut from 1/1 to 0.5/0.5 um to unload d2. The comparator alone gave
   1.60, 2.51 and 1.95 ns at tt, ss_cold and ff_hot (signoff run of the comparator
   configuration).
2. The clamp was swept on the extracted layout with Mn3 at 0.5/0.5 um (study decks, edited
   extracted netlist, comparator alone, tt/ss_cold/ff_hot): 0.35/525 um gave 1.65, 2.17 and
   1.70 ns, 0.35/450 um 1.78, 2.07 and 1.74 ns, 0.35/375 um 2.38, 2.34 and 2.15 ns, and
   0.35/300 um 3.02, 2.82 and 2.83 ns. Before that, with Mn3 at 1/1 um, 300, 150 and
   75 kohm were all worse (2.9 to 5.6 ns at ss_cold). The 450 um clamp was kept. In the
   whole oscillator it gave 1.76, 3.03 and 1.87 ns (comparator_delay).
3. The tail and the gain-stage load were made 1.5 times wider (192/1 and 96/1 um) with the
   450 um clamp. The whole oscillator gave 2.88 ns at ss_cold (comparator_delay) and the
   comparator alone 2.88 ns at ff_hot, for about 15 uA more supply current, so it was not
   kept.

Two floorplans were also tried and dropped. With the clamp row at the bottom of the cell d2
rose to 15.3 fF and ss_cold to 2.76 ns. With the output stage moved into the pair's row o2
rose to 12 fF, ss_cold to 2.81 ns and the area to 6456 um2 (comparator alone).

Gain-stage trip point
---------------------

With Mn3 at 0.5/0.5 um, code 127 at ff_hot drifted 3.27% (drift_ends, ff_hot) and moved
1.09% over supply (supply_ends, ff_hot). A DC run of the reference path at ff (study deck)
gave a ramp current over vth that falls by 1.7% from 27 to 125 C at code 127, while the
transient gave a rise of 3.3%. The study transients at code 127 showed why. At 125 C one
ramp tripped the comparator 49 mV below vth and the other 37 mV above it, against a few
millivolts at 27 C. The gain stage Mn3 trips when d2 falls to the Vgs that it needs for the
load current, and a 0.5/0.5 um device needs far less than the 4/8 um loads that set d1, so
it tripped well away from the preamplifier's balance. At ff_hot the tail node sits near
1.30 V, so d2 can rise only about 80 mV above d1 before the pair leaves saturation. The
trip point then lies where the preamplifier gain differs in the two directions, and the
swap no longer cancels it. The sum of the two trip levels fell by about 40 mV against
27 C, which shortened the period by about 5%.

Mn3 at 0.5/1 um runs at about the loads' current density and trips near the balance. Code
127 at ff_hot then moved -1.21% at -40 C and -1.34% at 125 C (study transients). 0.5/1.5 um
gave +17% at 125 C, so the trip point must stay below the top of d2's swing there, and
0.5/0.75 um gave 2.28% (drift_ends, ff_hot). With 0.5/1 um (signoff sim, 2026-12-23):

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - tt
     - ss_cold
     - ff_hot
   * - drift at codes 0 and 127 (drift_ends), %
     - 1.70
     - 1.74
     - 1.66
   * - supply at codes 0 and 127 (supply_ends), %
     - 0.46
     - 0.47
     - 0.23
   * - tdA + tdB shift (comparator_delay), ns
     - 2.49
     - 3.71
     - 1.74

The trip point now sits near balance, where the second stage sees less overdrive, so the
delay shift rose at tt and ss_cold. 0.5/0.75 um gave 3.39 ns at ss_cold. The row
comparator_delay_shift stays pending with the figures above. It is a budget that guards
the supply rows, and those rows are met with this comparator. The comparator alone gave
2.57 to 2.69 ns over the corners (signoff run of the comparator configuration), so its row
stays pending too. The d2 headroom at ff_hot limits this preamplifier, because a trip point that mismatch
or process moves up comes close to it.

Crossings on the extracted comparator
-------------------------------------

``make crossings`` was run again with the 0.5/1 um gain stage (extracted comparator,
2026-12-23), now with the trim, comparator_tail and powerup benches as well. The trim bench
at ss_cold_hv first stopped, because the DC sweep of the reference path found no operating
point at ss, -40 C and 1.98 V (gmin and source stepping failed at a diffusion resistor's
junction). The sweep deck now seeds vth, vi, rs, pcas and pbias with .nodeset, which gave
the same sweep to within 5e-7 at ff_hot, where both converge.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - ss_cold_hv
     - ff_hot_lv
     - ss_rc_low
     - ff_rc_high
   * - phase margin (loop), deg
     - 60.3
     - 61.9
     - 62.7
     - 63.0
   * - gain margin (loop), dB
     - 21.4
     - 23.8
     - 22.1
     - 23.8
   * - tail source-drain voltage (comparator_tail), V
     - 0.496
     - 0.453
     - 0.177
     - 0.775
   * - tdA + tdB shift (comparator_delay), ns
     - 3.71
     - 1.74
     - 2.63
     - 2.42
   * - first period (startup), us
     - 3.48
     - 2.03
     - 2.43
     - 3.11
   * - first period after a supply ramp (powerup), us
     - 2.02
     - 1.05
     - 0.70
     - 1.55
   * - coarse code picked (trim)
     - 0
     - 3
     - 3
     - 0
   * - code 0 (trim), MHz
     - 0.625
     - 0.788
     - 0.770
     - 0.640
   * - code 127 (trim), MHz
     - 1.253
     - 1.563
     - 1.529
     - 1.279
   * - largest step (trim), %
     - 0.580
     - 0.569
     - 0.575
     - 0.640

Two rows miss at the crossings and are listed in signoff/pending. The delay shift misses at
ss_cold_hv and ss_rc_low. Its bench sweeps the supply itself, so ss_cold_hv repeats the
ss_cold case (see Gain-stage trip point) and ff_hot_lv the ff_hot case. The largest
trim step at ff_rc_high is the carry from code 63 to 64, 0.631% in the transient and 0.640%
in the DC sweep, where the law itself gives 0.576%. Fast switches against high resistors
leave the on-resistance that the divider's switches cancel at code 64 short of its
design share, and the law keeps only 4% of the limit in hand. With the coarse select the
7-bit range is wider than it needs to be (code 0 at 0.62 to 0.79 MHz and code 127 at 1.25
to 1.56 MHz at the crossings), so a law with larger fixed segments and smaller steps is
the fix. The carry at the sign-off corners lies between 0.46% (ss_cold) and 0.54% (ff_hot),
so the law's step must fall to about 0.5% to hold this spread under 0.6%. A smaller step
also narrows the range, and split_trim_code127 at ss_cold keeps only 3.5% beyond its mark at
coarse code 0, the fastest setting (CI run of 39b178e), so the coarse ladder must move
with the law. The change touches the divider, the trim resistor and the capacitors and
was not made in this revision. The cause proved to lie in the trim resistor's segments
instead (see Trim resistor of unit elements).

Whole oscillator at ss_cold
---------------------------

One whole-oscillator transient at ss_cold (1.62 V, -40 C, code 64, coarse code 1, extracted
comparator, 8 us) was run as a study deck from the supply bench's deck of the CI run of
39b178e. It saved the ramps, vth, cmp, clkint, ready, the blanking node and both resets.
The first half period after enable lasts 1297 ns, the second 705 ns, and from then on the
half periods are 638.4 and 657.6 ns. The ramps peak at 0.2600 and 0.2554 V against vth
of 0.2517 and 0.2501 V at the trips, so the edges lag vth by about 21 and 14 ns. Each of the
12 toggles has one clkint pulse, 0.80 to 0.84 ns wide. cmp stays high for 1.3 ns and is
at 0 V when ready returns, 114 and 167 ns after the toggle. The old capacitor is reset 0.34
to 0.98 ns after the pol edge. vth dips by 11 mV after one phase change and by 23 mV after
the other, and is back within 1 mV of its trip value about 250 ns later, well before the trip.

Third revision
==============

The notes below record the work that added the real-number model, the calibration engine
and its flow. Every run was made on 2026-12-23 with ``signoff sim`` on the netlists that the
sign-off simulates (extracted comparator, the other leaves as schematics), unless a note
says otherwise.

DC sweeps away from the corner's own supply
-------------------------------------------

The model was first to take the reference path's current and taps from DC sweeps of all
128 codes at the nine points of 1.62, 1.8 and 1.98 V by -40, 27 and 125 C. At tt, -40 C and
1.8 V the sweep found no operating point near code 34: gmin stepping and source stepping
failed, and ngspice named the junction diodes of the divider's res_generic_nd and a singular
matrix at the divider's switch nodes. Raising itl1 and itl2 to 500, gmin to 1e-10, a shunt
of 1e11 or 1e10 ohm, or sweeping down from code 127 moved the failure but did not remove it,
and an operating point per code failed at about one code in five. A transient that stepped
the code stopped at the first step, because the floor() decoders of the deck jump in time.
The sweep at the corner's own supply and temperature converges at every corner, as the trim
bench shows, so the model takes every code from that sweep, and its supply and temperature
terms come from transients that start with en low (next note).

Ramps of the opened oscillator
------------------------------

The model's capacitance and delays come from the oscillator opened between comparator and
logic (benches/model_ramps.sp): the comparator drives a copy of the logic's input gate,
and a source drives the logic's cmp input, so each pulse toggles the phase. In the first
deck each pulse came 1.6 us after the last, so a ramp ran on to about 1 V before it was
reset. The ramp after it was 12% short (415.8 ns against 468.9 ns in the whole oscillator,
tt, code 64, coarse code 1): a ramp far above vth leaves the swapped mirror's output device
out of saturation, and its nodes take the next phase to recover. With the pulse placed where
the comparator's output would reach the logic, the ramps were 482.07 and 468.57 ns against
482.1 and 468.9 ns in the whole oscillator, and the period 976.10 ns against 976.42 ns.

The bench now runs three passes over 14 points (every coarse code at code 64, codes 0 and 127
at coarse code 1, and code 64, coarse code 1 at the eight other points of the grid). The
first places each pulse 10% plus 30 ns behind a ramp estimated from the sweep and the drawn
capacitance, and gives the comparator delays and the first trip of C2, which the later
passes repeat exactly. The second places the pulse into phase A from that trip and the one
into phase B 5% late. The third places both from the second's trips, and its ramps and
logic delays are the ones kept. Two passes were tried first, with the pulse into phase B
placed 1% behind the first pass's ramp of C1. At ff_hot, code 127, that ramp came out more
than 1.2% short (its estimate was 16% long, as the low capacitor corner makes the drawn
capacitance an overestimate), while the comparator delay there is about 3 ns, so the pulse
came before C1's trip and the run failed.

Model delays
------------

The delays were first fitted as a quadratic in the logarithm of the ramp's slope over the
six block points. The fit left 1.6 ns at tt, 1.56 ns at ss_cold and 1.94 ns at ff_hot, and
the model disagreed with the transistors by up to 0.22% at ff_hot, code 64, a fitted point,
and by 0.05, 0.11 and 0.23% at the engine's code (model bench, the three corners). The delay
does not follow the slope alone, because the code also moves the comparator's bias through
vth and the mirror. The model now takes the delays at code 64 for each coarse code and their
change along the code from coarse code 1, as it does the capacitance, so the six block
points are exact. The supply and temperature terms of the delays are ratios, so that a
change measured at code 64, coarse code 1 scales with the delay at the other codes.

Icarus and the model
--------------------

Icarus 13 does not take unpacked array parameters, and ``table`` and ``expect`` are
keywords, so the first model did not compile. The model passes scalars to its quadratic and
names its grid quantity by number. The logic bench met two more faults of Icarus 13: a
ternary between two strings returns an empty string, which dropped the bench's findings so
that every case passed, and $isunknown on a concatenation gives wrong answers. The bench
joins its findings with if and else and applies $isunknown to a named vector.

Calibration engine
------------------

The first engine kept the coarse code whose count lay nearest 2048 counts, that is nearest
in period, while the production procedure keeps the one nearest in frequency. A sweep of 400
parts over the trim law found three parts near the midpoints between coarse codes where the
two differ. The engine now compares in frequency: across the target, the fast count 2048 - a
is nearer than the slow count 2048 + b when 2048 a + 2 a b < 2048 b, which needs one 13 by
13 bit multiplier. The first bench also held the final code to one count of the nearest,
but a choice between two measurements, each within one count, can be off by two counts, and
it expected fail at a range end that lay 0.019% beyond the target, inside the counting
error. The engine now fails any kept code more than 9 counts (0.44%) from the target, which
also catches a gap in the trim law (design review, row 35): a 1.2% gap from code 63 to 64
with 1 MHz in its middle left the first engine 0.88% off with no fail. The sweep
(``make logic-sweep``, 400 parts, seed 7919) has no miss.

Engine flow
-----------

At 1.60 V the slow cells are slower at -40 C than at 100 C (the input path is 0.7 ns longer),
so the flow's slow corner is ss at -40 C and 1.60 V, and its fast corner ff at -40 C and
1.95 V, the worst of the fast libraries for hold. With only a bound and a hold false path on
the asynchronous osc input, OpenSTA warned of a missing input delay and an unconstrained
endpoint. The constraints now give osc an input delay of 0 and keep the bound of 5 ns to the
synchronizer's first stage, which ignores clock latency.

Trim resistor of unit elements
------------------------------

The carry at ff_rc_high was split by study decks of the reference path (the trim bench's
sweep deck with a 0 V source in series with the trim resistor, 2026-12-24, on the netlists
of the trim bench). The step from code 63 to 64 is the sum of the step of vi/vth and the
step of 1/R, and the mirror adds nothing (under 0.0005%):

.. list-table::
   :header-rows: 1

   * - Step from code 63 to 64, %
     - tt
     - ss_cold
     - ff_rc_high
   * - ramp current over vth
     - 0.534
     - 0.472
     - 0.640
   * - vi/vth (divider)
     - 0.267
     - 0.263
     - 0.282
   * - 1/R (trim resistor)
     - 0.269
     - 0.211
     - 0.361
   * - 1/R, code 62 to 63, for comparison
     - 0.279
     - 0.284
     - 0.284

The trim resistor carried the error. Its segments of 8 to 64 r were res_high_po of four
lengths and those of 1 to 4 r res_generic_po. Each res_high_po length was set with its heads
at tt, but the heads and the body move apart over process and temperature, so the short
segments grow less than the long ones. At ff_rc_high the 64 r segment grew by 21.1% against
tt, the 8 r segment by 18.4% and the res_generic_po segments by 23.5% (operating points of
each segment alone). The 64 r segment then exceeded the sum of the six below it by 1.26 r,
against 0.97 r at tt, and the same mismatch put the step from code 7 to 8 at 0.162% where
its neighbours lie near 0.24%.

Every segment is now built from one res_high_po unit. The first cut used a 16 r unit
(2/4.03 um, 854 ohm at tt), with the 64 r and 32 r segments as four and two units in series
and the segments below 16 r as 2 to 16 units in parallel. In the same study decks the
largest step fell to 0.569, 0.571, 0.560 and 0.564% at tt, ss_cold, ff_hot and ff_rc_high,
and the smallest rose to 0.537% or more. The trim bench gave a largest step of 0.5707% at
tt and 0.5651% at ff_rc_high (``signoff sim``, 2026-12-24). But the heads take 23% of such
a short unit and carry no coefficient, so the segments' coefficient fell from about 474 to
394 ppm/K, and the drift null that the divider was set for moved. The drift at code 0 at
ss_cold rose from 1.740 to 1.869% (drift_ends, ``signoff sim``, 2026-12-24), and the model's
largest error over the range after a trim at 1.8 V and 27 C from 1.590 to 1.672% at tt
(``make records``). The 32 r unit gave 1.621% there with the earlier converter loads, and
1.650% with the final design (see Records on the model).

The unit is now 32 r (2/9.29 um, 1.71 kohm at tt), whose heads take about 12%. The 64 r
segment is two units in series, 32 r one unit, and 16 down to 1 r are 2 to 32 units in
parallel. The 285 r fixed part and the switches are unchanged. DC sweeps of the reference
path at ss, high passives and 1.62 V at -40, 27 and 125 C (study decks) gave at code 0 a
change of -1.863% at -40 C with the old segments, -1.994% with the 16 r unit and -1.912%
with the 32 r unit. The largest step in the study decks is 0.569, 0.570, 0.561 and 0.566% at
tt, ss_cold, ff_hot and ff_rc_high, again at the ends of the range, where the law itself
puts it. The trim bench gave 0.5706% at tt and 0.5673% at ff_rc_high (``signoff sim``,
2026-12-24), where the old segments gave 0.6398%. This was the first recorded attempt on
the row, and it met it.

``make crossings`` was run again on the final design, the 32 r unit with the 24/16 um
converter loads (extracted comparator, 2026-12-24). Every row held except the delay shift at
ss_cold_hv and ss_rc_low, which neither change touches:

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - ss_cold_hv
     - ff_hot_lv
     - ss_rc_low
     - ff_rc_high
   * - phase margin (loop), deg
     - 54.8
     - 56.3
     - 57.1
     - 57.4
   * - gain margin (loop), dB
     - 26.5
     - 26.0
     - 32.9
     - 26.4
   * - tail source-drain voltage (comparator_tail), V
     - 0.496
     - 0.453
     - 0.177
     - 0.775
   * - tdA + tdB shift (comparator_delay), ns
     - 3.71
     - 1.71
     - 2.62
     - 2.43
   * - first period (startup), us
     - 3.45
     - 1.88
     - 2.36
     - 3.01
   * - first period after a supply ramp (powerup), us
     - 1.84
     - 0.85
     - 1.23
     - 1.97
   * - coarse code picked (trim)
     - 0
     - 3
     - 3
     - 0
   * - code 0 (trim), MHz
     - 0.625
     - 0.788
     - 0.770
     - 0.640
   * - code 127 (trim), MHz
     - 1.253
     - 1.562
     - 1.529
     - 1.279
   * - largest step (trim), %
     - 0.576
     - 0.558
     - 0.567
     - 0.567

The startup bench counts up to the end of the first period after which every period lies
within 1% of the settled one. At ff_rc_high the first period lies just outside that band,
so the figure holds two periods. With the 16 r unit and the earlier converter loads the
first period lay 0.98% short of the settled one and the same bench gave 1.54 us (``make
crossings``, 2026-12-24).

Converter offset over supply
----------------------------

With the 32 r unit the CI run of 1f4cc37 missed reference_mismatch_supply: sample 7 of 30
moved 0.506% from 1.8 to 1.62 V against 0.5% (shift 1.49%, drift 1.65%). The earlier trim
resistor gave 0.497% on the same bench, so the row had had under 1% in hand. Sample 7 was
run again as study decks with the mismatch kept in one block of the reference path at a
time (2026-12-24). With the converter alone it gave 0.497%, and with the divider, the trim
resistor or the mirror alone 0.297 to 0.307%, the matched figure. The converter's offset is
a fixed voltage, while vi follows the supply, so its share of the ramp current changes with
the supply. In this sample it takes about 1.4% of the current at 1.8 V.

The offset of the 5T converter comes from the pair and from the loads, whose gm is 0.67 of
the pair's. The loads went from 12/8 to 24/16 um, with the same W/L and gate voltage and
four times the area. The study decks of sample 7 gave 0.460%. A 320/2 um pair with those
loads gave 0.428%, but its gate capacitance on the follower's source cut the phase margin at
ff_hot to 42.9 deg, so it was dropped. The larger loads alone left 46.6 deg at ff_hot, so
the compensation went from 3.2 to 4.2 pF (46 um). The loop bench then gave 56.6, 62.2 and
51.2 deg at tt, ss_cold and ff_hot, the startup bench 3.98 us at ss_cold, and an operating
point at ff, 125 C and 1.62 V left the pair 0.247 V, as before (``signoff sim``,
2026-12-24). The reference mismatch bench over 30 samples at tt (``signoff sim``,
2026-12-24) gave:

.. list-table::
   :header-rows: 1

   * - Row
     - 12/8 um loads, 3.2 pF (CI run of 1f4cc37)
     - 24/16 um loads, 4.2 pF
   * - reference_mismatch_shift, %
     - 1.49
     - 1.34
   * - reference_mismatch_drift, %
     - 1.65
     - 1.64
   * - reference_mismatch_supply, %
     - 0.506
     - 0.456

The CI run of 034df09 gave the same three figures. This was the first recorded attempt on
the row, and it met it.

Whole oscillator at ss_cold, final design
-----------------------------------------

The startup deck of the CI run of 034df09 at ss_cold was run again as a study deck at code
64 and coarse code 1 for 8 us, saving the ramps, vth, cmp, ready, pol, both resets, rs and vi
(2026-12-24). The half periods settle at 637.7 and 657.8 ns, the ramps peak at 0.2600 and
0.2554 V against vth of 0.2517 and 0.2499 V, and every toggle has one cmp pulse and one
blanking interval, as in the earlier run (see Whole oscillator at ss_cold). The first half
period lasts 1296 ns. The converter does not start cleanly: vi overshoots to 107 mV at
0.3 us, rs then falls to 0.5 mV at 0.6 us while vi sits near 73 mV, so the follower is off
and no ramp current flows, and rs overshoots to 103 mV at 1.2 us before it settles at
71.7 mV by 2 us. The startup row holds (3.98 us against 5 us), but the converter's start-up
path was not studied further here. It is mended in the fourth revision (Reference
start-up).

Model against the transistors
-----------------------------

The model bench at the three corners (``signoff sim`` of the model bench, 2026-12-23, three
passes and the delays exact at the block points) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - coarse code and code of the engine on the model
     - 1, 60
     - 0, 87
     - 3, 44
   * - engine's end on the model, % from 1 MHz (calibration)
     - 0.242
     - 0.091
     - 0.097
   * - transistors at the engine's code, % from 1 MHz
     - 0.244
     - 0.115
     - 0.084
   * - agreement at the engine's code, % (model_agreement)
     - 0.003
     - 0.024
     - 0.013
   * - agreement at codes 0, 64 and 127, %
     - 0.001, 0.000, 0.010
     - 0.036, 0.004, 0.028
     - 0.062, 0.000, 0.023
   * - agreement at the engine's code at the far temperature, %
     - 0.064 (125 C)
     - 0.035 (125 C)
     - 0.253 (-40 C)
   * - model's largest step between codes, % (model_trim_step)
     - 0.557
     - 0.560
     - 0.563

The engine picked on the model the same coarse codes as the transistor trim search, and at
ss_cold and ff_hot the same codes. At tt it picked code 60 (1.0024 MHz), where the trim
search on the transistors picked 59 (0.9971 MHz); code 60 is the nearer of the two on both.

The table above predates the unit trim resistor and the larger converter loads. With both,
the model bench in the CI run of 034df09 (2026-12-24) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - coarse code and code of the engine on the model
     - 1, 60
     - 0, 87
     - 3, 44
   * - engine's end on the model, % from 1 MHz (calibration)
     - 0.203
     - 0.081
     - 0.098
   * - transistors at the engine's code, % from 1 MHz
     - 0.232
     - 0.104
     - 0.108
   * - agreement at the engine's code, % (model_agreement)
     - 0.029
     - 0.023
     - 0.010
   * - agreement at codes 0, 64 and 127, %
     - 0.001, 0.026, 0.013
     - 0.032, 0.004, 0.056
     - 0.073, 0.018, 0.046
   * - agreement at the engine's code at the far temperature, %
     - 0.023 (125 C)
     - 0.081 (125 C)
     - 0.277 (-40 C)
   * - model's largest step between codes, % (model_trim_step)
     - 0.559
     - 0.557
     - 0.555

Records on the model
--------------------

``make records`` runs the model bench at the three corners and then, on each corner's model,
the engine at 40 points (1.62, 1.71, 1.8, 1.89, 1.98 V by -40, -15, 0, 27, 50, 85, 105,
125 C), and a trim at 1.8 V and 27 C held over the same points. With the 32 r unit in
the trim resistor and the 24/16 um converter loads (``make records``, 2026-12-24) there was
no miss:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - largest error after the engine at each point, %
     - 0.260
     - 0.261
     - 0.263
   * - trimmed at 1.8 V and 27 C to coarse code, code
     - 1, 60
     - 0, 84
     - 3, 42
   * - largest error over the range of that trim, %
     - 1.650
     - 1.693
     - 1.626
   * - at
     - 1.62 V, -40 C
     - 1.62 V, -40 C
     - 1.62 V, -40 C

With the earlier trim resistor the largest error over the range was 1.590, 1.712 and 1.644%
(``make records``, 2026-12-23), and the transistor full-range row at tt gave 1.572% (CI run
of 39b178e). With the final design that row gives 1.632% (CI run of 034df09). ``make
logic-sweep`` (400 parts drawn over the trim law, seed 7919, 2026-12-23) had
no miss.

Fourth revision
===============

The notes below record the repair of the measurements and of the sign-off's run time. Every
run was made on 2026-12-24 with ``signoff sim`` on the netlists that the sign-off simulates,
on a machine shared with other runs, unless a note says otherwise.

A clock that stops is measured as a running oscillator
------------------------------------------------------

The whole-oscillator measurements looked only at the last rising edges. A 1 MHz clock that
stops at 5.5 us of an 8 us run measured 1.000000 MHz, and a start-up waveform that stops at
4.1 us of a 10 us run gave a first period of 1.08 us and passed. A clock that stalls late in
a run would have been reported as a working oscillator.

Every whole-oscillator measurement now calls one check in ``python/hoiro/waveform.py``
(``check_running``). The clock's last edge, rising or falling, must lie within 1.5 half
periods of the end of the run, the half period being half the last full period. A clock that
fails the check raises a circuit failure, so a plain bench prints its figures as nan and its
row fails. The check is called by the settled frequency, the alternation check, the first
period, the mean current and the half periods of the mismatch bench, so it covers every bench
that measures the whole oscillator (startup, current, drift, supply, powerup, supply_ends,
drift_ends, trim, trimmed, fullrange, split, mismatch, model) and the start-up plot of the
datasheet.

Each plain bench that uses the check still gives its figure, equal to that of the CI run of
034df09 (``signoff sim`` at tt, 2026-12-24):

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure at tt
   * - startup
     - 2.618 us
   * - current
     - 52.246 uA
   * - drift
     - 1.531 %
   * - supply
     - 0.2929 %
   * - powerup
     - 1.6026 us
   * - supply_ends
     - 0.4566 %
   * - drift_ends
     - 1.7413 %

In those runs the time from the last clock edge to the end of the run was at most 0.99 half
periods (drift, supply and current at 27 C and 1.8 V, 8 us runs), against the 1.5 allowed.

Corner supply of the plain benches
----------------------------------

``python/hoiro/post.py`` took 1.8 V when SIGNOFF_VDD was missing, so a bench run outside
``signoff`` at another corner would have been measured at the wrong level without notice.
A missing, empty, non-numeric or non-positive SIGNOFF_VDD now stops the measurement with a
message that names the variable. ``python/hoiro/decks.py`` uses the same reading.

Jitter estimate at the corner's own capacitance
-----------------------------------------------

The jitter estimate used C = 7.7 pF (coarse code 1 and the ramp node's share) at every
corner, while the MIM corner moves the capacitors by about 11% and the coarse code that the
trim procedure picks is 1, 0 and 3 at tt, ss_cold and ff_hot. The jitter bench now releases
a ramp on the real hoiro_caps at each coarse code, with the reference path at code 64 and
the comparator and the logic's gate as loads. The estimate takes the slope s between vth/4
and 3 vth/4, and C = I / s with I the current through a probe between the reference path
and the capacitors in the same run. The probe misses the wire and the mirror's drain on its
other side, 60 to 70 fF, so each ramp current lies about 1% below the operating point's and
C is that of the node beyond the probe. The slope, which sets the half period and the
comparator and threshold terms, includes it.

The estimate is made at each of the four coarse codes, and the row gives the largest. Every
term grows with C, and a part's coarse code at a corner depends on its resistors, so the
largest holds whichever code the procedure picks and needs no trim search. It is coarse
code 3 at every corner. At tt and ss_cold coarse code 3 runs well below 1 MHz at code 64, so
there the bound overstates the jitter of a trimmed part. Each code's estimate is printed
(``period_jitter_coarse0_ns`` to ``period_jitter_coarse3_ns``).

.. list-table:: Period jitter estimate, ns rms (jitter bench, 2026-12-24)
   :header-rows: 1

   * - Corner
     - Before (7.7 pF)
     - Coarse 0
     - Coarse 1
     - Coarse 2
     - Coarse 3 (row)
     - At the procedure's coarse code
   * - tt
     - 0.573
     - 0.524
     - 0.577
     - 0.629
     - 0.681
     - 0.577 (coarse 1)
   * - ss_cold
     - 0.742
     - 0.731
     - 0.808
     - 0.883
     - 0.958
     - 0.731 (coarse 0)
   * - ff_hot
     - 0.725
     - 0.594
     - 0.667
     - 0.740
     - 0.813
     - 0.813 (coarse 3)

The ramp capacitance beyond the probe was 6.71, 7.71, 8.72 and 9.72 pF at tt, 7.47 to
10.86 pF at ss_cold and 6.04 to 8.70 pF at ff_hot over coarse codes 0 to 3. The row stays met
at every corner. At ss_cold it has 4% in hand (0.958 ns against 1 ns), where the fixed
capacitance gave 26%. At ff_hot the fixed capacitance had understated the estimate at the
coarse code that the procedure picks (0.725 against 0.813 ns).

Reference sweep at fast devices and low temperature
---------------------------------------------------

At ff, -40 C and 1.98 V the DC sweep of ``benches/trim_sweep.sp`` stopped at code 1 with
"timestep too small" on a junction diode of the divider's res_generic_nd, and the trim bench
gave no figure. This happened with high passives (after 119 s of CPU) and with low
passives (after 783 s), in study runs of the old deck (``signoff sim``, 2026-12-24). Both
cases are now crossings in ``benches/crossings.toml``, ff_cold_hv with high passives and
ff_cold_hv_rc_low with low passives, and ``make crossings`` runs them.

Two causes were found. The deck decoded the bits with floor() sources, so every switch
gate jumped by the whole supply from one code to the next. Source stepping, the last
fallback of ngspice, scales vcode_ref with the supplies, so the decoder jumped inside source
stepping as well, and source stepping failed at code 1. The second cause lies in the kit's
models. With ff devices at 0 C and below, an nfet_01v8 of 0.15 um length and about 5 um
finger width that is fully on and carries a few uA (Vds under about 1 mV) defeats DC Newton
at every point, however close the start. A single such switch into 20 kohm reproduces it.
Steps of 20 uV still fail, and reltol up to 1e-2, itl2 up to 2000, gmin, gshunt, rshunt,
KLU and dropping the HSPICE compatibility mode change nothing on that switch. The same
device converges at 27 C, at longer lengths, at one finger of 1 um, and in a transient with
the same steps.
The divider's and the trim resistor's switches are all of this kind.

Attempts, all at ff_cold_hv_rc_low unless named (study decks, ``signoff sim``, 2026-12-24):

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - bits ramped linearly between integer codes, eight points a code, default stepping
     - all 128 codes, but gmin and then source stepping at nearly every point, 401 s of CPU
   * - the same with itl2 = 500, four or eight points a code
     - gmin stepping at 430 of 509 points, 709 s at four points a code
   * - a transient that steps the code between plateaus (tt)
     - settles within 2 us, but wanders by 1.7e-6 of the DC current over the plateau
   * - ramped bits, gmin stepping skipped, no .nodeset (tt)
     - source stepping at 470 of 509 points, 81 s, and 2.5e-5 from the old sweep
   * - ramped bits, four points a code, gmin stepping skipped (kept)
     - all codes, source stepping at 435 of 509 points, 93 s

The sweep now moves each bit linearly from its value at one code to its value at the next
(a ``.func`` of the swept code, exact at integer codes) and runs four points a code, so that
each point moves the switch gates by a quarter of the supply. The control section keeps the
integer codes with vector indexing and writes ``sweep.txt`` as before (codes 0 to 127, ramp
current, vth and vi), so the readers are unchanged. ``.options gminsteps=0`` sends a point
that Newton cannot solve straight to source stepping, because gmin stepping fails on this
circuit at every such point and costs three times as much. The .nodeset stays. Without it
the first point lands loosely on the solution and most later points need source stepping
even at tt. The stand-in ngspice of the tests now recognises the new dc line.

At the corners the new sweep equals the old one within 1.2e-10 of the current, vth and vi
at every code (tt, ss_cold, ff_hot, ff_hot_lv, ss_rc_low and ff_rc_high). At ss_cold_hv 13
points fall back on source stepping, which converges to within reltol only, and the two
sweeps differ by up to 1.5e-5 there (both from ``signoff sim``, 2026-12-24). User CPU of the
sweep, on a machine shared with other runs:

.. list-table::
   :header-rows: 1

   * - Corner
     - Old sweep, s
     - New sweep, s
   * - tt
     - 0.52
     - 1.29
   * - ss_cold
     - 0.57
     - 1.80
   * - ff_hot
     - 0.44
     - 1.39
   * - ss_cold_hv
     - 0.68
     - 2.81
   * - ff_hot_lv
     - 0.47
     - 1.39
   * - ss_rc_low
     - 0.64
     - 1.94
   * - ff_rc_high
     - 0.46
     - 1.45
   * - ff_cold_hv
     - fails at code 1 after 119
     - 89
   * - ff_cold_hv_rc_low
     - fails at code 1 after 783
     - 93

The trim bench now gives its figures at both new crossings (``signoff sim
benches/crossings.toml trim``, 2026-12-24):

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_cold_hv
     - ff_cold_hv_rc_low
   * - coarse code picked
     - 0
     - 3
   * - f at code 0, MHz
     - 0.6321
     - 0.7804
   * - f at code 127, MHz
     - 1.2756
     - 1.5714
   * - largest step, % (code)
     - 0.5808 (126)
     - 0.5776 (126)

The step of 0.5808% with high passives is the largest seen at any crossing, 3.2% inside the
specification's 0.6%. Note that every point of these two sweeps is solved by source
stepping. A sweep of eight points a code agreed with the one of four within 2.5e-6.

Loop gain with the input pair's gate in place
---------------------------------------------

The loop bench broke the converter loop between rs and the input pair's gate with a 1 GH
inductor and drove the gate from an ideal source through 1 F. The gate, 160/2 um, then no
longer loaded rs, and its Cgd carried the test signal straight to the OTA output. The
phase margin came out up to 1.6 deg high, and at most corners the gain margin was read at 3
to 5 GHz, where the phase of that feed-through path crossed -180 deg, instead of at 10 to
16 MHz.

The bench now keeps the loop closed through a 0 V source and measures the loop gain by
double injection at the gate: a voltage injection gives Tv = -v(rs)/v(inject), a current
injection gives Ti = i(vinject)/i(vgate), and T = (Tv Ti - 1)/(Tv + Ti + 2). This was
chosen over a replica pfet on rs, because the input pair's gate couples to its tail and to
the OTA output, which both move with the loop's own signal, and a replica biased apart
cannot copy that. An ideal loop with a known gain (gain 100 with a 1 kHz pole, 10 kohm
into 1 pF and 1 Mohm) came back within 4e-5 through the same sources and ``hoiro.loop``.
``hoiro.loop`` combines the two files of each code and phase and keeps its figures and
checks. The tests build Tv and Ti from known loop gains with a gate load Zs/Zl = s (2 kohm)
(1.7 pF), check the recovered margins, and check that a doubled, reversed or swapped current
ratio, a missing or garbled current file, a file on other frequencies and a zero gate
current fail.

Margins, worst of codes 0 and 127 in both phases (``signoff sim``, 2026-12-24):

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin before, deg
     - Phase margin after, deg
     - Gain margin before, dB
     - Gain margin after, dB
   * - tt
     - 56.62
     - 55.36
     - 26.32
     - 29.71
   * - ss_cold
     - 62.16
     - 61.16
     - 33.41
     - 30.24
   * - ff_hot
     - 51.22
     - 49.70
     - 25.32
     - 29.78
   * - ss_cold_hv
     - 54.81
     - 53.36
     - 26.47
     - 28.36
   * - ff_hot_lv
     - 56.34
     - 55.15
     - 25.95
     - 29.93
   * - ss_rc_low
     - 57.07
     - 55.93
     - 32.89
     - 29.17
   * - ff_rc_high
     - 57.42
     - 56.13
     - 26.39
     - 30.80
   * - ff_cold_hv
     - 55.32
     - 53.86
     - 24.29
     - 28.86
   * - ff_cold_hv_rc_low
     - 50.33
     - 48.71
     - 23.21
     - 28.00

Every phase margin fell by 1.0 to 1.6 deg. The gain margin fell where the old bench had
already found -180 deg near 10 MHz (ss_cold, 33.4 to 30.2 dB, with -180 deg now at 9.8 MHz
instead of 12.7 MHz, and ss_rc_low). Elsewhere it rose, because the old figure was read on
the feed-through at GHz (ff_hot, -180 deg at 3.08 GHz before and 16.2 MHz after). The
lowest phase margin is now 48.7 deg at ff_cold_hv_rc_low and 49.7 deg at ff_hot, against
the specification's 45 deg.

Print step of the transients
----------------------------

ngspice takes the print step of ``tran`` as its largest time step when no other is given, so
``tran 1n`` held every whole-oscillator run to 1 ns steps along the ramps, where nothing
happens. A run at tt, code 64, coarse code 1 took 11494 points and 33.8 s of CPU at 1 ns,
and 5562 points and 24.1 s at 5 ns. The settled frequency moved by 4.2e-5 at tt (1.024085
against 1.024043 MHz), by 3.3e-6 at ss_cold, code 0, coarse code 0, and by 3.6e-6 at ff_hot,
code 127, coarse code 3 (study copies of the trim bench's deck from the CI clone of
ca936c1). Looser tolerances were tried as well and dropped: trtol = 3 or 7, or reltol = 3e-4,
gave single periods 1% short and runs that no longer settled. Every whole-oscillator run and
the model's ramp runs now use a 5 ns print step with reltol = 1e-4 and trtol = 1.

Runs that end once the clock has settled
----------------------------------------

The fixed stop times (8 to 10 us, 6 us for the mismatch runs) were set for the slowest
corner and simulated three to six settled periods that no figure read. Every
whole-oscillator run now halts on ngspice breakpoints on the clock (``stop when`` and
``resume`` in the control section): after at least four rising edges, as soon as the last two
periods agree within 5e-5, and after 16 rising edges in any case. A run whose clock stops
goes on to 32 us, and the stopped-clock check then refuses it. A breakpoint does not disturb
the integration: the halted run at tt had the same edges as the uninterrupted one to the last
digit written. The measurement's settling check was tightened from 5e-4 to 1e-4 at the same
time. With the first cut of this scheme, which stopped at the fifth rising edge, supply_ends
at tt gave 0.423% at code 127 against 0.457% from the 10 us runs, because the periods after
the slow start of the reference were still moving by 4e-4. With the settling rule it gives
0.457% and drift_ends 1.743% (1.741% before).

The plain decks of drift, supply, drift_ends, supply_ends, startup and current held the
same transient each, so they are now command benches (``python/hoiro/points.py``) that write
their decks through the runner, and ``post.py`` measures the same files as before.

Shorter sign-off
----------------

The CI run of ca936c1 on a clean clone took 84.6 minutes and 361 minutes of CPU on 8 cores,
with up to three single-threaded study runs sharing the machine (the CI run of that commit
without them took 47 minutes). These changes cut the run without dropping a row, corner or
sample:

- The comparator and reference-path mismatch runs are one bench (``mismatch``). Each sample
  runs the matched oscillator once for both, seven runs in place of eight.
- model_trim_step reads a short bench, ``model_law``, that sweeps the reference path at the
  corner and runs the real-number model on that code law alone (drawn capacitance, no edge
  delays, which only shorten the steps). Its planted fault no longer reruns the whole model
  bench. At tt it gives 0.5706% against 0.5587% from the full model at the engine's coarse
  code, and 1.0684% with the planted length typo.
- The transistor trim search starts at the code that the corner's reference sweep predicts
  from code 64 and walks to the two codes beside 1 MHz. It ends on the code of the successive
  approximation (60 at tt, 0.2276%) with two or three transients in place of eight or nine.
- The power-up bench runs one copy of the oscillator a run, one run for each flip-flop state,
  on a supply ramp of 5 us in place of 20 us. Two copies in one deck made every edge of
  either copy a time step of both. The comparator still wakes during the ramp, and the
  planted blanking fault still stops the clock in phase B at every corner (powerup bench on
  a patched copy, tt, ss_cold and ff_hot).
- Figures at tt after the changes: supply 0.2915%, drift 1.5312%, current 52.25 uA, startup
  2.618 us, powerup 1.675 us, trim step 0.5706%, model agreement 0.03% and calibration
  0.1984%, mismatch over two samples within the earlier ranges.

With these changes and the start-up circuit below, ``.ci/run`` on a clean clone with an
empty HOME took 11.3 minutes on 8 cores (9729f3f, the machine to itself) and 38.2 minutes
held to two cores with ``taskset -c 0,1`` (bbec22c, with study runs on the other six cores),
73.4 minutes of CPU each. The README lists the CPU time of each bench.

Reference start-up
------------------

With en low the converter's tail, the follower and the mirror are off, pcas and pbias sit at
vdd and the OTA output (the follower gate) at 0 V. In the earlier circuit every node then came
up on the small currents of the circuit itself. The tail bias nb took about 0.2 us, the OTA
output slewed from 0 V on its 4.2 pF of compensation with a 6.7 uA tail (0.35 to 1.0 us at
ss_cold), and only then did the follower pull pcas and pbias down from vdd, with about 4 uA
against the mirror's gate capacitance (1.0 to 1.6 us). The capacitors were released at en, so
the first ramps ran on a current that was still moving, and the comparator woke on a weak
bias. The flip-flop also toggled within 2 ns of en at ss_cold and ff_hot.

Three changes were tried in study copies of the startup deck at ss_cold and ff_hot. Their
waveforms were read but not kept, so only what they showed is recorded here.

- Charge kicks alone. An inverter pair on en (enk_b, enk) pushes a fixed charge into each
  slow node at enable: Cknb (1 pF) into nb, Ckg (1.8 pF) into the follower gate, Ckd (1.2 pF)
  into d1 and Ckp (2 x 1.5 pF) into pcas. The compensation fell to 2 x 1.2 pF, so the follower
  gate keeps 4.3 pF. The reference came up within a few hundred nanoseconds, but with the
  capacitors still released at en the first phase was a runt at ss_cold, where the comparator
  woke during the first ramp, and short at ff_hot, where pbias undershot and the first ramp's
  current rose.
- A standby sink. A 6 Mohm resistor from pcas to vss while disabled held pcas near its
  level, but the disabled part then drew 0.7 to 7.8 uA, with a crowbar current through the
  comparator's output stage at ss_cold and 1.98 V. It was dropped. For the same reason the
  follower gate is not held near its working level while disabled, as first planned, but
  lifted by the kick at enable.
- Kicks and a start delay, adopted. The kicks stay, and hoiro_logic holds both capacitors in
  reset and the flip-flop cleared until run rises. run is en delayed by Rdl (res_high_po
  0.35/700 um) into Cdl (MIM 30 x 30 um) and a buffer, and Mdl clears the delay at once when
  en falls. run replaces en in the clock gate, the flip-flop's reset and the two reset gates.
  Mdpd holds d1 at 0 V while disabled, so every start begins from the same state.

The startup bench (code 0, coarse code 0) saves vi, rs, pcas, run and both ramps. Its runs
(``signoff sim signoff/hoiro.toml startup --corner ss_cold`` and ``--corner ff_hot``,
2026-12-24, the earlier circuit in a checkout of 0c116bd with the same vectors saved) give,
as a share of each node's settled level and counted from the rising edge of en:

.. list-table::
   :header-rows: 1

   * - Node, time after en
     - ss_cold before
     - ss_cold after
     - ff_hot before
     - ff_hot after
   * - vi at 200, 400, 600 ns
     - 105, 118, 102%
     - 116, 100, 99%
     - 134, 115, 98%
     - 94, 100, 100%
   * - rs at 200, 400, 600 ns
     - 49, 18, 1%
     - 143, 127, 102%
     - 35, 171, 111%
     - 77, 93, 102%
   * - pcas at 200, 400, 600 ns
     - 396, 397, 397%
     - 110, 98, 98%
     - 200, 138, 99%
     - 87, 99, 100%
   * - run rises
     - none
     - 872 ns
     - none
     - 651 ns
   * - first clock edges
     - 2, 1494, 2375 ns
     - 1678, 2471, 3283 ns
     - 1, 444, 862 ns
     - 1093, 1537, 1983 ns
   * - first half periods
     - 1492, 881, 794 ns
     - 806 (from run), 793, 812 ns
     - 443, 418, 444 ns
     - 442 (from run), 445, 446 ns
   * - settled half periods
     - 794, 812 ns
     - 793, 812 ns
     - 445, 446 ns
     - 445, 446 ns
   * - startup row
     - 3.980 us
     - 3.283 us
     - 1.752 us
     - 1.983 us

The reference is within 3% of its level by 600 ns at ss_cold and by 500 ns at ff_hot, and
rs, the slowest node, is within 2% from 855 ns at ss_cold and 570 ns at ff_hot. The first
ramp starts at run and lasts within 0.7% of the settled phase of C1 (806 against 812 ns at
ss_cold, 442 against 446 ns at ff_hot). At ss_cold rs overshoots to 164% at 100 ns, while
the capacitors are still in reset. At tt run rises at 781 ns, and the startup row gives
2.573 us and the powerup row 1.821 us. The powerup row gives 2.298 us at ss_cold and
1.080 us at ff_hot. Both rows keep more than 20% in hand at every corner (startup 34% at
ss_cold). The ff_hot startup figure grew by 0.23 us, because the first ramp now waits for
run.

The converter loop was measured again with the new compensation split (loop bench, worst of
codes 0 and 127 in both phases): 57.5 deg and 24.7 dB at tt, 62.0 deg and 25.7 dB at
ss_cold, 54.2 deg and 23.7 dB at ff_hot. ``make crossings`` on this circuit (2026-12-24)
gave at least 51.9 deg and 23.9 dB (ff_cold_hv_rc_low), startup at most 3.44 us (ff_rc_high),
powerup at most 2.36 us (ff_rc_high) and a largest trim step of 0.581% (ff_cold_hv). The
comparator delay shift misses there as before, 3.71 ns at ss_cold_hv and 2.55 ns at
ss_rc_low. In study runs the current drawn while disabled stayed at 0.04 uA at
ss_cold and 0.43 uA at ff_hot, as before. At ss_cold and 1.98 V it is 0.96 uA in the earlier
circuit as well. The planted blanking fault, now run in place of ready at the clock gate,
still gives no clock edge in the powerup bench at tt, ss_cold and ff_hot.

A study copy of the ss_cold startup deck that also saves vth, cmp, ready, qw, sa, sb and pol
(2026-12-24, the deck that ``signoff sim`` wrote, with the same .spiceinit) was read as a
waveform. cmp is high for the first 0.1 us while the comparator wakes, and nothing toggles,
because run is low. C1 is released at 0.9 us, and from then on each of the seven toggles has
one cmp pulse, ready falls with the toggle and returns 120 to 171 ns later, and the resets
alternate with the phases. The ramps peak at 259.0 and 255.7 mV against vth of 252.0 and
250.2 mV, the half periods alternate between 793.3 and 811.8 ns, and vth dips by 14.4 and
20.8 mV after the two phase changes, as recorded for the earlier circuit in Whole
oscillator at ss_cold.

Model ramps after a ramp left running
-------------------------------------

With Ckp on pcas the model bench at tt gave model_agreement 0.2815% against 0.0292% before,
and 0.9694% at code 127 against 0.0132%. The whole oscillator's own frequency in the same
runs moved by at most 0.02% (0.72298, 1.02417 and 1.44412 MHz at codes 0, 64 and 127, against
0.72299, 1.02404 and 1.44389 MHz), so the error lay in the opened-oscillator runs that give
the model its ramp times. Their first drive pulse came at 3 us, after the first ramp of C1
had run on to the supply, and one later phase separated it from the measured ramps. With half
of Ckp, code 127 gave 0.4146%, and with Ckp at 1 x 1 um 0.0334% overall.

The ramp runs now begin with a short pass 0 that stops 1.5 us plus two estimated ramps after
the start and finds the first trip of C1 after the start delay. Every later pass puts its
first drive pulse where the comparator's output would reach the logic after that trip, so no
ramp runs past vth by more than the comparator's delay, as in the running oscillator. The
later passes are 1.1 to 1.7 us shorter, which more than pays for pass 0. Model bench
results with pass 0 (``signoff sim signoff/hoiro.toml model`` at each corner, 2026-12-24):

.. list-table::
   :header-rows: 1

   * - Corner
     - Agreement at codes 0, 64, 127
     - model_agreement
     - Calibration
   * - tt
     - 0.0014, 0.0034, 0.0083%
     - 0.0000%
     - coarse 1, code 60, 0.2405%
   * - ss_cold
     - 0.0349, 0.0053, 0.0424%
     - 0.0279%
     - coarse 0, code 87, 0.0685%
   * - ff_hot
     - 0.0578, 0.0024, 0.0974%
     - 0.0052%
     - coarse 3, code 44, 0.1119%

Fifth revision
==============

These notes record the work that put the trim law, its units, the coarse ladder and every
passive of the reference path on sizes that the kit's layout generators draw. Study decks
were run on 2026-12-24 with the cells of the CI run of 9729f3f, the new trim resistor,
divider and capacitors swapped in, through the project's own command benches (trimrange,
split, points) and DC sweeps of ``benches/trim_sweep.sp``. They were not committed.

Trim step under mismatch
------------------------

The old law (285 + code)/(412 - code) steps 0.574 to 0.594% by itself, and the 2/9.29 um
res_high_po unit of 32 r gave the carry from 63 to 64 a sigma of 0.108%, so 14 of 30
mismatch samples stepped more than 0.6%. Two things were changed together. The law became
(496 + code)/(623 - code), whose nominal steps are 0.358 to 0.363%, and the trim unit became
res_high_po_5p73 of 8.44 um (16 r, r near 34 ohm at tt). Its body and head each give about
1.5 ohm of sigma, so the carry's sigma from the trim resistor fell to about 0.03% of f. The
fixed part is eight 36.4 um pieces of the same width (62 r each). The divider's tap sections
are res_generic_nd 2/5.675 um units (8 u, u near 42 ohm) and a fixed part of four 2/87.91 um
pieces (496 u). Rmid (two res_high_po_1p41 of 97.91 um) and Rtop (eight of 203.64 um) keep
the old resistances, so the poly share below vth, the divider current and vth are unchanged.

The kit's res_generic_nd has no mismatch term. The mismatch benches give every diffusion
resistor a stated body mismatch of 2.06 %um over the square root of its area
(``python/hoiro/stated.py``). The largest step of 30 samples in study DC sweeps of the first
attempt below was 0.404% without it, 0.418% with it and 0.460% with twice it.

Three attempts were made on the range and the loop, all at tt, ss_cold and ff_hot:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Change
     - Result
   * - 1: ladder 5.8 pF fixed with 1.4 and 3.2 pF units, trim and divider switches widened
       1.5 times to keep their shares of 0.02 and 0.04
     - Steps 0.345 to 0.349% on a matched part, worst of 30 samples 0.418%. The fast split
       part (poly low, diffusion high, ff_hot) gave 0.939 MHz at code 0 of coarse code 3,
       1.1% inside its mark, so 3 sigma of reference mismatch would have missed it.
   * - 2: units of 1.6 and 3.6 pF (reach 1.83) and r 2% lower, which the review of the change
       also found (design review, row 58)
     - The split parts gave 1.099 MHz at code 127 (ss_cold) and 0.910 MHz at code 0
       (ff_hot), 4.7 and 4.2% beyond the marks. The loop's phase margin at ff_hot, code 127
       fell to 49.9 deg, because the wider switches put about 1 pF more gate channel on rs
       when every segment is bypassed.
   * - 3 (kept): the old switch widths, so the trim switches carry 0.031 of their segments
       and the divider switches 0.062, still two to one
     - Phase margin 54.5 deg at ff_hot (study), steps 0.336 to 0.343%, worst of 30 samples
       0.408%. supply_ends 0.432, 0.442 and 0.417% and drift_ends 1.729, 1.758 and 1.670% at
       tt, ss_cold and ff_hot, against 0.466, 0.468, 0.199% and 1.744, 1.785, 1.702% before.
       The switches take 0.031 x 127/496 = 0.8% of R at code 127, less than the old 0.89%,
       because the fixed part is larger. Split parts 1.094 MHz at code 127 and 0.913 MHz at
       code 0, 4.2 and 3.9% beyond the marks.

Parallel units dropped by ngspice
---------------------------------

The first netlist from the schematics gave steps of up to 8.4% in the trim bench at tt (a
2.6% step at every change of bit 0). The parallel units had been written as one instance with
m = 16. The kit's fixed-width res_high_po models wrap the scalable model in a second
subcircuit, and in the sign-off decks ngspice drops the m of the outer instance, so the 1 r
segment was one unit of 16 r. A study deck of the same netlist honoured m in one context and
not in another, so m is not used on these models at all. Parallel units are now a vector
instance (Rs0[15:0]), one device each. The res_generic_nd and MIM models take m on their
own elements and keep it.

The same drop hit the mismatch benches. Their stated-mismatch wrapper of res_generic_nd is a
subcircuit around the kit's, and an instance of it with m = 8 gave one unit (337.6 ohm in a
small deck instead of 42.2 ohm), while the sign-off decks of 9bd3aaf happened to honour the m
(the vi steps of every trim_mismatch sample were near 0.184% a code). The rewrite now writes
one wrapper instance for each parallel unit, so each unit also draws its own factor, as the
kit's units do.

Bias resistors on the generators' widths
----------------------------------------

The converter's bias resistor (1/1076 um) became four res_high_po_1p41 of 378.6 um in series,
the mirror's (1/94.13 um) one of 133.2 um, with the same resistance at tt. The comparator's
clamp and the logic's two RC resistors were already 0.35 um wide and now use the
res_high_po_0p35 device, the same model. When the converter's leg was redrawn, its enable
switch's gate wire was left behind and the gate became a floating net, which the netlist
showed (XMbsw nbr net5). The wire was moved with the switch.

Capacitance on rs
-----------------

The trim units carry 0.106 fF/um2 of poly to substrate, about 6.4 fF a unit. The 37 units of
the switched segments give 0.24 pF and the fixed part 0.19 pF, against 0.16 and 0.02 pF
before. At code 127 every segment is bypassed, so at most the 0.24 pF of the segments and the
upper end of the fixed part sit on rs beside the unchanged switches. The loop bench gave
58.5 and 53.4 deg at codes 0 and 127 at ff_hot (``signoff sim signoff/hoiro.toml loop
--corner ff_hot``, 2026-12-24), against 54.2 deg at code 127 before.

Sign-off of the fifth revision
------------------------------

The CI run of 9bd3aaf (8 cores, clean clone, empty HOME, 2026-12-24) met every row but the
pending delay shift. The mismatch rows below come from the CI run of 0a2609a, whose stated
mismatch writes one instance a diffusion unit; every other row of the two runs is the same. The rows that moved most against the CI run of 9729f3f:

.. list-table::
   :header-rows: 1

   * - Row
     - Before (tt, ss_cold, ff_hot)
     - Now
   * - trim_step
     - 0.571, 0.572, 0.563%
     - 0.342, 0.343, 0.336%
   * - trim_step_mismatch, worst of 30
     - (0.714% in the review's sweep)
     - 0.402%
   * - split_trim_code127 at ss_cold, split_trim_code0 at ff_hot
     - 1.087, 0.880 MHz
     - 1.094, 0.913 MHz
   * - period_jitter
     - 0.653, 0.925, 0.802 ns
     - 0.701, 0.993, 0.846 ns
   * - full_range_accuracy (tt)
     - 1.625%
     - 1.978%
   * - reference_mismatch_supply, worst of 30
     - 0.369%
     - 0.410%
   * - loop_phase_margin
     - 57.5, 62.0, 54.2 deg
     - 56.5, 60.9, 53.4 deg
   * - startup
     - 2.573, 3.283, 1.983 us
     - 2.130, 2.698, 1.656 us

The jitter row takes the worst coarse code. At ss_cold that is coarse code 3, 11.0 pF where
the old ladder stopped at 9.6 pF, so the part runs at about 0.57 MHz with 873 ns half periods
and the mirror's and converter's current noise act over longer ramps (jitter bench at
ss_cold: current term 0.72 ns, comparator 0.58 ns, vth 0.37 ns). Coarse code 0, the one that
the ss_cold part is trimmed at, gives 0.61 ns. The row holds with 0.7% in hand.

The typical part now trims at code 41 of coarse code 1, where the old one trimmed at code 60.
Away from code 64 the switches' share of R no longer cancels against the divider's, and the
full-range error after a trim at 1.8 V and 27 C rose to 1.978%, 21% inside its row. The
reference_mismatch_supply row includes the stated mismatch of the diffusion resistors, which
no run before held.

``make crossings`` on 9bd3aaf (2026-12-24) met every row but the delay shift at ss_cold_hv
(3.52 ns). The delay shift at ss_rc_low, 2.55 ns before, is now 2.39 ns and met. The largest
trim step is 0.352% (ff_cold_hv_rc_low), the lowest phase margin 50.8 deg (ff_cold_hv_rc_low),
the longest start-up 2.87 us (ff_rc_high) and the longest power-up 2.14 us (ss_cold_hv).
``make logic-sweep`` with the new law (400 parts, seed 7919, 2026-12-24) missed no part.

CI on 9bd3aaf took 14.9 minutes on 8 cores (99.9 minutes of CPU) and 44.3 minutes held to two
cores (86.7 minutes of CPU), against 11.3 and 38.2 minutes before. The new trim_mismatch
bench takes 12.7 minutes of CPU for its 30 DC sweeps, and the larger netlists of the trim
resistor and the divider lengthen every whole-oscillator run a little.
CI on 0a2609a took 13.0 minutes on 8 cores (87.4 minutes of CPU) and 43.6 minutes held to two
cores (84.3 minutes of CPU), each with the machine to itself.
