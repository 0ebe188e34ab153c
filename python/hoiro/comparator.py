"""Comparator delay on real ramps and tail headroom at the trip"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .cli import run
from .waveform import CircuitError, MeasureError, crossings, read

SUPPLIES = (1.62, 1.80, 1.98)
SUPPLY_TOLERANCE = 1e-3
MAX_DELAY = 100e-9
FIGURES = {"delay": ["delay_sum_ns", "delay_shift_ns"], "tail": ["tail_vsd_v"]}


def label(supply):
    return f"{round(supply * 100):d}"


def supply_of(path, vdd, expected=None):
    """The supply of a run, which must be steady and, if given, the expected one."""
    supply = float(np.median(vdd))
    if np.max(np.abs(vdd - supply)) > SUPPLY_TOLERANCE:
        raise MeasureError(f"{path}: the supply moves by more than {SUPPLY_TOLERANCE * 1e3:g} mV")
    if expected is not None and abs(supply - expected) > SUPPLY_TOLERANCE:
        raise MeasureError(f"{path}: the run is at {supply:.4g} V, not {expected:.4g} V")
    return supply


def high_window(time, control, level, what):
    """Start and end of the one interval in which a control signal is high."""
    rises = crossings(time, control, level, "rise")
    falls = crossings(time, control, level, "fall")
    starts_high = control[0] > level
    if starts_high and len(rises) == 0 and len(falls) <= 1:
        return time[0], falls[0] if len(falls) else time[-1]
    if not starts_high and len(rises) == 1 and len(falls) <= 1:
        end = falls[0] if len(falls) else time[-1]
        if end > rises[0]:
            return rises[0], end
    raise MeasureError(f"{what} is not high in exactly one interval ({len(rises)} rising and {len(falls)} falling edges)")


def edge_delay(time, ramp, threshold, output, level, window, phase):
    """Signed time from the ramp crossing vth to the rising output edge, within one phase."""
    start, end = window

    def inside(times):
        return times[(times > start) & (times < end)]

    # find the ramp crossing vth
    trips = inside(crossings(time, ramp - threshold, 0.0, "rise"))
    if len(trips) != 1:
        raise CircuitError(f"phase {phase}: the ramp crosses vth {len(trips)} times")

    # find the output edge
    edges = inside(crossings(time, output, level, "rise"))
    if len(edges) != 1:
        raise CircuitError(f"phase {phase}: {len(edges)} rising output edges")

    delay = edges[0] - trips[0]
    if abs(delay) > MAX_DELAY:
        raise CircuitError(f"phase {phase}: the output edge lies {delay * 1e9:.4g} ns from the trip, so it does not answer the ramp")
    return delay


def corner_supply(vdd):
    """The corner's supply among the bench's supplies."""
    for supply in SUPPLIES:
        if abs(supply - vdd) <= SUPPLY_TOLERANCE:
            return supply
    raise MeasureError(f"the corner's supply {vdd:.4g} V is not one of the bench's supplies")


def delay(folder, vdd):
    """Delays of both phases at each supply, and how far their sum moves."""
    folder = Path(folder)
    own = corner_supply(vdd)
    sums = {}
    for supply in SUPPLIES:
        name = label(supply)
        path = folder / f"delay_v{name}.txt"
        print(f"reading {path.name}")
        time, (rail, select_a, select_b, ramp_a, ramp_b, threshold, output) = read(path, 7)
        level = supply_of(path, rail, supply) / 2

        # measure each phase on its own ramp
        window_a = high_window(time, select_a, level, f"{path.name}: sa")
        window_b = high_window(time, select_b, level, f"{path.name}: sb")
        td_a = edge_delay(time, ramp_a, threshold, output, level, window_a, "A")
        td_b = edge_delay(time, ramp_b, threshold, output, level, window_b, "B")
        print(f"td_a_{name}_ns = {td_a * 1e9:.4f}")
        print(f"td_b_{name}_ns = {td_b * 1e9:.4f}")

        # check that the offset cancels into a real delay
        if td_a + td_b <= 0:
            raise CircuitError(f"{path.name}: the delay sum {(td_a + td_b) * 1e9:.4g} ns is not positive")
        sums[supply] = td_a + td_b
        print(f"delay_sum_{name}_ns = {sums[supply] * 1e9:.4f}")

    print(f"delay_sum_ns = {sums[own] * 1e9:.4f}")
    print(f"delay_shift_ns = {(max(sums.values()) - min(sums.values())) * 1e9:.4f}")
    return sums


def tail(folder, vdd):
    """Source-drain voltage of the tail where the output trips in the offset sweep."""
    path = Path(folder) / "tail.txt"
    print(f"reading {path.name}")
    offset, (rail, common_source, output, threshold) = read(path, 4)
    supply = supply_of(path, rail, vdd)
    if np.any(np.diff(offset) <= 0):
        raise MeasureError(f"{path}: the offset sweep does not rise")

    # find the trip
    trips = crossings(offset, output, supply / 2, "rise")
    if len(trips) != 1:
        raise CircuitError(f"{path}: the output trips {len(trips)} times in the sweep")
    trip = trips[0]

    # read the tail there
    source = float(np.interp(trip, offset, common_source))
    vsd = supply - source
    print(f"trip_offset_mv = {trip * 1e3:.4f}")
    print(f"vth_v = {float(np.interp(trip, offset, threshold)):.5f}")
    print(f"common_source_v = {source:.5f}")
    print(f"tail_vsd_v = {vsd:.5f}")
    return vsd


def corner_vdd(given):
    """The corner's supply, from --vdd or SIGNOFF_VDD."""
    if given is not None:
        return given
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("no corner supply: give --vdd or set SIGNOFF_VDD")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is not a number: {text!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("measure", choices=sorted(FIGURES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=None, help="the corner's supply, SIGNOFF_VDD if not given")
    args = parser.parse_args(argv)
    measure = {"delay": delay, "tail": tail}[args.measure]
    return run(lambda: measure(args.dir, corner_vdd(args.vdd)), FIGURES[args.measure])


if __name__ == "__main__":
    sys.exit(main())
