"""Drawn sizes of the passives"""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parents[2]
TABLE = ROOT / "layout" / "passives.toml"
NETLISTS = ROOT / "build" / "xschem"
LEAVES = ("hoiro_divider", "hoiro_v2i", "hoiro_trimres", "hoiro_mirror", "hoiro_caps", "hoiro_comparator", "hoiro_logic")

# Generators' grid, from the kit's Magic device defaults, in um
GRID = 0.005
HIGH_PO_WIDTHS = {
    "sky130_fd_pr__res_high_po_0p35": 0.35,
    "sky130_fd_pr__res_high_po_0p69": 0.69,
    "sky130_fd_pr__res_high_po_1p41": 1.41,
    "sky130_fd_pr__res_high_po_2p85": 2.85,
    "sky130_fd_pr__res_high_po_5p73": 5.73,
}
HIGH_PO_MIN_LENGTH = 0.5
SCALABLE_HIGH_PO = "sky130_fd_pr__res_high_po"
GENERIC_ND = "sky130_fd_pr__res_generic_nd"
GENERIC_ND_MIN_WIDTH = 0.42
GENERIC_ND_MIN_LENGTH = 2.1
MIM = "sky130_fd_pr__cap_mim_m3_1"
MIM_SIDES = (2.0, 30.0)

RESISTOR_PREFIX = "sky130_fd_pr__res_"
CAPACITOR_PREFIX = "sky130_fd_pr__cap_"
SUBCKT = re.compile(r"^\**\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\**\.ends\b", re.IGNORECASE)
TABLE_KEYS = {"cell", "name", "model", "w", "l", "count"}

# Slack in grid steps for the decimal values of a netlist, which binary floats cannot hold exactly
GRID_SLACK = 1e-6


class PassiveError(Exception):
    """A netlist or the table of drawn sizes is missing or garbled."""


class Device(NamedTuple):
    leaf: str
    name: str
    model: str
    w: float | None
    l: float | None
    count: int | None
    m: int | None = None

    @property
    def label(self):
        return f"{self.leaf} {self.name}"


def size(value):
    return "none" if value is None else format(value, ".10g")


def steps(value):
    return round(value / GRID)


def on_manufacturing_grid(value):
    return abs(value / GRID - steps(value)) < GRID_SLACK


def known(model):
    return model in HIGH_PO_WIDTHS or model in (SCALABLE_HIGH_PO, GENERIC_ND, MIM)


# Netlist reading

def logical_lines(text):
    """Lines with their continuation lines joined, each with the number of its first line."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not joined:
                raise PassiveError(f"line {number}: a continuation line with no line to continue")
            joined[-1][1].append(stripped[1:])
        else:
            joined.append((number, [stripped]))
    return [(number, " ".join(parts)) for number, parts in joined]


def number(text, key, where):
    try:
        value = float(text)
    except ValueError:
        raise PassiveError(f"{where}: {key}={text} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise PassiveError(f"{where}: {key}={text} is not a positive number")
    return value


def whole(text, key, where):
    value = number(text, key, where)
    if not value.is_integer():
        raise PassiveError(f"{where}: {key}={text} is not a whole number")
    return int(value)


def split_words(words, where):
    """Positional words and parameters of one instance line."""
    positional, parameters = [], {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals:
            if parameters:
                raise PassiveError(f"{where}: {word!r} follows the parameters")
            positional.append(word)
            continue
        key = key.lower()
        if not key or not value:
            raise PassiveError(f"{where}: parameter {word!r} has no name or no value")
        if key in parameters:
            raise PassiveError(f"{where}: parameter {key} is given twice")
        parameters[key] = value
    return positional, parameters


def passive_model(positional):
    """The model of a resistor or capacitor, or None for any other instance."""
    letter = positional[0][0].upper()
    if letter == "X":
        model = positional[-1].lower()
        if model.startswith((RESISTOR_PREFIX, CAPACITOR_PREFIX)):
            return model
        return None

    # Name plain SPICE elements by their kind, since no generator draws them
    if letter in "RC":
        if len(positional) > 3 and positional[3].lower().startswith((RESISTOR_PREFIX, CAPACITOR_PREFIX)):
            return positional[3].lower()
        return "resistor element" if letter == "R" else "capacitor element"
    return None


def device(leaf, words, where):
    positional, parameters = split_words(words, where)
    if not positional:
        raise PassiveError(f"{where}: an instance line without a name")
    model = passive_model(positional)
    if model is None:
        return None
    name = positional[0]
    if not known(model):
        values = {key: number(parameters[key], key, where) for key in ("w", "l") if key in parameters}
        counts = {key: whole(parameters[key], key, where) for key in ("mult", "mf", "m") if key in parameters}
        count = counts.get("mult", counts.get("mf", counts.get("m")))
        return Device(leaf, name, model, values.get("w"), values.get("l"), count, counts.get("m"))

    # Check the nodes and the parameters that the model needs
    nodes = len(positional) - 2
    needed_nodes = 2 if model == MIM else 3
    if nodes != needed_nodes:
        raise PassiveError(f"{where}: {name} has {nodes} nodes, {model} has {needed_nodes}")
    count_key = "mf" if model == MIM else "mult"
    needed = ["l", count_key, "m"]
    if model not in HIGH_PO_WIDTHS:
        needed.append("w")
    for key in needed:
        if key not in parameters:
            raise PassiveError(f"{where}: {name} has no {key}")

    # Take a fixed width from the model's name
    length = number(parameters["l"], "l", where)
    if model in HIGH_PO_WIDTHS:
        width = HIGH_PO_WIDTHS[model]
        if "w" in parameters and number(parameters["w"], "w", where) != width:
            raise PassiveError(f"{where}: {name} has W={parameters['w']}, but {model} is {size(width)} um wide")
    else:
        width = number(parameters["w"], "w", where)
    count = whole(parameters[count_key], count_key, where)
    return Device(leaf, name, model, width, length, count, whole(parameters["m"], "m", where))


def parse(source):
    """Resistors and capacitors of a netlist, given as a Path to read or as the text itself.

    Each device belongs to the subcircuit whose .subckt line, commented out or not, comes before it.
    """
    if isinstance(source, Path):
        if not source.is_file():
            raise PassiveError(f"no netlist {source}: run make netlist")
        text, origin = source.read_text(), str(source)
    else:
        text, origin = source, "netlist"

    devices, seen, leaf, opened = [], set(), None, False
    for line_number, line in logical_lines(text):
        where = f"{origin}:{line_number}"
        opening = SUBCKT.match(line)
        if opening:
            leaf, opened = opening[1], True
            continue
        if ENDS.match(line):
            leaf = None
            continue
        if not line or line.startswith(("*", ".")):
            continue
        found = device(leaf, line.split(), where)
        if found is None:
            continue
        if leaf is None:
            raise PassiveError(f"{where}: {found.name} lies outside any subcircuit")
        if (leaf, found.name) in seen:
            raise PassiveError(f"{where}: {found.name} appears twice in {leaf}")
        seen.add((leaf, found.name))
        devices.append(found)
    if not opened:
        raise PassiveError(f"{origin}: names no subcircuit, so it is no leaf netlist")
    return devices


# Grid rules

def at_least(device, key, value, minimum):
    if value < minimum - GRID * GRID_SLACK:
        return [f"{device.label}: {key}={size(value)} is below the minimum {size(minimum)} um of {device.model}"]
    return []


def within(device, key, value, low, high):
    if value < low - GRID * GRID_SLACK or value > high + GRID * GRID_SLACK:
        return [f"{device.label}: {key}={size(value)} is outside {size(low)} to {size(high)} um of {device.model}"]
    return []


def on_grid(device):
    """Problems of one device against the kit's layout generators, empty when it can be drawn."""
    if not known(device.model):
        return [f"{device.label}: unknown model {device.model}, which has no entry among the drawn devices"]
    problems = []

    # Check the count against m
    if device.m != device.count:
        key = "MF" if device.model == MIM else "mult"
        problems.append(f"{device.label}: m={device.m} differs from {key}={device.count}")

    # Check the sizes against the generator
    if device.model == SCALABLE_HIGH_PO:
        fixed = [model for model, width in HIGH_PO_WIDTHS.items() if steps(width) == steps(device.w)]
        if fixed and on_manufacturing_grid(device.w):
            problems.append(f"{device.label}: the scalable {SCALABLE_HIGH_PO} is off the generators' grid; draw it as {fixed[0]}")
        else:
            widths = ", ".join(size(width) for width in HIGH_PO_WIDTHS.values())
            problems.append(f"{device.label}: the scalable {SCALABLE_HIGH_PO} with W={size(device.w)} is off the generators' grid, "
                            f"which draws res_high_po only at widths {widths} um")
        problems += at_least(device, "L", device.l, HIGH_PO_MIN_LENGTH)
    elif device.model in HIGH_PO_WIDTHS:
        problems += at_least(device, "L", device.l, HIGH_PO_MIN_LENGTH)
    elif device.model == GENERIC_ND:
        problems += at_least(device, "W", device.w, GENERIC_ND_MIN_WIDTH)
        problems += at_least(device, "L", device.l, GENERIC_ND_MIN_LENGTH)
    else:
        problems += within(device, "W", device.w, *MIM_SIDES)
        problems += within(device, "L", device.l, *MIM_SIDES)

    # Check both sides against the manufacturing grid
    for key, value in (("W", device.w), ("L", device.l)):
        if not on_manufacturing_grid(value):
            problems.append(f"{device.label}: {key}={size(value)} is off the {size(GRID)} um manufacturing grid")
    return problems


# Table of drawn sizes

def table_entry(entry, where):
    if not isinstance(entry, dict):
        raise PassiveError(f"{where}: not a table")
    missing = TABLE_KEYS - entry.keys()
    extra = entry.keys() - TABLE_KEYS
    if missing or extra:
        raise PassiveError(f"{where}: missing keys {sorted(missing)}, unknown keys {sorted(extra)}")
    for key in ("cell", "name", "model"):
        if not isinstance(entry[key], str) or not entry[key]:
            raise PassiveError(f"{where}: {key} is not a name")
    for key in ("w", "l"):
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise PassiveError(f"{where}: {key} = {value!r} is not a positive number")
        if not on_manufacturing_grid(value):
            raise PassiveError(f"{where}: {key} = {value!r} is off the {size(GRID)} um manufacturing grid")
    count = entry["count"]
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise PassiveError(f"{where}: count = {count!r} is not a whole number of at least 1")
    return Device(entry["cell"], entry["name"], entry["model"].lower(), float(entry["w"]), float(entry["l"]), count, count)


def load_table(path):
    """Drawn devices of the table, by cell and instance name."""
    path = Path(path)
    if not path.is_file():
        raise PassiveError(f"no table {path}")
    try:
        content = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PassiveError(f"{path}: {error}") from None
    extra = content.keys() - {"device"}
    if extra:
        raise PassiveError(f"{path}: unknown keys {sorted(extra)}")
    entries = content.get("device", [])
    if not isinstance(entries, list) or not entries:
        raise PassiveError(f"{path}: no [[device]] entries, so no passive can be checked")

    table = {}
    for index, entry in enumerate(entries, 1):
        drawn = table_entry(entry, f"{path}: device {index}")
        key = (drawn.leaf, drawn.name)
        if key in table:
            raise PassiveError(f"{path}: device {index}: {drawn.label} is in the table twice")
        table[key] = drawn
    return table


def same_size(netlist_value, table_value):
    """Whether a netlist size is on the grid and equal to the table's on it."""
    return netlist_value is not None and on_manufacturing_grid(netlist_value) and steps(netlist_value) == steps(table_value)


def compare(devices, table):
    """Problems of the netlists' devices against the table, in both directions."""
    problems, found = [], set()
    for device in devices:
        key = (device.leaf, device.name)
        if key in found:
            problems.append(f"{device.label}: appears twice in the netlists")
            continue
        found.add(key)
        drawn = table.get(key)
        if drawn is None:
            problems.append(f"{device.label}: {device.model} is not in the table")
            continue
        if device.model != drawn.model:
            problems.append(f"{device.label}: model {device.model} in the netlist, {drawn.model} in the table")
        for name, value, drawn_value in (("W", device.w, drawn.w), ("L", device.l, drawn.l)):
            if not same_size(value, drawn_value):
                problems.append(f"{device.label}: {name} {size(value)} in the netlist, {size(drawn_value)} in the table")
        if device.count != drawn.count:
            problems.append(f"{device.label}: count {device.count} in the netlist, {drawn.count} in the table")

    # Report table entries that no netlist holds
    for key, drawn in table.items():
        if key not in found:
            problems.append(f"{drawn.label}: {drawn.model} is in the table but in no netlist")
    return problems


# Whole check

def check(table_path, netlist_paths):
    """Devices of the netlists and every problem against the grid and the table."""
    table = load_table(table_path)
    print(f"read {len(table)} drawn devices from {table_path}", flush=True)
    devices = []
    for path in netlist_paths:
        found = parse(Path(path))
        print(f"read {len(found)} passives from {path}", flush=True)
        devices += found
    problems = [problem for device in devices for problem in on_grid(device)]
    return devices, problems + compare(devices, table)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", type=Path)
    parser.add_argument("netlists", type=Path, nargs="+")
    arguments = parser.parse_args(argv)
    try:
        devices, problems = check(arguments.table, arguments.netlists)
    except PassiveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for device in devices:
        print(f"device {device.label} {device.model} W={size(device.w)} L={size(device.l)} count={size(device.count)}")
    for problem in problems:
        print(f"problem {problem}")
    print(f"passives = {len(devices)}")
    print(f"problems = {len(problems)}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
