"""Comparator and reference-path mismatch against the matched oscillator"""

import re
import sys

import numpy as np

from .runner import Setting, SimulationError, simulate
from .stated import StatedError, with_stated_mismatch
from .waveform import MeasureError, check_running, crossings, read

LEAVES = ("hoiro_divider", "hoiro_v2i", "hoiro_trimres", "hoiro_mirror", "hoiro_caps", "hoiro_comparator", "hoiro_logic")
COMPARATOR = "hoiro_comparator"
CODE = 64

# The divider, converter, trim resistor and mirror keep their mismatch in the reference runs, and
# the divider's diffusion resistors their stated one. The swaps act over a whole period, so only a
# whole-oscillator run shows how much of it cancels.
REFERENCE = ("hoiro_divider", "hoiro_v2i", "hoiro_trimres", "hoiro_mirror")
TEMPERATURES = (-40, 125)
SUPPLIES = (1.62, 1.98)

# The kit's special_nfet_01v8, which the flip-flop uses, scales its mismatch by MC_MM_SWITCH alone,
# so both parameters are held at 0.
MATCHED = ".param mismatch_factor=0 MC_MM_SWITCH=0"


class NetlistError(Exception):
    """The cells' netlist is missing, garbled, or lacks a leaf."""


def hold_matched(text, cells):
    """The netlist with the kit's mismatch held off in the named subcircuits.

    ngspice scopes a .param inside a subcircuit body dynamically, so it reaches every subcircuit
    that the body instantiates, the kit's devices and standard cells too.
    """
    lines = text.split("\n")
    places, open_cell = {}, None
    for number, line in enumerate(lines):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if open_cell is not None:
                raise NetlistError(f"line {number + 1}: subcircuit {open_cell} has no .ends")
            if len(words) < 2:
                raise NetlistError(f"line {number + 1}: a .subckt line without a name")
            open_cell = words[1].lower()
            if open_cell in (cell.lower() for cell in cells):
                if open_cell in places:
                    raise NetlistError(f"subcircuit {open_cell} is defined twice")
                places[open_cell] = number
        elif keyword == ".ends":
            if open_cell is None:
                raise NetlistError(f"line {number + 1}: .ends outside a subcircuit")
            open_cell = None
    if open_cell is not None:
        raise NetlistError(f"subcircuit {open_cell} has no .ends")
    missing = [cell for cell in cells if cell.lower() not in places]
    if missing:
        raise NetlistError(f"the netlist lacks {', '.join(missing)}")

    # Insert after each .subckt line and its continuation lines
    for start in sorted(places.values(), reverse=True):
        end = start + 1
        while end < len(lines) and re.match(r"\s*\+", lines[end]):
            end += 1
        lines.insert(end, MATCHED)
    return "\n".join(lines)


def half_periods(path, level, count=2):
    """Mean phase A (clock low) and phase B (clock high) half periods over the last `count` periods."""
    time, (clock, _, _) = read(path, 3)
    check_running(time, clock, level)
    rises = crossings(time, clock, level, "rise")
    falls = crossings(time, clock, level, "fall")
    if len(rises) < count + 1:
        raise MeasureError(f"{path}: only {len(rises)} rising edges, {count + 1} needed")
    phase_a, phase_b = [], []
    for start, stop in zip(rises[-1 - count:-1], rises[-count:]):
        inside = falls[(falls > start) & (falls < stop)]
        if len(inside) != 1:
            raise MeasureError(f"{path}: {len(inside)} falling edges in the period from {start * 1e6:.4g} us")
        phase_b.append(inside[0] - start)
        phase_a.append(stop - inside[0])
    return float(np.mean(phase_a)), float(np.mean(phase_b))


def half_period_difference(path, level):
    """Phase A less phase B, in seconds. The comparator's offset moves one phase against the other."""
    phase_a, phase_b = half_periods(path, level)
    return phase_a - phase_b


def netlist_copy(source, target, cells):
    try:
        text = source.read_text()
    except OSError as error:
        raise NetlistError(f"{source}: {error.strerror}") from None
    target.write_text(with_stated_mismatch(hold_matched(text, cells)))
    return target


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

        # Copy the cells three times: mismatch in the comparator alone, in the reference path alone, nowhere
        folder = setting.folder
        comparator_only = netlist_copy(setting.netlist, folder / "cells_comparator_mismatch.spice",
                                       [cell for cell in LEAVES if cell != COMPARATOR])
        reference_only = netlist_copy(setting.netlist, folder / "cells_reference_mismatch.spice",
                                      [cell for cell in LEAVES if cell not in REFERENCE])
        matched = netlist_copy(setting.netlist, folder / "cells_matched.spice", LEAVES)

        def run(name, netlist, vdd=None, temp=None):
            found = simulate(setting, name, CODE, vdd, temp, netlist=netlist)
            print(f"{name}: {found.frequency / 1e6:.6f} MHz", flush=True)
            return found

        # Run code 64 matched and with the comparator mismatched
        print(f"sample with seed {setting.seed} at {setting.corner}, code {CODE}", flush=True)
        matched_run = run("matched", matched)
        mismatched_run = run("comparator_mismatch", comparator_only)
        difference = half_period_difference(mismatched_run.waveform, mismatched_run.vdd / 2)
        matched_difference = half_period_difference(matched_run.waveform, matched_run.vdd / 2)
        if difference == matched_difference:
            raise MeasureError("the comparator mismatch did not act: both runs have the same half periods")

        # Run the reference path mismatched at the corner and at each extreme
        nominal = run("reference_mismatch", reference_only).frequency
        hot_cold = [run(f"reference_mismatch_t{celsius:g}", reference_only, temp=celsius).frequency for celsius in TEMPERATURES]
        supplies = [run(f"reference_mismatch_v{volts:g}", reference_only, vdd=volts).frequency for volts in SUPPLIES]
        if nominal == matched_run.frequency:
            raise MeasureError("the reference mismatch did not act: the mismatched and matched runs agree exactly")
        shift = worst_percent([nominal], matched_run.frequency)
        drift = worst_percent(hot_cold, nominal)
        supply = worst_percent(supplies, nominal)
    except (SimulationError, MeasureError, NetlistError, StatedError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"f_matched_mhz = {matched_run.frequency / 1e6:.6f}")
    print(f"f_mismatched_mhz = {mismatched_run.frequency / 1e6:.6f}")
    print(f"half_period_difference_ns = {difference * 1e9:.4f}")
    print(f"matched_half_period_difference_ns = {matched_difference * 1e9:.4f}")
    print(f"mean_error_pct = {abs(mismatched_run.frequency / matched_run.frequency - 1) * 100:.5f}")
    print(f"f_reference_mhz = {nominal / 1e6:.6f}")
    for celsius, frequency in zip(TEMPERATURES, hot_cold):
        print(f"f_reference_{'m' if celsius < 0 else ''}{abs(celsius)}c_mhz = {frequency / 1e6:.6f}")
    for volts, frequency in zip(SUPPLIES, supplies):
        print(f"f_reference_{volts:.2f}_mhz = {frequency / 1e6:.6f}".replace(".", "v", 1))
    print(f"shift_pct = {shift:.4f}")
    print(f"drift_pct = {drift:.4f}")
    print(f"supply_pct = {supply:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
