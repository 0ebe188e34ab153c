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
