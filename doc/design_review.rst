Design review findings
======================

The plan was reviewed before design work, and the cases below were worked through it. Each
row gives the failing case, its severity, what was done about it, and the bench or run that
covers it. A case whose part is not built yet is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - A linear 7-bit trim with steps of at most 0.6% spans at most 1.76, while the corners
       need about 1.87.
     - high
     - The code moves the current tap up the divider as it shortens the trim resistor, so f
       goes as (320 + code)/(447 - code). Steps are 0.52 to 0.54% and the span is 1.95.
     - trim bench (all 128 codes at DC, transients at codes 0, 63, 64 and 127) and trimmed
       bench, every corner
   * - 2
     - At ss, 1.62 V and -40 C the pair's common source sits near vth + 1.1 V, so a cascode
       tail falls into triode at the trip.
     - high
     - The pair sits in its own n-well tied to its sources, the tail is one plain pfet, and
       vth is 0.16 vdd.
     - comparator_tail bench (row comparator_tail_margin, at least 0.15 V at the trip) and
       supply bench, every corner
   * - 3
     - A preamplifier whose mirror load swings rail to rail needs about 17 ns on a
       0.6 mV/ns ramp, and 2 td then moves by several ns over supply.
     - high
     - A 150 kohm clamp joins the two preamplifier loads, and the gain stage has a small
       cascoded load. The first cut without the clamp moved 2 td by about 6.5 ns from 1.62
       to 1.98 V in the whole oscillator. The comparator delay bench still shows more than
       2.5 ns at tt and ss_cold; a resized comparator that meets it needs blanking that
       starts on the phase change (doc/design_notes.rst).
     - comparator_delay bench on real ramps at 1.62, 1.8 and 1.98 V (row
       comparator_delay_shift, at most 2.5 ns) and supply bench, every corner
   * - 4
     - If a capacitor is reset before the comparator lets go of it, the comparator trips
       again and the flip-flop toggles twice.
     - high
     - The input switches open first. The reset and the new input switches follow through
       a cell delay, and the comparator output is blanked for about 10 ns after each
       toggle.
     - every whole-oscillator bench checks that one capacitor reset follows each clk edge
       and that no half period is short
   * - 5
     - The mirror keeps current flowing into the held capacitor, which rests at I Ron.
     - medium
     - The reset switches are 16 um wide, so I Ron stays near 0.15 mV at typical.
     - model bench (agreement row), not built yet (pending)
   * - 6
     - Comparator input, switch junctions and mirror drain add 2 to 5% to the ramp
       capacitance.
     - high
     - The model takes Ceff from a block transient.
     - model bench (agreement row), not built yet (pending)
   * - 7
     - Start-up at ss_cold and code 0 can reach 5 us when the bias settles slowly.
     - medium
     - The mirror unit is 32/1 um, small enough that the reference settles in about 1 us.
       Start-up at ss_cold and code 0 is 4.70 us, close to the limit. The follower gate is pulled low while disabled, not held at its working
       level, because start-up met its row without it.
     - startup bench at code 0, every corner
   * - 8
     - The second-order coefficients of the resistors leave a residual near 1% at each end
       of the temperature range.
     - medium
     - The res_high_po share below vth was set by a minimax calculation with the kit's
       coefficients and then moved to 0.635 to balance the two ends. The drift is 1.38,
       1.55 and 1.41% at tt, ss_cold and ff_hot.
     - drift bench, every corner. The recorded drift sweep at codes 0, 64 and 127 is not
       run yet (pending).
   * - 9
     - A mismatch bench on the typical library varies nothing, because the kit multiplies
       every mismatch term by MC_MM_SWITCH.
     - medium
     - The mismatch bench uses the signoff header's mismatch library and prints the
       half-period difference beside the figure.
     - mismatch bench, 30 samples at tt
   * - 10
     - Trim switch resistance adds to the step at the major carries.
     - medium
     - Each switch is scaled with its segment from equal fingers (Ron near 0.02 of the
       segment in the trim resistor, 0.04 in the divider), so the carries cancel.
     - trim bench DC sweep of all 128 codes, every corner
   * - 11
     - The reference current is shared by both half periods, so its slow noise adds
       coherently.
     - low
     - The jitter estimate adds the reference term coherently.
     - jitter bench, every corner
   * - 12
     - res_high_po and res_generic_po both have positive coefficients, so no series mix
       nulls the trim resistor.
     - high
     - The first-order correction is in the tap ratio: res_generic_nd below vi and
       res_high_po between the taps.
     - drift bench, every corner
   * - 13
     - Drift and supply run at code 64, where the trim switch resistance cancels between
       divider and trim resistor. A part trimmed near code 13 or 113 is not covered.
     - medium
     - Both sections keep their switch resistance near a fixed share of each segment
       (0.04 in the divider, 0.02 in the trim resistor). Drift and supply also run at
       codes 0 and 127, as rows of the project's own.
     - supply_ends and drift_ends benches, every corner
   * - 14
     - Diffusion and poly do not track, so a part with poly high and diffusion low may not
       reach 1.05 MHz at code 127.
     - medium
     - The kit's own corners already showed it: with 0.42 um res_generic_nd, which hardly
       moves at the corners, code 127 gave 0.977 MHz at ss_cold. The res_generic_nd is now
       1.5 um wide and follows the poly corners to within about 7%, and the trim law was
       widened to (285 + code)/(412 - code). The coarse select and the bench with split
       resistor corners are not built.
     - trim bench at every corner; the split-corner bench is pending
   * - 15
     - Converter and mirror mismatch has no budget. A 3 mV OTA offset on vi near 90 mV
       moves the frequency by over 3%.
     - medium
     - The OTA pair is 40/4 um, about 0.4 mV sigma. The mismatch run that includes the
       converter and mirror is not built yet.
     - pending
   * - 16
     - With en tied high and a slow supply ramp, a capacitor can charge past vth while the
       comparator is dead. Its output then stays high, and an edge-triggered toggle never
       comes.
     - high
     - The comparator output is gated by a ready signal that falls one blanking time after
       each toggle and rises again one blanking time later. While cmp stays high, the gate
       keeps making rising edges, so the flip-flop toggles until a fresh capacitor is on
       the comparator. With the gate fed by en in place of ready, an earlier sizing showed
       no clock edge at all after the ramp, but the final one starts anyway, because the
       waking comparator makes a rising edge of its own.
     - powerup bench (supply ramp from 0.9 V over 20 us, en high, both flip-flop states,
       released capacitor at 0.4 V), every corner. The planted fault
       logic_gate_without_blanking is not caught yet and is listed as pending.
   * - 17
     - res_generic_pd breaks Kirchhoff's current law by about 1 uA in ngspice, through its
       parasitic diode model, so a 1 uA divider of it gave vi 30% off.
     - high
     - The divider's lower part is res_generic_nd (+1422 ppm/K), and the share of
       res_high_po was recomputed.
     - trim bench DC sweep, drift bench
   * - 18
     - At 125 C the junction leakage of 1 um wide res_generic_nd took 1.3% of a 1 uA
       divider's current and moved the frequency by 2%.
     - high
     - The divider first moved to 2 uA with 0.42 um res_generic_nd. That width does not
       follow the poly corners (finding 14), so the final divider runs at 4 uA with
       1.5 um res_generic_nd, about 0.2% leakage at 125 C.
     - drift bench, every corner

Review of the first cut
-----------------------

The first cut was read as netlists and waveforms, and its reference path and comparator were
run alone at tt. The fixes that changed the architecture (swapping mirror, coarse select,
blanking) were then written up as a changed plan and reviewed by a reviewer who read only the
specification and that plan and worked concrete cases through it. Both sets of findings are
below, the plan review's from row 26 on.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 19
     - The reference current is not matched well enough: 2.35% sigma at code 64 from a DC
       mismatch run of the reference path, 2.15% of it from the mirror's weak-inversion
       units, with 0.49% sigma of added drift at -40 C.
     - high
     - The mirror's two main devices exchange input and output with the phase, through
       pfet switches between their drains and the cascode sources, and the output cascode
       is steered to the ramp that runs. The converter offset (0.54 mV sigma) is static and
       is trimmed out, so the converter is not chopped (row 28).
     - reference_mismatch bench, 30 fixed-seed samples at tt in the whole oscillator, rows
       reference_mismatch_shift, reference_mismatch_drift and reference_mismatch_supply
   * - 20
     - Seven bits at 0.6% cannot hold the range once resistors sit at split corners and
       mismatch is added.
     - high
     - A two-bit coarse select (ports coarse0 and coarse1) adds 1 and 2 pF units to a
       6.6 pF ramp capacitor. The trim rows at each corner use the coarse code that the
       procedure picks at trim code 64. Start-up runs in the power-up setting, coarse
       code 0.
     - trim, trimmed and startup benches at every corner; split bench (rows split_trim_code0,
       split_trim_code127, split_temperature_drift, split_supply_sensitivity)
   * - 21
     - Period jitter misses its limit (1.10 and 1.37 ns at tt and ss_cold), and most of the
       ramp current's noise is the converter's own.
     - high
     - Converter tail at 9.7 uA, 160/2 um pair and 12/8 um loads (current noise at 300 kHz
       from 4.32 to 2.55 pA/rtHz), the resized comparator, terms printed by block.
     - jitter bench, every corner
   * - 22
     - The blanking never acts, because clkint is only 0.7 ns wide.
     - high
     - The blanking RC is fed by q XOR clkint and read through a buffer, and
       ready = q XNOR qw. ready falls for 62 to 158 ns after each toggle, and at the end of
       the window a cmp that is still high clocks the flip-flop again.
     - powerup bench (supply ramp from 0.7 V with en high, both flip-flop states, cmp high
       while the comparator is dead), startup and trim benches at every corner
   * - 23
     - vth dips by 12 to 13 mV at each phase change at tt (11 and 23 mV at ss_cold) and
       recovers within about 200 to 250 ns.
     - low
     - None needed, because vth recovers long before the trip (within 1 mV about 250 ns
       after the phase change at ss_cold, where a half period lasts 638 ns). The model must
       take vth at the trip.
     - model agreement row (pending with the model)
   * - 24
     - Thin margins at the kit corners (trim ends 0.4 to 0.5%, start-up 6% at ss_cold).
     - medium
     - The coarse select and the faster converter. See the README for the rows that keep
       less than 20% in hand.
     - every row at every corner
   * - 25
     - The schematics did not show their circuits.
     - medium
     - Every changed leaf is drawn with the stack from supply to ground, signals left to
       right and wires for the topology, with the reason for each size beside the device.
     - reading the schematics; the comparator's layout is checked against its schematic
       by LVS
   * - 26
     - The planned blanking delay, an RC into one inverter, gives qw = NOT q, so ready would
       be high only inside the window and the real trip would be blocked.
     - high
     - The delay is non-inverting (RC into a buffer) and ready = q XNOR qw.
     - startup, trim and powerup benches at every corner
   * - 27
     - A coarse ladder of 7.2 pF plus 0.8 pF steps leaves code 127 near 1.06 MHz at ss_cold
       with the slow split corner, below 1.05 MHz at 3 sigma of the remaining mismatch.
     - high
     - 6.6 pF fixed with 1 and 2 pF units. The split bench then gave 1.104 MHz at code 127
       (ss_cold, poly high, diffusion low) and 0.886 MHz at code 0 (ff_hot, poly low,
       diffusion high) before the reference path changed.
     - split bench at every corner, reference_mismatch_shift row
   * - 28
     - A chopped converter swaps drains that sit 0.1 to 0.2 V apart, so each chop dumps a
       charge that does not cancel and grows with temperature (0.77% from 27 to 125 C).
     - high
     - The chop was dropped. A chopped study cell moved the mean ramp current by -0.20%,
       -0.06% and +0.26% at -40, 27 and 125 C, and the static offset is trimmed out.
     - drift bench, reference_mismatch_drift row
   * - 29
     - A 10 uA converter tail with 1 pF of compensation leaves 34 to 40 degrees of phase
       margin.
     - medium
     - 3.2 pF of compensation, which gave at least 57 degrees at every corner, codes 0 and
       127, both phases. With the 24/16 um loads of row 41 it is 4.2 pF, which gives
       51.2 degrees at ff_hot (loop bench, signoff sim, 2026-12-24).
     - loop bench, every corner
   * - 30
     - Long narrow converter loads leave the pair without drain-source voltage at 125 C.
     - medium
     - 12/8 um loads, which leave the pair at least 0.24 V at ss and ff, 125 C, 1.62 V. The
       24/16 um loads of row 41 have the same W/L and leave 0.247 V at ff, 125 C, 1.62 V.
     - drift bench at ff_hot, loop bench
   * - 31
     - The planned current budget of 52 uA left out the mirror's second branch.
     - low
     - None needed, the measured current is within the row.
     - current bench at tt

Extracted comparator
--------------------

The whole oscillator on the extracted comparator was read as waveforms at the corners
where its rows failed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 32
     - About 11 fF of wiring on the clamped node d2 and 6 to 8 fF on o2 make the delay
       move with supply (3.08 ns at ss_cold against 2.5 ns).
     - medium
     - A 450 kohm clamp. The budget stays unmet after three recorded attempts (3.71 ns at
       ss_cold with the present gain stage), while the supply rows that it guards are met.
     - comparator_delay bench and the comparator alone, every corner (both rows pending)
   * - 33
     - A 0.5/0.5 um gain stage trips far below the preamplifier's balance. At ff_hot d2 can
       rise only 80 mV above d1, so the swap no longer cancels the trip offset, and code
       127 drifts 3.27% and moves 1.09% over supply.
     - high
     - A 0.5/1 um gain stage at the loads' current density. Code 127 at ff_hot then drifts
       1.66% and moves 0.23%.
     - drift_ends and supply_ends benches, every corner

Model and calibration engine
----------------------------

The model's parameter sources and the engine's window changed from the plan: the supply and
temperature terms come from transients of the oscillator opened between comparator and
logic, because DC sweeps away from the corner's own supply at -40 C do not converge, and the
engine times 128 oscillator periods with the 16 MHz reference instead of counting the
oscillator over 2^15 reference cycles. The changed plan was reviewed by a reviewer who read
only the specification and that plan and worked concrete cases through it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 34
     - A stopped oscillator gives no edge, so a count that ran only inside the window would
       never saturate and done would never rise.
     - high
     - None needed in the engine: its count runs from the start of each measurement, through
       the 16 discarded periods, so a stopped oscillator saturates it within 8191 reference
       cycles (512 us) and raises done and fail.
     - logic bench cases stopped and stopped_midway
   * - 35
     - fail is raised only at a range end. A 1.2% gap in the trim law with 1 MHz in its
       middle gives a part 0.9% off with done and no fail.
     - medium
     - The engine fails any kept code beyond TOLERANCE (9 counts, 0.44%). A healthy part lies
       within half a step and one count, about 7 counts. The first engine passed the new case
       0.88% off; the present one fails it.
     - logic bench case trim_gap, make logic-sweep (400 parts, no miss)
   * - 36
     - The law's own steps at the code ends (0.595%) leave 0.01 to 0.02% of the step limit,
       and only codes 0, 64, 127 and the engine's code run as whole oscillators.
     - medium
     - None in the model bench: the trim row's DC sweep of the reference path covers every
       code on the transistors, with the carry at 63 to 64 as a whole-oscillator run, and
       its largest step at the corners is 0.572% (CI run of 034df09). The model's own step row is printed from
       its sweep of every code.
     - trim bench, every corner; model_trim_step
   * - 37
     - The model bench costs 14 opened-oscillator runs in each of two passes and about 12
       whole-oscillator runs over the corners, about 15 CPU minutes, and a fixed 4.6 us run
       would be too short at ss_cold, code 0.
     - medium
     - The corner's own grid point is shared (14 points, not 15), each run's stop time
       follows its estimated ramps, and a run with a trip missing fails. A third pass was
       needed at ff_hot (design notes, Model bench), so the bench costs about 8 minutes a corner, the three
       corners in parallel.
     - model bench, every corner
   * - 38
     - Delay changes over supply and temperature measured at code 64, coarse 1 are applied
       absolutely at codes with other slopes, and no transistor run checks the model away
       from the corner.
     - low
     - The grid terms of the delays are ratios, and the bench runs the whole oscillator at
       the engine's code at the far end of the temperature range and prints the model's
       agreement there (agreement_far_pct).
     - model bench, every corner
   * - 39
     - A quadratic fit of the delays against the ramp's slope over six points leaves a
       residual that no budget covers.
     - low
     - The fit left 1.6 to 1.9 ns (0.16 to 0.19% of the period) and 0.22% of disagreement at
       ff_hot at a fitted point. The delays are now taken at code 64 for each coarse code,
       with the change along the code from coarse 1, so the six block points are exact.
     - model bench, every corner
   * - 40
     - The trim resistor's segments were res_high_po of four lengths, each set with its heads
       at tt, and res_generic_po below 8 r. Heads, body and the two materials move apart over
       process and temperature, so the carry from code 63 to 64 reached 0.640% with ff
       devices and high passives at 1.98 V and 125 C (make crossings).
     - medium
     - Every segment is built from one res_high_po unit of 32 r, two in series for 64 r and 2
       to 32 in parallel below 32 r, so the binary ratios hold at every corner. A 16 r unit
       also mended the steps but moved the drift null (design notes, Trim resistor of unit
       elements). The largest step there fell to 0.567%.
     - trim bench, every corner and every crossing
   * - 41
     - The converter's offset e is fixed while vi follows the supply, so its share e/vi of
       the ramp current changes with the supply. With a 0.54 mV sigma one of 30 samples moved
       the frequency 0.506% from 1.8 to 1.62 V (reference_mismatch_supply, CI run of
       1f4cc37), about 0.2% of it from the converter.
     - medium
     - The loads went from 12/8 to 24/16 um, the same W/L and four times the area, with
       4.2 pF of compensation for the slower d1 pole. The same sample gave 0.456%.
     - reference mismatch bench, 30 samples at tt; loop bench, every corner
   * - 42
     - A clock that stops part-way through a run is measured as a running oscillator: a
       1 MHz clock that stops at 5.5 us of an 8 us run measured 1.000000 MHz, and a start-up
       waveform that stops at 4.1 us of 10 us gave a first period of 1.08 us.
     - high
     - Every whole-oscillator measurement calls one check: the clock's last edge must lie
       within 1.5 half periods of the end of the run, or the run is a circuit failure.
     - tests of a clock that stops mid-run in every measurement; every whole-oscillator
       bench, every corner
   * - 43
     - The reference is not up for about 1 us after enable at ss_cold (vi overshoots, rs
       falls back, pcas stays at the supply), so the first clock edge comes from the waking
       comparator and the first half period lasts 1.3 us.
     - medium
     - Charge kicks from an inverter pair on en into nb, the follower gate, d1 and pcas, and
       a start delay in the logic (run, about 0.65 to 0.9 us after en) that holds both
       capacitors in reset and the flip-flop cleared. The reference is within 3% of its level
       by 600 ns at ss_cold and 500 ns at ff_hot, and the first half period from run is within
       0.7% of the settled one. Startup 3.283 us and powerup 2.298 us at ss_cold (design
       notes, Reference start-up).
     - startup bench (vi, rs, pcas and run saved) and powerup bench, every corner
   * - 44
     - The reference sweep decodes the bits with floor() sources, so the switch gates jump by
       the supply between codes, and at ff, -40 C, 1.98 V it stops at code 1.
     - medium
     - Each bit is ramped linearly between codes, four points a code, exact at the integer
       codes, and gmin stepping is skipped. Two crossings at ff, -40 C, 1.98 V were added.
     - trim and model_law benches, every corner; make crossings
   * - 45
     - The jitter estimate used one capacitance (7.7 pF) at every corner, while the MIM
       corner moves it by about 11% and the coarse code differs by corner.
     - low
     - The jitter bench releases a ramp on the real capacitors at each coarse code and takes
       C = I/slope from it, and the row gives the worst coarse code.
     - jitter bench, every corner
   * - 46
     - The loop bench broke the loop with the OTA's input gate removed from rs, which
       overstated the phase margin by up to 1.6 deg and read the gain margin at a
       feed-through crossing near 3 to 5 GHz.
     - medium
     - Double injection at the gate with the loop closed. The phase margin at ff_hot was
       49.7 deg, and is 54.2 deg after the start-up change of row 43.
     - loop bench, every corner and crossing
   * - 47
     - post.py took 1.8 V when SIGNOFF_VDD was missing.
     - low
     - A missing, empty or garbled setting stops the measurement.
     - tests of post.py and decks.py
   * - 48
     - CI took 253 to 361 minutes of CPU, which two cores cannot finish in 120 minutes.
     - high
     - 5 ns print step, runs that end once the clock has settled, one mismatch bench for the
       comparator and the reference path, the model's step row on a short code-law bench,
       a trim search from the sweep's prediction, and a power-up bench of one copy a run on a
       5 us ramp (design notes, Shorter sign-off). Every row, corner and sample count stays.
       CI then took 11.3 minutes on 8 cores (9729f3f) and 38.2 minutes held to two cores
       (bbec22c), 73.4 minutes of CPU each.
     - the CI run's time, recorded in the README
   * - 49
     - The model's opened-oscillator runs let the first ramp of C1 run on to the supply
       before the first drive pulse. With more capacitance on pcas that ramp moved the
       measured ramps, and the model disagreed with the transistors by 0.97% at code 127 at
       tt while the oscillator itself had not moved.
     - medium
     - A short pass 0 finds the first trip of C1, and every later pass starts its drive
       pulses there, so no ramp runs past vth by more than the comparator's delay. Code 127
       then agrees within 0.0083% at tt.
     - model bench, every corner; tests of the first trip and the drive times
   * - 50
     - The trim step row is met only by a matched part. With 30 mismatch samples at tt the
       largest step runs from 0.570 to 0.714%, and 14 samples step more than 0.6%. The carry
       from 63 to 64 has a sigma of 0.108%, all of it from the 2/9.29 um trim units, while the
       law itself already steps 0.574 to 0.594%.
     - high
     - The law (496 + code)/(623 - code) steps 0.358 to 0.363%, and the trim unit is
       res_high_po_5p73 of 8.44 um, so the carry's sigma from the trim resistor is about
       0.03%. A coarse ladder of wider reach makes up the smaller span (row 53). Largest step
       0.342% at tt on a matched part and 0.4022% worst of 30 samples (``signoff sim``
       trim and trim_mismatch, 2026-12-24; design notes, Trim step under mismatch).
     - trim bench, every corner; trim_step_mismatch row, 30 samples at tt
   * - 51
     - The divider's res_generic_nd sections carry no mismatch in any run, because the kit's
       model has none, so the diffusion part of the tap ratio was always held at its nominal
       value.
     - medium
     - The mismatch benches give every res_generic_nd a stated body mismatch of 2.06 %um over
       the square root of its area (the kit's measured figure for its 300 ohm/sq poly body,
       twice its estimate for the implanted p-well resistor), following the kit's mismatch
       switches. The README says which mismatch is the kit's and which is stated. Contacts
       get none.
     - mismatch and trim_mismatch benches; tests of the rewrite
   * - 52
     - No row covers the trim step of a mismatched part.
     - medium
     - trim_step_mismatch: the largest step of every sample of a DC sweep of the reference
       path at tt, 30 samples, at most 0.6%, aimed at 0.48%.
     - trim_mismatch bench
   * - 53
     - A finer law shrinks the span of each coarse code, so the old ladder (6.6 to 9.6 pF)
       cannot reach the split corners.
     - high
     - 5.8 pF fixed with 1.6 and 3.6 pF units on the two coarse bits (5.8, 7.4, 9.4 and
       11.0 pF). The split parts end 4.2 and 3.9% beyond the marks in the study decks (design
       notes, Trim step under mismatch, attempt 3).
     - trim and split benches, every corner
   * - 54
     - reference_mismatch_shift allowed 4% on the belief that the split corners leave about
       5% beyond the marks, which no longer held (3.5%).
     - medium
     - The limit is 2.8%, the smaller margin that the new ladder leaves at the split corners
       (3.8%) less 1% kept in hand.
     - mismatch bench, 30 samples at tt
   * - 55
     - Resistors of 2 and 1 um width, res_generic_nd of 0.806 and 1.613 um length and MIM
       plates of 57.4, 46 and 31.6 um cannot be drawn by the kit's generators, and LVS does not
       compare resistor bodies.
     - high
     - Every resistor and capacitor is a fixed-width res_high_po (0.35, 1.41 or 5.73 um),
       res_generic_nd of at least 2.1 um length or a MIM plate of at most 30 um, with units in
       series or in parallel where a value needs it. ``layout/passives.toml`` holds each
       device's model, width, length and count, and a test compares the netlists with it and
       with the generators' grid.
     - tests/test_passives.py on the leaf netlists of every build
   * - 56
     - The law and the ladder are written into the engine's testbench, the logic sweep, the
       model bench and the searches as well as the circuit.
     - medium
     - The testbench's law and capacitances, the model's coarse capacitances, the sweep's
       start point and the engine's comment moved with the circuit. The coarse port keeps two
       bits, so the search and the engine's slowest coarse code are unchanged.
     - logic bench, make logic-sweep, model and model_law benches
   * - 57
     - Larger units put more poly on rs, most of it at code 127, where the phase margin at
       ff_hot was 54.2 deg.
     - medium
     - The segments carry 0.24 pF of poly and the fixed part 0.19 pF. With switches widened
       to keep their shares the margin fell to 49.9 deg, so the switches keep their old
       widths. 58.5 and 53.4 deg at codes 0 and 127 at ff_hot (design notes, Capacitance
       on rs).
     - loop bench, every corner, codes 0 and 127

Review of the trim change
-------------------------

The change of law, units and ladder was reviewed before it was built, from the specification
and the changed plan alone, by working the range, bridging, step and counting cases through
them by hand.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Finding
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 58
     - With 1.4 and 3.2 pF coarse units the range rows hold at the split corners with 3 sigma
       of reference mismatch only over a 2% window of the frequency scale, about 1% at each
       end.
     - high
     - The units are 1.6 and 3.6 pF (reach 1.83), which leaves about 3.7% at each end. The
       study decks confirmed the first ladder's 1.1% at the fast split part.
     - split bench
   * - 59
     - The plan did not pin the frequency scale. With r near 35 ohm and 0.5 pF of parasitic
       the typical part would sit 4% above the window.
     - medium
     - r was set from the study decks so that the typical part runs at 1.078 MHz at code 64
       on coarse code 1, the window's centre.
     - trim bench at tt
   * - 60
     - Bridging holds, but the 11% rule alone does not ensure it. Production trim and the
       engine must pick the coarse code by the same rule.
     - low
     - Both keep the coarse code nearest 1 MHz at code 64 (the engine by counts). The worst
       bridging margin is about 4.7% with the kept ladder.
     - logic bench and sweep, trimmed bench
   * - 61
     - The chance that one of 30 samples steps more than 0.48% is about 10% by the stated
       sigmas, so the aim should not gate.
     - low
     - The row gates at 0.6%. 0.48% is the aim, and the worst sample gave 0.4022%.
     - trim_step_mismatch row
   * - 62
     - The finer law shortens the expected in-range error to about 5 counts. The 9 count
       acceptance at an end still follows from the 0.5% row.
     - low
     - TOLERANCE stays at 9. The engine's comment gives 5 counts for a healthy part.
     - logic bench
   * - 63
     - The divider uses res_generic_nd below vth where the specification describes poly, and
       its mismatch rests on a stated coefficient.
     - low
     - Kept since the first cut for the drift null (design notes, Diffusion resistor breaks
       the divider). The stated coefficient is in the README and the datasheet.
     - drift and mismatch benches
   * - 64
     - The switches' share of R depends on the code, so drift and supply move away from code
       64, and a typical part trims near code 42.
     - low
     - Codes 0 and 127 are covered by their own rows, and the fullrange bench measures the
       part at the code its trim search picks.
     - drift_ends, supply_ends and fullrange benches
   * - 65
     - At ss_cold the procedure picks coarse code 0, where the highest codes move more with
       the supply, and the shift at code 127 can exceed 0.5%.
     - low
     - The documents name the rows' fixed codes.
     - supply and supply_ends benches
