"""Whole-oscillator runs at fixed codes, supplies and temperatures, measured by post.py"""

import argparse
import sys

from . import cli, post
from .runner import Setting, SimulationError, transient
from .waveform import MeasureError

SUPPLIES = (162, 180, 198)
TEMPERATURES = (-40, 27, 125)
ENDS = (0, 127)


class Point:
    """One run: the waveform's name, the trim and coarse codes, and a supply or temperature other than the corner's."""

    def __init__(self, name, code, coarse=1, vdd=None, temp=None, vectors=()):
        self.name, self.code, self.coarse, self.vdd, self.temp, self.vectors = name, code, coarse, vdd, temp, vectors


# The waveform names are the ones that post.py reads.
POINTS = {
    "drift": [Point(f"osc_t{celsius}", 64, temp=celsius) for celsius in TEMPERATURES],
    "supply": [Point(f"osc_v{label}", 64, vdd=label / 100) for label in SUPPLIES],
    "drift_ends": [Point(f"osc_c{code}_t{celsius}", code, temp=celsius) for code in ENDS for celsius in TEMPERATURES],
    "supply_ends": [Point(f"osc_c{code}_v{label}", code, vdd=label / 100) for code in ENDS for label in SUPPLIES],
    "startup": [Point("osc_start", 0, coarse=0, vectors=post.START_VECTORS)],
    "current": [Point("osc_current", 64, vectors=("i(vdd)",))],
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(POINTS))
    args = parser.parse_args(argv)
    try:
        setting = Setting.from_environment()
        for point in POINTS[args.bench]:
            transient(setting, point.name, point.code, point.vdd, point.temp, coarse=point.coarse, vectors=point.vectors)
            print(f"ran {point.name}", flush=True)
    except (SimulationError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return cli.run(lambda: post.BENCHES[args.bench](setting.folder, setting.vdd), post.FIGURES[args.bench])


if __name__ == "__main__":
    sys.exit(main())
