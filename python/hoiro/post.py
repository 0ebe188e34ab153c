"""Figures of the HOIRO benches, from the waveforms that each deck writes"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import cli
from .waveform import CircuitError, MeasureError, check_alternation, check_running, crossings, read, settled_frequency

SETTLED = 1e-4
ENABLE = 20e-9

# The start-up run also writes the reference and the ramps, for its waveform in the notes and the
# datasheet: vi, rs, the mirror's cascode gate pcas, the logic's delayed enable run, both ramps.
START_VECTORS = ("v(xdut.vi)", "v(xdut.rs)", "v(xdut.pcas)", "v(xdut.xlogic.run)", "v(xdut.ich1)", "v(xdut.ich2)")
RAMP_END = 5e-6


def oscillator(path, level):
    """Settled frequency of one whole-oscillator transient, after the alternation check."""
    time, (clock, reset1, reset2) = read(path, 3)
    check_alternation(time, clock, reset1, reset2, level)
    rises = crossings(time, clock, level, "rise")
    spans = np.diff(rises)
    if len(spans) < 3:
        raise CircuitError(f"{path}: only {len(spans)} full periods")
    if abs(spans[-1] - spans[-2]) > SETTLED * spans[-1]:
        raise CircuitError(f"{path}: not settled, the last periods are {spans[-2] * 1e9:.4g} and {spans[-1] * 1e9:.4g} ns")
    return settled_frequency(time, clock, level)


def worst_deviation(values, reference):
    """Largest deviation in percent of any value from the reference value."""
    if reference <= 0:
        raise MeasureError("the reference frequency is not positive")
    return max(abs(value / reference - 1) * 100 for value in values)


def supply(folder, vdd):
    found = {}
    for label in ("162", "180", "198"):
        found[label] = oscillator(folder / f"osc_v{label}.txt", int(label) / 200)
        print(f"f_{label}_mhz = {found[label] / 1e6:.6f}")
    print(f"max_shift_pct = {worst_deviation(found.values(), found['180']):.4f}")


def trim(folder, vdd):
    level = vdd / 2
    found = {setting: oscillator(folder / f"osc_code{setting}.txt", level) for setting in (0, 63, 64, 127)}
    codes, (current, threshold, _) = read(folder / "sweep.txt", 3)
    if len(codes) != 128 or np.any(np.abs(codes - np.arange(128)) > 1e-6):
        raise MeasureError("sweep.txt does not hold codes 0 to 127 in order")
    if np.any(current <= 0) or np.any(threshold <= 0):
        raise MeasureError("the reference sweep has a current or threshold that is not positive")
    steps = sweep_steps(current / threshold)
    carry = (found[64] / found[63] - 1) * 100
    worst = int(np.argmax(np.abs(steps)))
    print(f"f_code0_mhz = {found[0] / 1e6:.6f}")
    print(f"f_code63_mhz = {found[63] / 1e6:.6f}")
    print(f"f_code64_mhz = {found[64] / 1e6:.6f}")
    print(f"f_code127_mhz = {found[127] / 1e6:.6f}")
    print(f"carry_step_pct = {carry:.4f}")
    print(f"sweep_min_step_pct = {np.min(steps):.4f}")
    print(f"sweep_max_step_pct = {np.max(steps):.4f}")
    print(f"sweep_worst_code = {worst}")
    print(f"max_step_pct = {max(np.max(np.abs(steps)), abs(carry)):.4f}")


def sweep_steps(scale):
    """Steps in percent between adjacent codes of a quantity that the frequency follows."""
    return (scale[1:] / scale[:-1] - 1) * 100


def drift(folder, vdd):
    found = {}
    for celsius in (-40, 27, 125):
        found[celsius] = oscillator(folder / f"osc_t{celsius}.txt", vdd / 2)
        print(f"f_{'m40' if celsius < 0 else celsius}c_mhz = {found[celsius] / 1e6:.6f}")
    print(f"max_drift_pct = {worst_deviation(found.values(), found[27]):.4f}")


def first_period(time, clock, level, enable, tolerance=0.01):
    """End of the first period, counted from enable, after which every period lies within tolerance of the settled one."""
    check_running(time, clock, level)
    rises = crossings(time, clock, level, "rise")
    spans = np.diff(rises)
    if len(spans) < 3:
        raise CircuitError(f"only {len(spans)} full periods")
    settled = spans[-1]
    if abs(spans[-2] / settled - 1) > SETTLED:
        raise CircuitError("the oscillator has not settled by the end of the run")
    inside = np.abs(spans / settled - 1) <= tolerance
    outside = np.where(~inside)[0]
    first = 0 if len(outside) == 0 else outside[-1] + 1
    return rises[first + 1] - enable


def first_edge(time, clock, level, enable):
    """Time from enable to the clock's first edge after it, rising or falling."""
    check_running(time, clock, level)
    edges = np.sort(np.concatenate([crossings(time, clock, level, "rise"), crossings(time, clock, level, "fall")]))
    edges = edges[edges > enable]
    if len(edges) == 0:
        raise CircuitError("no clock edge after enable")
    return edges[0] - enable


def startup(folder, vdd):
    time, columns = read(folder / "osc_start.txt", 3 + len(START_VECTORS))
    clock, reset1, reset2 = columns[:3]
    check_alternation(time, clock, reset1, reset2, vdd / 2)
    print(f"first_period_us = {first_period(time, clock, vdd / 2, ENABLE) * 1e6:.4f}")
    print(f"first_edge_us = {first_edge(time, clock, vdd / 2, ENABLE) * 1e6:.4f}")


def average_current(time, clock, supply, level, count=2):
    """Mean current drawn from the supply over the last `count` full periods."""
    check_running(time, clock, level)
    rises = crossings(time, clock, level, "rise")
    if len(rises) < count + 1:
        raise CircuitError(f"only {len(rises) - 1} full periods")
    start, stop = rises[-1 - count], rises[-1]
    inside = (time >= start) & (time <= stop)
    charge = np.trapezoid(np.interp(np.r_[start, time[inside], stop], time, supply), np.r_[start, time[inside], stop])
    return -charge / (stop - start)


def current(folder, vdd):
    time, (clock, reset1, reset2, supply) = read(folder / "osc_current.txt", 4)
    check_alternation(time, clock, reset1, reset2, vdd / 2)
    print(f"idd_ua = {average_current(time, clock, supply, vdd / 2) * 1e6:.4f}")


def supply_ends(folder, vdd):
    worst = []
    for setting in (0, 127):
        found = {label: oscillator(folder / f"osc_c{setting}_v{label}.txt", int(label) / 200) for label in ("162", "180", "198")}
        shift = worst_deviation(found.values(), found["180"])
        print(f"shift_code{setting}_pct = {shift:.4f}")
        worst.append(shift)
    print(f"max_shift_pct = {max(worst):.4f}")


def drift_ends(folder, vdd):
    worst = []
    for setting in (0, 127):
        found = {celsius: oscillator(folder / f"osc_c{setting}_t{celsius}.txt", vdd / 2) for celsius in (-40, 27, 125)}
        drift = worst_deviation(found.values(), found[27])
        print(f"drift_code{setting}_pct = {drift:.4f}")
        worst.append(drift)
    print(f"max_drift_pct = {max(worst):.4f}")


def powerup(folder, vdd):
    worst = []
    for phase in ("a", "b"):
        time, (clock, reset1, reset2) = read(folder / f"powerup_{phase}.txt", 3)
        check_alternation(time, clock, reset1, reset2, vdd / 2, after=RAMP_END)
        settled = time >= RAMP_END
        end = first_period(time[settled], clock[settled], vdd / 2, RAMP_END)
        print(f"first_period_{phase}_us = {end * 1e6:.4f}")
        worst.append(end)
    print(f"first_period_us = {max(worst) * 1e6:.4f}")


def corner_vdd(environment=None):
    """The corner's supply from SIGNOFF_VDD, which must be set to a positive number."""
    environment = os.environ if environment is None else environment
    text = environment.get("SIGNOFF_VDD")
    if text is None or not text.strip():
        raise MeasureError("SIGNOFF_VDD is not set; run this bench through signoff")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise MeasureError(f"SIGNOFF_VDD is not a positive supply: {text!r}")
    return vdd


BENCHES = {"powerup": powerup, "supply": supply, "trim": trim, "drift": drift, "startup": startup, "current": current,
           "supply_ends": supply_ends, "drift_ends": drift_ends}


FIGURES = {
    "supply": ["max_shift_pct"], "trim": ["f_code0_mhz", "f_code127_mhz", "max_step_pct"], "drift": ["max_drift_pct"],
    "startup": ["first_period_us"], "current": ["idd_ua"], "powerup": ["first_period_us"],
    "supply_ends": ["max_shift_pct"], "drift_ends": ["max_drift_pct"],
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    return cli.run(lambda: BENCHES[args.bench](Path(args.dir), corner_vdd()), FIGURES[args.bench])


if __name__ == "__main__":
    sys.exit(main())
