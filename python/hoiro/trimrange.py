"""Trim range at the coarse code that the production procedure picks"""

import shutil
import sys

from . import cli, decks, post
from .runner import ROOT, Setting, SimulationError, simulate
from .search import MIDDLE, SearchError, pick_coarse
from .waveform import CircuitError, MeasureError

SWEEP = ROOT / "benches" / "trim_sweep.sp"
CODES = (0, 63, 127)


def main():
    try:
        setting = Setting.from_environment()
        print(f"trim range at {setting.corner}, {setting.vdd:g} V, {setting.temp:g} C", flush=True)

        # Pick the coarse code at the middle trim code
        def measure(coarse):
            frequency = simulate(setting, f"osc_coarse{coarse}", MIDDLE, coarse=coarse).frequency
            print(f"coarse {coarse}, code {MIDDLE}: {frequency / 1e6:.6f} MHz", flush=True)
            return frequency

        picked = pick_coarse(measure)
        shutil.copyfile(setting.folder / f"osc_coarse{picked.code}.txt", setting.folder / f"osc_code{MIDDLE}.txt")

        # Sweep the reference path over every code, then run the ends and the carry
        decks.simulate(SWEEP, setting.folder, setting.header, setting.netlist)
        for code in CODES:
            frequency = simulate(setting, f"osc_code{code}", code, coarse=picked.code).frequency
            print(f"coarse {picked.code}, code {code}: {frequency / 1e6:.6f} MHz", flush=True)
    except CircuitError as error:
        return cli.circuit_failed(error, post.FIGURES["trim"])
    except (SimulationError, MeasureError, SearchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"coarse = {picked.code}")
    for coarse, frequency in picked.tried:
        print(f"f_code64_coarse{coarse}_mhz = {frequency / 1e6:.6f}")
    return cli.run(lambda: post.trim(setting.folder, setting.vdd), post.FIGURES["trim"])


if __name__ == "__main__":
    sys.exit(main())
