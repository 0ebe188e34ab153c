# HOIRO

HOIRO is a 1 MHz trimmed RC relaxation oscillator for SKY130 (sky130A), built for an
automotive sensor-interface chip. A two-bit coarse select and a 7-bit trim code set it to
within 0.5% of 1 MHz at the trim supply and temperature, and it holds about 2.5% over 1.62 to
1.98 V and -40 to 125 C.

One comparator serves two timing capacitors. In phase A the first capacitor ramps against the
threshold while the second is held in reset, in phase B the roles change, and the
comparator's inputs and output polarity swap with the phase. The comparator offset lengthens
one half period and shortens the other by the same time, so it cancels over a full period.
The reference mirror uses the same technique: its two main devices exchange the input and
output roles with the phase, so a mismatch e gives the ramps I(1 + e) and I(1 - e) and
cancels to first order over the period. The period is

    T = 2 Ceff R (vth / vi) + 2 td

where R is the trim resistor, vth and vi are two taps of one divider, Ceff is the ramp
capacitance that the coarse code selects, and td is the delay of one edge through comparator
and logic. The supply cancels in the tap ratio.

## Block diagram

```
 vdd ──┬──────────────┬──────────────┬───────────────────────────────┐
       │              │              │                               │
  [divider]──vi──>[v2i: OTA + follower]──pcas──>[mirror]──ich1, ich2──>[caps C1 C2]<──coarse
       │   ^trim          │                     ^  │ pbias, pcas        │ reset
       │                [trimres]<──trim           v                    v
       └──── vth ─────────────────────────────>[comparator + swap]──cmp──>[logic]──> clk
                                        pol, polb  ^ sa, sb, pol           │
                                                   └───────────────────────┘
```

| Leaf | Contents |
| --- | --- |
| hoiro_divider | res_high_po_1p41 top and middle, two complementary binary-weighted res_generic_nd sections of one 2/5.675 um unit (8 u) that slide the vi tap over a 496 u fixed part, pfet power-down header, MIM filter capacitors |
| hoiro_v2i | five-transistor OTA (160/2 um pfet pair, 24/16 um nfet loads, 9.7 uA tail), nfet follower, 4.3 pF on the follower gate, own bias leg, charge kicks into the bias, the follower gate, d1 and pcas at enable |
| hoiro_trimres | 496 r fixed plus seven binary-weighted segments built from one res_high_po_5p73 unit of 16 r, 8.44 um long (four in series for 64 r, two for 32 r, 2 to 16 in parallel below 16 r), each bypassed by an nfet scaled with its segment |
| hoiro_mirror | pfet low-voltage cascode mirror whose two main devices swap input and output roles with the phase, output cascode steered to the running ramp, series-resistor cascode bias |
| hoiro_caps | two 5.8 pF cap_mim_m3_1 capacitors (four 26.8 um plates) with nfet reset switches, and on each a 1.6 pF and a 3.6 pF unit that the coarse code switches in |
| hoiro_comparator | input swap switches, 24/0.75 um pfet pair in its own well with 4/8 um nfet loads and a 450 kohm clamp, 0.5/1 um gain stage, inverters, output polarity swap; drawn in Magic (layout/) |
| hoiro_logic | sky130_fd_sc_hd toggle flip-flop, blanking started by the phase change (about 100 ns), break-before-make phases, start delay (run, 0.65 to 0.9 us after en in the startup bench at ff_hot and ss_cold, doc/design_notes.rst) that holds both capacitors in reset, trim buffers, clock buffer |

The leaves are xschem schematics in `xschem/`. The trim resistor and the divider are written by
`xschem/ladders.py` from its table of sizes, so a size is changed there and the script run again. The top level `spice/hoiro.spice` joins them
with estimated wire loads. The trim law is f proportional to (496 + code)/(623 - code): the
code moves vi up the divider and shortens R at the same time, and every step is near 0.36%.
The coarse code sets each ramp to 5.8, 7.4, 9.4 or 11.0 pF, so adjacent coarse ranges differ
by about 25% and overlap, and every corner, split resistor corners included, has a coarse
code that puts 1 MHz inside codes 0 to 127 with both 5% marks met. The
production procedure sets the coarse code first (the one whose f at trim code 64 lies
nearest 1 MHz) and then runs the 7-bit search.

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |
| en | input | High runs the oscillator. Low powers every branch down, resets the phase and discharges both capacitors. |
| trim0 to trim6 | input | Trim code, trim6 is the MSB. Code 0 gives the lowest frequency and code 127 the highest. |
| coarse0, coarse1 | input | Coarse code 0 to 3 (coarse1 is the MSB) sets each timing capacitor to 5.8, 7.4, 9.4 or 11.0 pF, so code 0 is the fastest. The part powers up with code 0. |
| clk | output | Oscillator output, the phase of the toggle flip-flop, buffered by a kit cell |

## Calibration engine and model

`rtl/hoiro_cal.sv` is a synthesisable calibration engine that sets the coarse code and then
runs a successive-approximation search on the trim code. It times 128 oscillator periods
with a 16 MHz reference clock (2048 counts at 1 MHz, one count 0.049%), after a synchronizer
and 16 discarded periods at each code. It keeps the coarse code nearest 1 MHz at trim code
64, searches bits 6 down to 0, and keeps the nearer of the two codes beside the target. A
kept code more than 9 counts (0.44%) from the target, or a stopped oscillator, raises fail
with done. A calibration takes about 12 windows, 1.7 ms at 1 MHz. The engine goes through the
stock OpenROAD flow on sky130hd (`flow/hoiro_cal/`, `make flow`).

`model/hoiro_osc.sv` is a real-number SystemVerilog model of the oscillator, with real
supply and temperature ports. It computes each half period as Ceff R (vth / vi) plus the
edge delay of that phase, from parameters that the model bench (`python/hoiro/model.py`)
takes from block runs at the same corner: a DC sweep of the reference path over every code,
and transients of the oscillator opened between comparator and logic for the ramp
capacitance and the delays, at every coarse code and over a grid of supply and temperature.
Those transients start their drive pulses at the first trip of C1 after the start delay, so
every measured ramp follows ramps that ended at their trips.
The bench then runs the engine on the model in Icarus and compares the model with the whole
oscillator on transistors.

## Results

The table holds the figures of the CI run of 0a2609a (`.ci/run` on a clean clone with an
empty HOME on 8 cores, 2026-12-24, verdict SIGNOFF OPEN for both configurations).
Every bench that holds the comparator ran its extracted netlist (wiring capacitance from
Magic). The other leaves ran as schematics with estimated wire loads, and the inter-block
wiring of the top level is not drawn, so its loads in `spice/hoiro.spice` stay estimates.
The jitter figure is an estimate from .noise runs. The trim rows run at the coarse code that
the production procedure picks at each corner (1, 0 and 3 at tt, ss_cold and ff_hot).
The drift and supply rows run at code 64 of coarse code 1, and their code-end rows at codes 0
and 127 of coarse code 1. At coarse code 0, which the procedure picks at ss_cold, the highest
codes move more with the supply, and at code 127 the shift can exceed 0.5%.

The mismatch rows use the kit's mismatch models of every transistor, res_high_po and MIM
capacitor. The kit gives res_generic_nd no mismatch term, so the mismatch and trim_mismatch
benches give each of the divider's diffusion resistors a stated body mismatch of 2.06 %um
over the square root of its area (the kit's measured figure for its 300 ohm/sq poly body, and
twice its estimate for the implanted p-well resistor). Contacts of the diffusion resistors get
no term. Every resistor and capacitor lies on the grid of the kit's layout generators, and
`layout/passives.toml` lists each one's model, width, length and count, which a test checks
against the netlists.

| Row | Limit | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| trim_code0 | at most 0.95 MHz | 0.8724 | 0.8225 | 0.8177 |
| trim_code127 | at least 1.05 MHz | 1.3285 | 1.2511 | 1.2428 |
| trim_step | at most 0.6 % | 0.3420 | 0.3429 | 0.3360 |
| temperature_drift | at most 2 % | 1.564 | 1.614 | 1.432 |
| supply_sensitivity | at most 0.5 % | 0.298 | 0.313 | 0.269 |
| comparator_mismatch (30 samples) | at most 0.1 % | 0.0331 |  |  |
| period_jitter (estimate) | at most 1 ns rms | 0.701 | 0.993 | 0.846 |
| startup (coarse code 0, code 0) | at most 5 us | 2.130 | 2.698 | 1.656 |
| supply_current | at most 80 uA | 53.2 |  |  |
| trimmed_accuracy | at most 0.5 % | 0.068 | 0.048 | 0.102 |
| full_range_accuracy | at most 2.5 % | 1.978 |  |  |
| loop_phase_margin | at least 45 deg | 56.5 | 60.9 | 53.4 |
| loop_gain_margin | at least 10 dB | 25.0 | 26.1 | 24.1 |
| supply_sensitivity_code_ends | at most 0.5 % | 0.432 | 0.442 | 0.420 |
| temperature_drift_code_ends | at most 2 % | 1.730 | 1.757 | 1.670 |
| comparator_delay_shift (pending) | at most 2.5 ns | 2.28 | 3.52 | 1.59 |
| comparator_tail_margin | at least 0.15 V | 0.450 | 0.202 | 0.732 |
| powerup_start | at most 5 us | 1.433 | 1.712 | 1.129 |
| split_trim_code0 | at most 0.95 MHz | 0.8282 | 0.7209 | 0.9135 |
| split_trim_code127 | at least 1.05 MHz | 1.2446 | 1.0942 | 1.3890 |
| split_temperature_drift | at most 2 % | 1.921 | 1.912 | 1.320 |
| split_supply_sensitivity | at most 0.5 % | 0.358 | 0.303 | 0.291 |
| trim_step_mismatch (30 samples) | at most 0.6 % | 0.4022 |  |  |
| reference_mismatch_shift (30 samples) | at most 2.8 % | 0.940 |  |  |
| reference_mismatch_drift (30 samples) | at most 2 % | 1.638 |  |  |
| reference_mismatch_supply (30 samples) | at most 0.5 % | 0.410 |  |  |
| comparator_alone_delay_shift (pending) | at most 2.5 ns | 2.57 to 2.69 over the corners, 2.69 at ss_cold | | |
| model_agreement (model against transistors at the engine's code) | at most 0.5 % | 0.0010 | 0.0059 | 0.0025 |
| calibration (engine on the model, error from 1 MHz) | at most 0.5 % | 0.0665 | 0.0419 | 0.0990 |
| model_trim_step (model) | at most 0.6 % | 0.3420 | 0.3429 | 0.3360 |
| logic_bench (failed cases of 13) | at most 0 | 0 |  |  |
| logic_reset (unknown output bits) | at most 0 | 0 |  |  |
| flow_setup_slack (slow and fast corners, 5% derate) | at least 0 ns | 4.088 |  |  |
| flow_hold_slack | at least 0 ns | 0.207 |  |  |
| flow_violations | at most 0 | 0 |  |  |

All four planted faults of `signoff/hoiro.toml` (three in circuits, one of which moves the
model's step row, and one in the engine's RTL) and the planted layout fault were caught. The
engine picked on the model coarse codes 1, 0 and 3 and codes 41, 59 and 61, and the
transistors at those codes lie 0.068, 0.048 and 0.102% from 1 MHz. The engine routes on
33168 um2 of die with 1878 cells before fill (CI run of 034df09; the engine has not changed
since).

The stretch rows missed (drift 1.61% against 1%, jitter 0.99 ns against 0.3 ns). The two
delay-shift rows stand in `signoff/pending` after three recorded attempts each
(doc/design_notes.rst). Every part of the specification is built. The delay shift is a
budget for the supply rows, and those rows are met at their fixed codes. Rows with less
than 20% of the limit in hand are period_jitter at ss_cold (0.7%) and ff_hot (15%),
split_temperature_drift at tt and ss_cold (4%), supply_sensitivity_code_ends (12 to 16%),
temperature_drift_code_ends (12 to 17%), reference_mismatch_supply (18%),
reference_mismatch_drift (18%) and temperature_drift at ss_cold (19%). The jitter row takes
the worst coarse code, which at ss_cold is coarse code 3, where the part runs at about
0.57 MHz with 873 ns half periods and is never trimmed. At the split corners the trim range
ends 3.8% (code 0, ff_hot) and 4.2% (code 127, ss_cold) beyond its marks.

## Run time

| Run | Wall clock | CPU |
| --- | --- | --- |
| `.ci/run` on 8 cores (0a2609a) | 13.0 minutes (rows 11.1, planted faults 1.3) | 87.4 minutes |
| `taskset -c 0,1 bash .ci/run` (0a2609a) | 43.6 minutes (rows 40.6, planted faults 2.2) | 84.3 minutes |

Both runs were made on a clean clone with an empty HOME on 2026-12-24 and gave the same
figure in every row, and both had the machine to themselves. CPU time per bench of the
sign-off, summed over its corners and samples, is taken from the two-core run of 9bd3aaf
(44.3 minutes, the same benches, with `make crossings` held to the other six cores) as the span of
the file times of each run folder. Those spans add up to 82.3 minutes, against 86.7 minutes
of CPU for the whole run with its tests, netlists and planted faults.

| Bench | CPU, minutes | Bench | CPU, minutes |
| --- | --- | --- | --- |
| mismatch (30 samples at tt) | 25.5 | trim | 2.02 |
| model | 12.8 | trimmed | 1.54 |
| trim_mismatch (30 samples at tt) | 12.7 | supply | 1.09 |
| flow | 6.4 | drift | 1.06 |
| split | 4.4 | fullrange (tt) | 0.98 |
| jitter | 3.2 | startup | 0.39 |
| powerup | 2.9 | comparator_delay | 0.33 |
| drift_ends | 2.37 | current (tt) | 0.12 |
| supply_ends | 2.29 | model_law | 0.12 |
| comparator_tail | 2.07 | loop, logic | 0.07, 0.03 |

The crossings of the ranges (`make crossings`, outside the sign-off) are recorded in
doc/design_notes.rst. One row misses there and stands in `signoff/pending`, the delay shift
with slow devices at -40 C and high passives at 1.98 V (3.52 ns, the ss_cold case). With the
trim law of 496 r the largest trim step at the crossings is 0.352%, the lowest loop phase
margin 50.8 deg (fast devices at -40 C, low passives, 1.98 V) and the longest start-up
2.87 us (`make crossings` on 9bd3aaf, whose circuit is the same, 2026-12-24).

The comparator core measures 3987 um2 (signoff run of `signoff/hoiro_comparator.toml`, DRC
and LVS clean, planted layout fault caught by LVS).

![Comparator layout](doc/hoiro_comparator_layout.png)

## Running it

You need the sky130A PDK under `$PDK_ROOT` (default /opt/pdk), ngspice, xschem, Magic, GNU
make, Icarus Verilog, Verilator, OpenROAD-flow-scripts under `$FLOW_HOME` (default
/opt/orfs/flow), Python 3 with the packages of `requirements.txt`, and the `signoff`
command. `signoff` is the project's
sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` means signed off;
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

On a fresh machine, run the oscillator at the typical corner and print its frequency at
code 64 and after a transistor-level trim search:

    make main

Run the project's own tests:

    make test

Other targets:

| Target | What it does |
| --- | --- |
| `make netlist` | netlists the seven leaves into `build/xschem/` |
| `make sim BENCH=trim CORNER=tt` | runs one bench at one corner with `signoff sim` |
| `make layout` | draws the comparator from `layout/hoiro_comparator.tcl` into `build/layout/` |
| `make signoff` | runs the whole sign-off, `signoff run signoff/hoiro.toml` |
| `make crossings` | runs the shortest bench of each block at the crossings of the ranges (`benches/crossings.toml`), outside the sign-off |
| `make logic` | runs the calibration engine's self-checking bench and its Icarus reset test |
| `make logic-sweep` | runs the engine on 400 parts drawn over the trim law (fixed seed), about a minute |
| `make flow` | takes the engine through the stock OpenROAD flow on sky130hd into `build/flow/` and times it at the slow and fast corners |
| `make datasheet RUN_NAME="..."` | makes the datasheet's plots and table of electrical characteristics from a sign-off run (`RUN`, default `build/signoff/hoiro`) |
| `make records` | runs the model bench at the three corners, then every code and the calibration over supply and temperature on the model, into `build/records/` |
| `make clean` | removes `build/` |

`make sim` refuses an unknown bench or corner, and every target stops with a clear message
when the PDK is missing. CI (`.ci/run`) installs what it needs, builds the netlists, runs
`make test`, then `signoff run` on every configuration in `signoff/`.

## Documents

- `doc/datasheet.rst`: the datasheet, with its table of electrical characteristics and plots made by `make datasheet`
- `doc/trim_procedure.rst`: the production trim procedure for a tester
- `doc/design_notes.rst`: design failures met on the way, with cause and fix
- `doc/design_review.rst`: the findings of the design review and what covers each
