# HOIRO

HOIRO is a 1 MHz trimmed RC relaxation oscillator for SKY130 (sky130A), built for an
automotive sensor-interface chip. A 7-bit trim code sets it to within 0.5% of 1 MHz at the
trim supply and temperature, and it holds about 2.5% over 1.62 to 1.98 V and -40 to 125 C.

One comparator serves two 8 pF timing capacitors. In phase A the first capacitor ramps
against the threshold while the second is held in reset, in phase B the roles change, and
the comparator's inputs and output polarity swap with the phase. The comparator offset
lengthens one half period and shortens the other by the same time, so it cancels over a full
period. The period is

    T = 2 Ceff R (vth / vi) + 2 td

where R is the trim resistor, vth and vi are two taps of one divider, and td is the delay of
one edge through comparator and logic. The supply cancels in the tap ratio.

## Block diagram

```
 vdd ──┬──────────────┬──────────────┬───────────────────────────────┐
       │              │              │                               │
  [divider]──vi──>[v2i: OTA + follower]──pcas──>[mirror]──ich1, ich2──>[caps C1 C2]
       │   ^trim          │                        │ pbias, pcas        │ reset
       │                [trimres]<──trim           v                    v
       └──── vth ─────────────────────────────>[comparator + swap]──cmp──>[logic]──> clk
                                                   ^ sa, sb, pol           │
                                                   └───────────────────────┘
```

| Leaf | Contents |
| --- | --- |
| hoiro_divider | res_high_po top and middle, two complementary binary-weighted res_generic_nd sections that slide the vi tap, pfet power-down header, MIM filter capacitors |
| hoiro_v2i | five-transistor OTA with a pfet pair, nfet follower, 1 pF compensation, own bias leg |
| hoiro_trimres | 285 r fixed plus seven binary-weighted segments, each bypassed by an nfet scaled with its segment |
| hoiro_mirror | pfet low-voltage cascode mirror with a series-resistor cascode bias, outputs to C1 and C2 |
| hoiro_caps | two 8 pF cap_mim_m3_1 capacitors with nfet reset switches |
| hoiro_comparator | input swap switches, pfet preamplifier with clamped nfet load, gain stage, inverters, output polarity swap |
| hoiro_logic | sky130_fd_sc_hd toggle flip-flop, blanking, break-before-make phases, trim buffers, clock buffer |

The leaves are xschem schematics in `xschem/`. The top level `spice/hoiro.spice` joins them
with estimated wire loads. The trim law is f proportional to (285 + code)/(412 - code): the
code moves vi up the divider and shortens R at the same time.

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |
| en | input | High runs the oscillator. Low powers every branch down, resets the phase and discharges both capacitors. |
| trim0 to trim6 | input | Trim code, trim6 is the MSB. Code 0 gives the lowest frequency and code 127 the highest. |
| clk | output | Oscillator output, the phase of the toggle flip-flop, buffered by a kit cell |

## Results

RESULTS_TABLE

## Running it

You need the sky130A PDK under `$PDK_ROOT` (default /opt/pdk), ngspice, xschem, GNU make,
Python 3 with numpy and pytest, and the `signoff` command. `signoff` is the project's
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
| `make signoff` | runs the whole sign-off, `signoff run signoff/hoiro.toml` |
| `make clean` | removes `build/` |

`make sim` refuses an unknown bench or corner, and every target stops with a clear message
when the PDK is missing. CI (`.ci/run`) installs what it needs, builds the netlists, runs
`make test`, then `signoff run` on every configuration in `signoff/`.

## Documents

- `doc/design_notes.rst`: design failures met on the way, with cause and fix
- `doc/design_review.rst`: the findings of the design review and what covers each
