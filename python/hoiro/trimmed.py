"""Trim search at the corner's own supply and temperature"""

import sys
from typing import NamedTuple

from . import decks
from .model import reference_sweep
from .runner import ROOT, Setting, SimulationError, simulate
from .search import MIDDLE, TARGET, SearchError, Trim, error_percent, pick_coarse, predict, walk
from .waveform import MeasureError

SWEEP = ROOT / "benches" / "trim_sweep.sp"


class Trimmed(NamedTuple):
    coarse: Trim
    trim: Trim


def trim(setting, vdd=None, temp=None, target=TARGET):
    """Pick the coarse code, then search the trim code, one whole-oscillator transient a step.

    The search starts at the code that the reference sweep of the corner predicts from code 64
    and walks to the two codes beside the target, so it ends on the same code as a successive
    approximation in about a third of the transients.
    """

    def measure_coarse(coarse):
        frequency = simulate(setting, f"coarse{coarse}_code{MIDDLE:03d}", MIDDLE, vdd, temp, coarse=coarse).frequency
        print(f"coarse {coarse}, code {MIDDLE}: {frequency / 1e6:.6f} MHz", flush=True)
        return frequency

    coarse = pick_coarse(measure_coarse, target)
    known = {MIDDLE: coarse.frequency}

    def measure(code):
        if code in known:
            return known[code]
        frequency = simulate(setting, f"coarse{coarse.code}_code{code:03d}", code, vdd, temp, coarse=coarse.code).frequency
        print(f"coarse {coarse.code}, code {code}: {frequency / 1e6:.6f} MHz", flush=True)
        return frequency

    # Predict the code from the ramp current over vth, then walk to the target
    decks.simulate(SWEEP, setting.folder, setting.header, setting.netlist)
    current, threshold, _ = reference_sweep(setting.folder)
    start = predict(current / threshold, MIDDLE, coarse.frequency, target)
    print(f"coarse {coarse.code}: the reference sweep puts the target near code {start}", flush=True)
    return Trimmed(coarse, walk(measure, start, target))


def main():
    try:
        setting = Setting.from_environment()
        print(f"trim search at {setting.corner}, {setting.vdd:g} V, {setting.temp:g} C", flush=True)
        found = trim(setting)
    except (SimulationError, MeasureError, SearchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"coarse = {found.coarse.code}")
    print(f"code = {found.trim.code}")
    print(f"f_code64_mhz = {found.coarse.frequency / 1e6:.6f}")
    print(f"f_trimmed_mhz = {found.trim.frequency / 1e6:.6f}")
    print(f"error_pct = {error_percent(found.trim.frequency):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
