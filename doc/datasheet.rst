HOIRO datasheet
===============

HOIRO is a 1 MHz trimmed RC relaxation oscillator for the SKY130 process (sky130A PDK). A
2-bit coarse code and a 7-bit trim code set it to within 0.5% of 1 MHz at the supply and
temperature of the trim, and it holds about 2.5% over 1.62 to 1.98 V and -40 to 125 C. A
calibration engine in synthesisable SystemVerilog sets both codes against a 16 MHz
reference, and a real-number model lets you simulate the oscillator with your chip's logic.

Design
------

One comparator serves two timing capacitors. In phase A the first capacitor ramps from
ground against the threshold vth while the second is held in reset. When the ramp reaches
vth, the comparator toggles the phase, and in phase B the roles of the capacitors change.
The comparator's inputs and its output polarity are swapped with the phase, so its offset
lengthens one half period and shortens the other by the same time and cancels over a full
period. The phase is the state of a toggle flip-flop, which is the clk output.

The ramp current comes from a mirror whose two main devices also exchange their input and
output roles with the phase. A mismatch e between them gives the ramps the currents
I(1 + e) and I(1 - e), and the error cancels to first order over the period. The converter
(an OTA and a follower) forces the tap voltage vi across the trim resistor R, so the ramp
current is vi / R. The period is

.. math::

   T = 2 C_{eff} R \frac{v_{th}}{v_i} + 2 t_d

where Ceff is the ramp capacitance that the coarse code selects and td is the delay of one
edge through the comparator and the logic. vth and vi are taps of one resistor divider, so
the supply cancels in their ratio. The logic blanks the comparator for about 100 ns after
each phase change, so one trip gives exactly one clock edge.

Block diagram
-------------

::

    vdd ──┬──────────────┬──────────────┬───────────────────────────────┐
          │              │              │                               │
     [divider]──vi──>[v2i: OTA + follower]──pcas──>[mirror]──ich1, ich2──>[caps C1 C2]<──coarse
          │   ^trim          │                     ^  │ pbias, pcas        │ reset
          │                [trimres]<──trim           v                    v
          └──── vth ─────────────────────────────>[comparator + swap]──cmp──>[logic]──> clk
                                           pol, polb  ^ sa, sb, pol           │
                                                      └───────────────────────┘

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Leaf
     - Contents
   * - hoiro_divider
     - res_high_po top and middle sections, two complementary binary-weighted
       res_generic_nd sections that slide the vi tap, a pfet power-down header and MIM filter
       capacitors
   * - hoiro_v2i
     - five-transistor OTA and nfet follower with 4.2 pF compensation and its own bias leg
   * - hoiro_trimres
     - 496 r fixed and seven binary-weighted segments built from one res_high_po_5p73 unit
       of 16 r, each bypassed by an nfet scaled with its segment
   * - hoiro_mirror
     - pfet low-voltage cascode mirror with swapped main devices and the output cascode
       steered to the running ramp
   * - hoiro_caps
     - two 5.8 pF MIM capacitors with nfet reset switches, and on each a 1.6 pF and a 3.6 pF
       unit that the coarse code switches in
   * - hoiro_comparator
     - input swap switches, pfet pair in its own well with a clamped nfet load, gain stage,
       inverters and output polarity swap, drawn in Magic
   * - hoiro_logic
     - sky130_fd_sc_hd toggle flip-flop, blanking started by the phase change,
       break-before-make phases, trim buffers and clock buffer

Ports
-----

.. list-table:: Oscillator ports
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - 1.62 to 1.98 V
   * - vss
     - ground
     -
   * - en
     - input
     - High runs the oscillator. Low powers every branch down, resets the phase and
       discharges both capacitors.
   * - trim0 to trim6
     - input
     - Trim code, trim6 is the MSB. Code 0 gives the lowest frequency and code 127 the
       highest.
   * - coarse0, coarse1
     - input
     - Coarse code 0 to 3 (coarse1 is the MSB) sets each timing capacitor to 5.8, 7.4, 9.4 or
       11.0 pF, so code 0 is the fastest setting.
   * - clk
     - output
     - Oscillator output, the phase of the toggle flip-flop, buffered by a kit cell

.. list-table:: Calibration engine ports (``rtl/hoiro_cal.sv``)
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - Reference clock, 16 MHz
   * - rst
     - input
     - Synchronous reset, active high. It sets trim to 64, coarse to 1 and clears busy, done
       and fail.
   * - start
     - input
     - Synchronous to clk. High while the engine is idle or done starts a calibration.
   * - osc
     - input
     - The oscillator's clk, asynchronous to the reference. It passes a two-flop
       synchronizer.
   * - trim[6:0]
     - output
     - Trim code to drive trim6 to trim0
   * - coarse[1:0]
     - output
     - Coarse code to drive coarse1 and coarse0
   * - busy
     - output
     - High while a calibration runs
   * - done
     - output
     - High from the end of a calibration until the next start or reset
   * - fail
     - output
     - Valid with done. High means that the part cannot be trimmed.

The engine's parameters are PERIODS = 128 (oscillator periods in one measurement window),
TARGET = 2048 (reference counts of a window at 1 MHz), SETTLE = 16 (periods discarded after
every code change) and TOLERANCE = 9 (counts from TARGET that a kept code may lie).

Trim and coarse ranges
----------------------

The trim code moves the vi tap up the divider and shortens R at the same time, so the
frequency follows the law

.. math::

   f \propto \frac{496 + code}{623 - code}

Code 0 gives 0.81 times and code 127 gives 1.23 times the frequency of code 64, a span of
1.58 by the law and about 1.52 with the switches' resistance. Every step between adjacent
codes is near 0.34%, so the nearer of the two codes beside the target is within about 0.17%
of it. The coarse code sets each ramp to 5.8, 7.4, 9.4 or 11.0 pF, and adjacent coarse ranges
differ by about 25%. They overlap, and at every corner, split resistor corners included, one
of them puts 1 MHz inside codes 0 to 127 with both 5% marks met. The production procedure
takes the coarse code whose frequency at code 64 lies nearest 1 MHz
(``doc/trim_procedure.rst``).

The mismatch figures use the kit's mismatch models of the transistors, res_high_po and MIM
capacitors. The kit gives the divider's res_generic_nd no mismatch term, so those resistors
carry a stated body mismatch of 2.06 %um over the square root of their area.

Electrical characteristics
--------------------------

The table below is generated from one sign-off run by ``doc/datasheet.py`` and names that run
in its caption. The corners are tt (1.8 V, 27 C), ss_cold (ss devices, high resistors and
capacitors, 1.62 V, -40 C) and ff_hot (ff devices, low resistors and capacitors, 1.98 V,
125 C). Every transistor bench simulates the comparator's extracted layout with its wiring
capacitance. The other leaves are simulated as schematics with estimated wire loads, because
they are not drawn yet. The trim rows run at the coarse code that the production procedure
picks at each corner. The drift and supply rows run at code 64 of coarse code 1, and their
code-end rows at codes 0 and 127 of coarse code 1. At coarse code 0, which the procedure
picks at ss_cold, the highest codes move more with the supply, and at code 127 the shift
can exceed 0.5%. Rows of the real-number model, the calibration engine and its routed
layout read "not measured" where the run did not hold those benches.

.. include:: characteristics.rst

Start-up
--------

The oscillator starts when en rises. Charge steps at enable bring the converter and the
mirror's bias near their working levels within a few hundred nanoseconds, and an internal
start delay holds both capacitors in reset until about 0.65 us (ff_hot) to 0.9 us (ss_cold)
after en (startup bench waveforms, 2026-12-24, in the design notes). The first ramp then
starts on a settled current, and clk gives its first edge about one half period later
(0.99 us at ff_hot, 1.22 us at tt, 1.48 us at ss_cold, code 0, coarse code 0, first_edge_us
of the startup bench in the CI run of 0a2609a). While en is low, clk stays low. The startup row counts from the rising edge
of en to the end of the first period after which every period lies within 1% of the settled
period, at coarse code 0 and trim code 0, the setting of a part whose trim is not loaded
yet. The powerup_start row covers a slow supply ramp from 0.7 V
with en tied high, from both states of the flip-flop. If the comparator wakes with its output
already high, the blanking logic gives a clock edge after one blanking window, so the
oscillator never stays stuck.

Supply current
--------------

The supply_current row is the mean current from vdd over two settled periods at code 64 and
coarse code 1 at tt (transistors, extracted comparator). With en low every branch is off. The current drawn while disabled is set by leakage and is not
characterised.

Jitter
------

The period_jitter rows are estimates, not transient results. ngspice has no periodic noise
analysis, and its devices are silent in a transient run, so the jitter bench makes three
.noise runs at the oscillator's operating point (code 64, on the schematic). The ramp slope
and capacitance come from a released ramp of the same run at each coarse code, so they follow
the corner's capacitors. The comparator's input noise above half the oscillation frequency
moves each trip independently, because the input swap cancels its slower part. The noise of
vth and of the ramp current is integrated over the window of a half period, and the part
below half the oscillation frequency adds coherently over the two halves. The three terms add
as a root sum of squares. The estimate is made at each of the four coarse codes, and the row
gives the largest, which is coarse code 3 at every corner because every term grows with the
capacitance. The stretch goal of 0.3 ns rms is not met. The converter is the largest
contributor to the ramp current's noise.

Area
----

The comparator core is drawn and measures 3987 um2 (layout bench of
``signoff/hoiro_comparator.toml``, DRC and LVS clean, extracted). The calibration engine,
routed by the stock OpenROAD flow on sky130_fd_sc_hd, measures 33168 um2 of die with
11718 um2 of standard cells in 1878 instances before fill (flow bench of the CI run of
034df09, 2026-12-24, routed layout). The divider, converter, trim resistor, mirror, capacitors
and logic are not drawn yet, so the full area of the oscillator is not known.

Real-number model
-----------------

``model/hoiro_osc.sv`` models the oscillator with real numbers for vdd and temperature and
logic ports for en, trim, coarse and clk. Each half period is the ramp time plus the edge
delay of that phase. The ramp time is Ceff R vth / vi, with R and vth / vi taken for every
code from a DC sweep of the reference path, Ceff for every coarse code at code 64 and along
the code from opened-oscillator ramp runs, and a factor for supply and temperature
interpolated over a grid of 1.62, 1.8 and 1.98 V and -40, 27 and 125 C. The edge delays are
taken from the same ramp runs at every coarse code and at codes 0, 64 and 127, and are scaled
over the same grid. The model bench (``python/hoiro/model.py``) makes these runs at one
corner, writes the parameter file, and runs the model in Icarus Verilog. You load the file
with the plusarg ``+hoiro_osc=FILE``. A parameter file describes one process corner.

The model bench compares the model with whole-oscillator transients at codes 0, 64 and 127
and at the engine's code, at the engine's coarse code. In the CI run of 0a2609a
(2026-12-24, transistors with the extracted comparator) the model agreed within
0.001%, 0.006% and 0.003% at the engine's code at tt, ss_cold and ff_hot, within 0.062% at
the code ends, and within 0.047%, 0.063% and 0.153% at the engine's code at the far end of
the temperature range (125, 125 and -40 C). The limit of the model_agreement row is 0.5%.

Calibration engine
------------------

The engine measures the oscillator in windows. After every code change it lets SETTLE = 16
periods pass, waits for the next rising edge and then counts reference cycles over PERIODS =
128 oscillator periods. With the 16 MHz reference a window at 1 MHz counts TARGET = 2048, and
one count is 0.049%. The oscillator's edges are asynchronous to the reference, so a count
can be one off either way. A window lasts 145 oscillator periods.

The engine first walks the coarse code. It measures coarse code 1 at trim code 64, then
moves one coarse step at a time toward the target until the frequency has passed 1 MHz or
the walk has reached coarse code 0 or 3, and keeps the coarse code nearest the target in
frequency (a tie goes to the lower code). It then runs a 7-bit successive-approximation
search, from bit 6 down, in which a bit is kept when the count at the trial code is at or
above TARGET (the frequency at or below 1 MHz). Finally it measures the code found and the
code above it and keeps the nearer one, a tie going to the lower code. A calibration takes
11 or 12 windows, about 1.6 ms for a part near the middle of its range and about 1.9 ms for
the slowest part that can still be trimmed.

done rises at the end, with busy low. fail rises with done when the kept code's count lies
more than TOLERANCE = 9 counts (0.44%) from TARGET. That happens when 1 MHz lies beyond an end
of the trim range, and when a gap in the trim law leaves no code near it. A healthy part
lies within half a step and one count, about 7 counts. fail also rises at once when a window
reaches 8191 counts, which means that the oscillator is stopped or below about 0.25 MHz.
``doc/trim_procedure.rst`` gives what trim and coarse hold in each case and how a tester uses
the engine.

Plots
-----

``doc/datasheet.py`` draws the plots from the same run folder as the table, the CI run of
0a2609a (2026-12-24): transistor points with the extracted comparator, and model curves
from that run's model bench.

.. figure:: frequency_code.png

   Frequency against trim code at each corner, at the coarse code that the engine picks on
   the model, with the transistor points at codes 0, 64 and 127 and at the engine's code.

.. figure:: frequency_temperature.png

   Frequency change from 27 C over temperature at each corner's supply. The points are
   transistors at code 64 and coarse code 1, and the curves the model at the trimmed code.

.. figure:: frequency_supply.png

   Frequency change from 1.8 V over supply at each corner's temperature, drawn in the same
   way.

.. figure:: startup.png

   Start-up at tt from the rising edge of en at coarse code 0 and trim code 0, with the end
   of the first good period marked (transistors, extracted comparator).

.. figure:: hoiro_comparator_layout.png

   Layout of the comparator core.

Rows not met
------------

The comparator_delay_shift row bounds how much the sum of the two edge delays (tdA + tdB)
moves from 1.62 to 1.98 V, at 2.5 ns. With the extracted comparator it moves 3.52 ns at
ss_cold, 2.28 ns at tt and 1.59 ns at ff_hot (CI run of 0a2609a). The wiring capacitance of
the drawn comparator slows two internal nodes, and the tail and gain-stage currents follow
the supply, so each slow node adds a delay that falls as the supply rises. Three attempts on
the gain stage, the clamp and the currents and two floorplans did not meet it. The best
figure, 2.88 ns at ss_cold, came with 1.5 times the tail and gain-stage current and was not
kept. The gain stage is sized so that it trips near the balance of the first stage, which
the drift and supply rows at the code ends need. The row is a budget for the supply rows,
and those rows are met at their fixed codes.

The comparator_alone_delay_shift row applies the same limit to the comparator alone, biased
from a bench mirror (``signoff/hoiro_comparator.toml``, extracted). It moves 2.57 to 2.69 ns
over the corners. A smaller gain stage met it at 2.07 ns but failed the drift and supply rows
at the code ends at ff_hot.

The delay shift also misses at crossings of the ranges that the sign-off corners do not hold
(``make crossings``, 2026-12-24, extracted comparator), with ss devices at -40 C: 3.71 ns with
high passives at 1.98 V (the ss_cold case) and 2.62 ns with low passives at 1.62 V. Every
other row holds there, and the largest trim step at the crossings is 0.576%.

The stretch goals of the temperature drift (1%) and of the period jitter (0.3 ns rms) are
not met. They gate nothing.
