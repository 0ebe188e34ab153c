"""Figures of the HOIRO benches, from the waveforms that each deck writes"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .waveform import MeasureError, check_alternation, crossings, read, settled_frequency

SETTLED = 2e-4


def oscillator(path, level):
    """Settled frequency of one whole-oscillator transient, after the alternation check."""
    time, (clock, reset1, reset2) = read(path, 3)
    check_alternation(time, clock, reset1, reset2, level)
    rises = crossings(time, clock, level, "rise")
    spans = np.diff(rises)
    if len(spans) < 3:
        raise MeasureError(f"{path}: only {len(spans)} full periods")
    if abs(spans[-1] - spans[-2]) > SETTLED * spans[-1]:
        raise MeasureError(f"{path}: not settled, the last periods are {spans[-2] * 1e9:.4g} and {spans[-1] * 1e9:.4g} ns")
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


BENCHES = {"supply": supply}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        BENCHES[args.bench](Path(args.dir), vdd)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
