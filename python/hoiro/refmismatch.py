"""Reference-path mismatch in the whole oscillator"""

import sys

from .mismatch import LEAVES, NetlistError, netlist_copy
from .runner import Setting, SimulationError, simulate
from .waveform import MeasureError

# The divider, converter, trim resistor and mirror keep their mismatch. The swaps act over
# a whole period, so only a whole-oscillator run shows how much of it cancels.
REFERENCE = ("hoiro_divider", "hoiro_v2i", "hoiro_trimres", "hoiro_mirror")
CODE = 64
STOP = "6u"
TEMPERATURES = (-40, 125)
SUPPLIES = (1.62, 1.98)


def worst_percent(values, reference):
    """Largest deviation in percent of any value from the reference."""
    if not values:
        raise MeasureError("no frequencies to compare")
    if reference <= 0:
        raise MeasureError("the reference frequency is not positive")
    return max(abs(value / reference - 1) * 100 for value in values)


def main():
    try:
        setting = Setting.from_environment()
        if not setting.seed:
            raise SimulationError("SIGNOFF_SEED is empty, so the header loads no mismatch: run this bench with samples")

        # Copy the cells twice, matched outside the reference path and everywhere
        folder = setting.folder
        reference_only = netlist_copy(setting.netlist, folder / "cells_reference_mismatch.spice",
                                      [cell for cell in LEAVES if cell not in REFERENCE])
        matched = netlist_copy(setting.netlist, folder / "cells_matched.spice", LEAVES)

        def run(name, vdd=None, temp=None, netlist=reference_only):
            frequency = simulate(setting, name, CODE, vdd, temp, netlist=netlist, stop=STOP).frequency
            print(f"{name}: {frequency / 1e6:.6f} MHz", flush=True)
            return frequency

        # Run code 64 matched, then mismatched at the corner and at each extreme
        print(f"sample with seed {setting.seed} at {setting.corner}, code {CODE}", flush=True)
        nominal_matched = run("matched", netlist=matched)
        nominal = run("reference_mismatch")
        hot_cold = [run(f"reference_mismatch_t{celsius:g}", temp=celsius) for celsius in TEMPERATURES]
        supplies = [run(f"reference_mismatch_v{volts:g}", vdd=volts) for volts in SUPPLIES]
        if nominal == nominal_matched:
            raise MeasureError("the reference mismatch did not act: the mismatched and matched runs agree exactly")
        shift = worst_percent([nominal], nominal_matched)
        drift = worst_percent(hot_cold, nominal)
        supply = worst_percent(supplies, nominal)
    except (SimulationError, MeasureError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"f_matched_mhz = {nominal_matched / 1e6:.6f}")
    print(f"f_mismatched_mhz = {nominal / 1e6:.6f}")
    for celsius, frequency in zip(TEMPERATURES, hot_cold):
        print(f"f_{'m' if celsius < 0 else ''}{abs(celsius)}c_mhz = {frequency / 1e6:.6f}")
    for volts, frequency in zip(SUPPLIES, supplies):
        print(f"f_{volts:.2f}_mhz = {frequency / 1e6:.6f}".replace(".", "v", 1))
    print(f"shift_pct = {shift:.4f}")
    print(f"drift_pct = {drift:.4f}")
    print(f"supply_pct = {supply:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
