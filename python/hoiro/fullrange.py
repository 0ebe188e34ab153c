"""Full-range accuracy after a trim at 1.8 V and 27 C"""

import sys

from .runner import Setting, SimulationError, simulate
from .search import SearchError, error_percent, largest_error
from .trimmed import trim
from .waveform import MeasureError

TRIM_VDD = 1.8
TRIM_TEMP = 27
SUPPLIES = (1.62, 1.98)
TEMPERATURES = (-40, 125)


def label(vdd, temp):
    """A figure's name part for a supply and temperature (1v62_m40c)."""
    volts = f"{vdd:.2f}".replace(".", "v")
    return f"{volts}_{'m' if temp < 0 else ''}{abs(temp):g}c"


def main():
    try:
        setting = Setting.from_environment()
        if setting.corner != "tt":
            raise SimulationError(f"the full-range bench trims at the typical corner only, not at {setting.corner}")

        # Trim at the production trim point
        print(f"trim search at {TRIM_VDD:g} V, {TRIM_TEMP:g} C", flush=True)
        found = trim(setting, TRIM_VDD, TRIM_TEMP)
        coarse, code = found.coarse.code, found.trim.code
        frequencies = {label(TRIM_VDD, TRIM_TEMP): found.trim.frequency}

        # Run the trimmed code at the extremes
        for vdd in SUPPLIES:
            for temp in TEMPERATURES:
                name = label(vdd, temp)
                frequencies[name] = simulate(setting, f"range_{name}", code, vdd, temp, coarse=coarse).frequency
                print(f"coarse {coarse}, code {code} at {vdd:g} V, {temp:g} C: {frequencies[name] / 1e6:.6f} MHz", flush=True)
        worst, largest = largest_error(frequencies)
    except (SimulationError, MeasureError, SearchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"coarse = {coarse}")
    print(f"code = {code}")
    for name, frequency in frequencies.items():
        print(f"f_{name}_mhz = {frequency / 1e6:.6f}")
        print(f"error_{name}_pct = {error_percent(frequency):.4f}")
    print(f"worst at {worst}")
    print(f"max_error_pct = {largest:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
