"""Trim search at the corner's own supply and temperature"""

import sys

from .runner import Setting, SimulationError, simulate
from .search import TARGET, SearchError, error_percent, successive_approximation
from .waveform import MeasureError


def trim(setting, vdd=None, temp=None, target=TARGET):
    """Search the trim code at one supply and temperature, one whole-oscillator transient a step."""

    def measure(code):
        frequency = simulate(setting, f"trim_code{code:03d}", code, vdd, temp).frequency
        print(f"code {code}: {frequency / 1e6:.6f} MHz", flush=True)
        return frequency

    return successive_approximation(measure, target)


def main():
    try:
        setting = Setting.from_environment()
        print(f"trim search at {setting.corner}, {setting.vdd:g} V, {setting.temp:g} C", flush=True)
        found = trim(setting)
    except (SimulationError, MeasureError, SearchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"code = {found.code}")
    print(f"f_code64_mhz = {dict(found.tried)[64] / 1e6:.6f}")
    print(f"f_trimmed_mhz = {found.frequency / 1e6:.6f}")
    print(f"error_pct = {error_percent(found.frequency):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
