#!/usr/bin/env python3
"""HOIRO datasheet plots and characteristics"""

import argparse
import csv
import io
import math
import os
import re
import sys
import tempfile
import tomllib
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

from hoiro import post  # noqa: E402
from hoiro.model import parse_model  # noqa: E402
from hoiro.waveform import MeasureError, read  # noqa: E402

CONFIG = ROOT / "signoff" / "hoiro.toml"
OUTPUT = ROOT / "doc"
CORNERS = ("tt", "ss_cold", "ff_hot")
TYPICAL = "tt"
CHECKED_CODES = (0, 64, 127)
TEMPERATURES = (-40, 27, 125)
SUPPLIES = ("162", "180", "198")
TRIM_TEMPERATURE = 27.0
TRIM_VDD = 1.8

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
SAMPLE = re.compile(r"(\w+) sample (\d+)")
TRANSISTOR_LINE = re.compile(r"transistors at coarse (\d), code (\d+)(?:, (\S+) C)?: (\S+) MHz, model (\S+) MHz")
WRDATA = re.compile(r"(?im)^\s*wrdata\s+osc_start\.txt\s+(.+?)\s*$")
ENABLE_SOURCE = re.compile(
    r"(?im)^\s*ben\s+en_src\s+0\s+v\s*=\s*v\(vdd\)\s*\*\s*min\(\s*1\s*,\s*max\(\s*0\s*,\s*\(\s*time\s*-\s*(\S+?)\s*\)\s*/\s*(\S+?)\s*\)\s*\)\s*$")
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", re.IGNORECASE)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# Kinds of figure, by the words of a row's about text; the first rule that matches wins
TRANSISTORS = "transistors, extracted comparator"
KIND_RULES = (
    (re.compile(r"\.noise\b"), ".noise estimate"),
    (re.compile(r"\((?:transistors|extracted)\b[^()]*\)\s*$"), TRANSISTORS),
    (re.compile(r"\(model\)\s*$"), "model"),
    (re.compile(r"\breal-number model\b|\bon the model\b"), "model"),
    (re.compile(r"\brouted\b"), "routed layout"),
    (re.compile(r"\bself-checking bench\b|\breset test\b|\bRTL\b"), "RTL"),
)

COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
FIGURE_SIZE = (6.4, 4.0)
DPI = 100


class DatasheetError(Exception):
    """A run folder, a file or a line that the datasheet cannot use."""


class Corner(NamedTuple):
    name: str
    vdd: float
    temp: float


class Row(NamedTuple):
    name: str
    figure: str
    about: str
    unit: str
    minimum: float | None
    maximum: float | None
    stretch: bool
    samples: int
    corners: tuple


class Value(NamedTuple):
    value: float
    unit: str


class Cells(NamedTuple):
    minimum: str
    typical: str
    maximum: str


# Configuration

def load_toml(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such configuration file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not TOML ({error})") from None


def load_config(path, root=ROOT):
    """Corners and specification rows of a configuration and the files that it includes, in their order."""
    path = Path(path)
    own = load_toml(path)
    included = own.get("include", [])
    parts = [load_toml(root / name) for name in ([included] if isinstance(included, str) else included)] + [own]
    corners = {}
    rows = []
    for part in parts:
        for entry in part.get("corner", []):
            corners[entry["name"]] = Corner(entry["name"], float(entry["vdd"]), float(entry["temp"]))
        for entry in part.get("spec", []):
            if "name" not in entry or "figure" not in entry:
                raise DatasheetError(f"{path}: a [[spec]] row without a name or figure")
            rows.append(Row(entry["name"], entry["figure"], entry.get("about", ""), entry.get("unit", ""),
                            entry.get("min"), entry.get("max"), bool(entry.get("stretch", False)),
                            int(entry.get("samples", 0)), tuple(entry.get("corners", ()))))
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]] entries")
    names = [row.name for row in rows]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise DatasheetError(f"{path}: row {twice[0]} is defined twice")
    return corners, rows


def kind(row, rows):
    """Where a row's figure comes from, told by its about text."""
    for pattern, label in KIND_RULES:
        if pattern.search(row.about):
            return label

    # A stretch goal judges the figure of a row of its own, whose text tells the kind
    if row.stretch:
        for other in rows:
            if other.figure == row.figure and not other.stretch:
                return kind(other, rows)
    raise DatasheetError(f"row {row.name}: its about text does not tell whether it is a transistor, model, .noise, "
                         f"RTL or flow figure: {row.about!r}")


def expected_corners(row, corners):
    return row.corners or tuple(corners)


# Run files

def read_values(path):
    """{row: {where: Value}} from a run's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    found = {}
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUE_COLUMNS:
        raise DatasheetError(f"{path}: the first line is not {','.join(VALUE_COLUMNS)}")
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != len(VALUE_COLUMNS) or not fields[0] or not fields[1]:
            raise DatasheetError(f"{path}:{number}: not a line of {len(VALUE_COLUMNS)} fields: {','.join(fields)[:80]!r}")
        name, where, text, unit, _ = fields
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {text!r} is not a number") from None
        if math.isinf(value):
            raise DatasheetError(f"{path}:{number}: value {text!r} is not finite")
        entries = found.setdefault(name, {})
        if where in entries:
            raise DatasheetError(f"{path}:{number}: row {name} at {where} is given twice")
        entries[where] = Value(value, unit)
    return found


def read_table(path):
    """{about text: {column: cell}} from a run's table.md."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]

    def cells(line, number):
        if not (line.startswith("|") and line.endswith("|")):
            raise DatasheetError(f"{path}:{number}: not a table line: {line[:60]!r}")
        return [cell.strip() for cell in line[1:-1].split("|")]

    if len(lines) < 2 or cells(lines[0], 1) != TABLE_COLUMNS:
        raise DatasheetError(f"{path}: the table's header is not {' | '.join(TABLE_COLUMNS)}")
    if not all(re.fullmatch(r":?-+:?", cell) for cell in cells(lines[1], 2)):
        raise DatasheetError(f"{path}: the header is not followed by a separator line")
    table = {}
    for number, line in enumerate(lines[2:], 3):
        row = cells(line, number)
        if len(row) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{path}:{number}: {len(row)} cells, expected {len(TABLE_COLUMNS)}")
        table[row[0]] = dict(zip(TABLE_COLUMNS, row))
    return table


# Characteristics

def number_text(value, unit):
    if not unit and float(value).is_integer():
        return f"{int(value)}"
    text = f"{value:#.4g}"
    return text.rstrip(".") if "e" not in text else f"{value:.3e}"


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.minimum is not None and row.maximum is not None:
        text = f"{row.minimum:g} to {row.maximum:g}{unit}"
    elif row.maximum is not None:
        text = f"at most {row.maximum:g}{unit}"
    elif row.minimum is not None:
        text = f"at least {row.minimum:g}{unit}"
    else:
        raise DatasheetError(f"row {row.name} has neither min nor max")
    return text + (" (stretch goal)" if row.stretch else "")


def check_units(row, entries):
    for where, found in entries.items():
        if found.unit != row.unit:
            raise DatasheetError(f"row {row.name} at {where}: values.csv gives unit {found.unit!r}, "
                                 f"the configuration {row.unit!r}")


def sample_cells(row, entries, corners):
    """Least and greatest sample, on the sides that the row bounds."""
    wanted = {(corner, sample) for corner in corners for sample in range(1, row.samples + 1)}
    given = {}
    for where, found in entries.items():
        match = SAMPLE.fullmatch(where)
        if not match or match[1] not in corners or not 1 <= int(match[2]) <= row.samples:
            raise DatasheetError(f"row {row.name}: values.csv gives a figure at {where!r}, which is not one of its "
                                 f"{row.samples} samples at {', '.join(corners)}")
        given[(match[1], int(match[2]))] = found.value
    missing = sorted(wanted - set(given))
    if missing:
        text = f"not measured ({len(given)} of {len(wanted)} samples)"
        return Cells(text if row.minimum is not None else "", "", text if row.maximum is not None else "")
    failed = sorted(key for key, value in given.items() if math.isnan(value))
    if failed:
        text = f"failed at {failed[0][0]} sample {failed[0][1]}"
        return Cells(text if row.minimum is not None else "", "", text if row.maximum is not None else "")

    def cell(pick):
        key = pick(given, key=given.get)
        where = f"sample {key[1]}" if len(corners) == 1 else f"{key[0]} sample {key[1]}"
        return f"{number_text(given[key], row.unit)} ({where})"

    return Cells(cell(min) if row.minimum is not None else "", "", cell(max) if row.maximum is not None else "")


def corner_cells(row, entries, corners):
    """Typical figure, and the least and greatest over the corners that the row runs at."""
    unknown = sorted(set(entries) - set(corners))
    if unknown:
        raise DatasheetError(f"row {row.name}: values.csv gives a figure at {unknown[0]!r}, which is not one of its "
                             f"corners ({', '.join(corners)})")

    def shown(corner):
        if corner not in entries:
            return "not measured"
        value = entries[corner].value
        return "failed" if math.isnan(value) else number_text(value, row.unit)

    typical = shown(TYPICAL) if TYPICAL in corners else ""
    if len(corners) == 1:
        return Cells("", typical, "")
    missing = [corner for corner in corners if corner not in entries]
    if missing:
        text = f"not measured at {', '.join(missing)}"
        return Cells(text, typical, text)
    failed = [corner for corner in corners if math.isnan(entries[corner].value)]
    if failed:
        text = f"failed at {', '.join(failed)}"
        return Cells(text, typical, text)
    least = min(corners, key=lambda corner: entries[corner].value)
    greatest = max(corners, key=lambda corner: entries[corner].value)
    return Cells(f"{number_text(entries[least].value, row.unit)} ({least})", typical,
                 f"{number_text(entries[greatest].value, row.unit)} ({greatest})")


def summarise(row, values, corners):
    """The three figure cells of one row."""
    entries = values.get(row.name, {})
    wanted = expected_corners(row, corners)
    if not entries:
        return Cells("", "not measured", "")
    check_units(row, entries)
    if row.samples:
        return sample_cells(row, entries, wanted)
    return corner_cells(row, entries, wanted)


def check_table(row, entries, table, path):
    """The run's table.md and values.csv agree on a row's worst figure and status."""
    line = table.get(row.about)
    measured = [found.value for found in entries.values() if not math.isnan(found.value)]
    if line is None:
        if entries:
            raise DatasheetError(f"{path}: no line for row {row.name} ({row.about!r}), which values.csv gives")
        return
    if line["Status"] == "not measured":
        if entries:
            raise DatasheetError(f"{path}: row {row.name} is not measured there, but values.csv gives it")
        return
    if not measured:
        return
    for column, value in (("Least", min(measured)), ("Greatest", max(measured))):
        try:
            given = float(line[column])
        except ValueError:
            raise DatasheetError(f"{path}: row {row.name}: {column} {line[column]!r} is not a number") from None
        if not math.isclose(given, value, rel_tol=1e-3, abs_tol=1e-9):
            raise DatasheetError(f"{path}: row {row.name}: {column} {given:g} where values.csv gives {value:g}")


def unit_cell(unit):
    """A unit for a table cell; a cell of punctuation alone, such as %, would read as a section line."""
    return f"\\{unit}" if re.fullmatch(r"[^\w\s]+", unit) else unit


def characteristics(run_name, values, table, table_path, corners, rows):
    """The text of characteristics.rst."""
    lines = [f".. Generated by doc/datasheet.py from the {run_name}. Do not edit by hand; rerun the script.", "",
             f".. list-table:: Electrical characteristics, {run_name}", "   :header-rows: 1",
             "   :widths: 34 12 9 12 7 13 13", "",
             "   * - Characteristic", "     - Minimum", "     - Typical (tt)", "     - Maximum", "     - Unit",
             "     - Limit", "     - Source"]
    for row in rows:
        source = kind(row, rows)
        entries = values.get(row.name, {})
        check_table(row, entries, table, table_path)
        cells = summarise(row, values, corners)
        about = re.sub(r"\s*\([^()]*\)\s*$", "", row.about) or row.name
        about = about[0].upper() + about[1:]
        if row.samples:
            source += f", {row.samples} mismatch samples at {', '.join(expected_corners(row, corners))}"
        lines += [f"   * - {about} (``{row.name}``)", f"     - {cells.minimum}", f"     - {cells.typical}",
                  f"     - {cells.maximum}", f"     - {unit_cell(row.unit)}", f"     - {limit_text(row)}", f"     - {source}"]
    unknown = sorted(set(values) - {row.name for row in rows})
    if unknown:
        raise DatasheetError(f"values.csv gives row {unknown[0]}, which the configuration does not define")
    return "\n".join(line.rstrip() for line in lines) + "\n"


# Model bench

class ModelCorner(NamedTuple):
    corner: str
    coarse: int
    code: int
    frequencies: list
    transistors: dict
    held: dict


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    return path.read_text(errors="replace")


def transistor_points(text, path, coarse, model):
    """Transistor runs in the model bench's command.log at the engine's coarse code.

    Returns {code: MHz} at the corner's own temperature, and (code, temperature, MHz, model MHz)
    of each run at another temperature.
    """
    found, elsewhere = {}, []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line.startswith("transistors at"):
            continue
        match = TRANSISTOR_LINE.fullmatch(line)
        if not match:
            raise DatasheetError(f"{path}:{number}: not understood: {line[:80]!r}")
        try:
            transistors, modelled = float(match[4]), float(match[5])
            temperature = None if match[3] is None else float(match[3])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: not a number in {line[:80]!r}") from None
        setting, code = int(match[1]), int(match[2])
        if setting != coarse:
            raise DatasheetError(f"{path}:{number}: transistors at coarse {setting}, the engine picked {coarse}")
        if not (math.isfinite(transistors) and transistors > 0):
            raise DatasheetError(f"{path}:{number}: not a positive frequency in {line[:80]!r}")
        if code not in range(128):
            raise DatasheetError(f"{path}:{number}: code {code} is outside 0 to 127")
        if temperature is not None:
            elsewhere.append((code, temperature, transistors, modelled))
            continue
        if abs(modelled - model[code] / 1e6) > 2e-6:
            raise DatasheetError(f"{path}:{number}: the model's {modelled} MHz at code {code} is not the model "
                                 f"bench's {model[code] / 1e6:.6f} MHz")
        found[code] = transistors
    return found, elsewhere


def model_corner(folder, corner):
    """The model's codes, the engine's pick and the transistor points of one model bench run."""
    folder = Path(folder)
    log = folder / "hoiro_model_tb.log"
    try:
        run = parse_model(read_text(log))
    except MeasureError as error:
        raise DatasheetError(f"{log}: {error}") from None
    model = [run.frequencies[(run.coarse, code)] for code in range(128)]
    command = folder / "command.log"
    transistors, elsewhere = transistor_points(read_text(command), command, run.coarse, model)
    missing = [code for code in sorted({*CHECKED_CODES, run.code}) if code not in transistors]
    if missing:
        raise DatasheetError(f"{command}: no transistor run at code {missing[0]}; the bench has not finished")

    # Runs at another temperature hold the engine's code, and the model's figure is a hold line
    for code, temperature, _, modelled in elsewhere:
        held = [value for (vdd, celsius), value in run.held.items()
                if math.isclose(vdd, corner.vdd, abs_tol=1e-3) and math.isclose(celsius, temperature, abs_tol=0.05)]
        if code != run.code or len(held) != 1 or abs(modelled - held[0] / 1e6) > 2e-6:
            raise DatasheetError(f"{command}: the run at code {code}, {temperature:g} C does not match the engine's "
                                 f"code {run.code} and the model's hold line there")
    return ModelCorner(corner.name, run.coarse, run.code, model, transistors, run.held)


# Transistor benches

def oscillator(path, level):
    try:
        return post.oscillator(path, level)
    except MeasureError as error:
        raise DatasheetError(str(error)) from None


def drift_points(folder, corner):
    """{temperature: relative change in percent against 27 C} of the drift bench at one corner."""
    found = {celsius: oscillator(Path(folder) / f"osc_t{celsius}.txt", corner.vdd / 2) for celsius in TEMPERATURES}
    return {celsius: (value / found[27] - 1) * 100 for celsius, value in found.items()}


def supply_points(folder):
    """{supply in V: relative change in percent against 1.8 V} of the supply bench at one corner."""
    found = {label: oscillator(Path(folder) / f"osc_v{label}.txt", int(label) / 200) for label in SUPPLIES}
    return {int(label) / 100: (value / found["180"] - 1) * 100 for label, value in found.items()}


def held_curve(held, vary, fixed, reference, path):
    """Relative change in percent of the model's held code along supply or temperature."""
    if vary == "temperature":
        points = {temp: value for (vdd, temp), value in held.items() if math.isclose(vdd, fixed, abs_tol=1e-3)}
    else:
        points = {vdd: value for (vdd, temp), value in held.items() if math.isclose(temp, fixed, abs_tol=0.05)}
    base = [value for key, value in points.items() if math.isclose(key, reference, abs_tol=1e-3)]
    if len(points) < 3 or len(base) != 1:
        raise DatasheetError(f"{path}: the hold lines do not cover the {vary} range at {fixed:g} "
                             f"with a point at {reference:g}")
    return {key: (value / base[0] - 1) * 100 for key, value in sorted(points.items())}


def check_figure(values, rows, figure, corner, measured, what):
    """The run's own figure of a bench agrees with what the plot measures."""
    for row in rows:
        if row.figure == figure and not row.stretch:
            found = values.get(row.name, {}).get(corner)
            if found is not None and not math.isnan(found.value) and abs(found.value - measured) > 1e-3 + 1e-4 * abs(measured):
                raise DatasheetError(f"{what} at {corner} gives {measured:.4f} {row.unit}, the run's {row.name} "
                                     f"{found.value:g}; the folders are not of one run")


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text)
    if not match:
        raise DatasheetError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SCALE[match[2].lower() if match[2] else None]


def startup_wave(folder, corner):
    """Time, clk, en and the ramps (when written) of the start-up run, from its deck and waveform."""
    folder = Path(folder)
    deck = read_text(folder / "osc_start.sp")
    written = WRDATA.findall(deck)
    if len(written) != 1:
        raise DatasheetError(f"{folder / 'osc_start.sp'}: {len(written)} wrdata lines for osc_start.txt, expected one")
    vectors = [name.lower() for name in written[0].split()]
    try:
        time, columns = read(folder / "osc_start.txt", len(vectors))
    except MeasureError as error:
        raise DatasheetError(str(error)) from None
    wave = dict(zip(vectors, columns))
    if "v(clk)" not in wave:
        raise DatasheetError(f"{folder / 'osc_start.sp'}: the deck does not write v(clk)")

    # Rebuild en from its source in the deck when the deck does not write it
    enable = wave.get("v(en)")
    if enable is None:
        source = ENABLE_SOURCE.findall(deck)
        if len(source) != 1:
            raise DatasheetError(f"{folder / 'osc_start.sp'}: neither v(en) nor one enable source 'ben en_src' to rebuild it from")
        delay, edge = (spice_number(text) for text in source[0])
        enable = corner.vdd * ((time - delay) / edge).clip(0, 1)
    ramps = [wave[name] for name in ("v(xdut.ich1)", "v(xdut.ich2)") if name in wave]
    return time, wave["v(clk)"], enable, "v(en)" in wave, ramps


# Plots

def new_figure():
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    axes.grid(True, color="0.88", linewidth=0.6)
    axes.tick_params(labelsize=8)
    return figure, axes


def png(figure):
    stream = io.BytesIO()
    figure.tight_layout()
    figure.savefig(stream, format="png", dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    return stream.getvalue()


def frequency_code_plot(models):
    figure, axes = new_figure()
    codes = range(128)
    for found in models:
        colour = COLOURS[found.corner]
        axes.plot(codes, [value / 1e6 for value in found.frequencies], color=colour, linewidth=1.2,
                  label=f"{found.corner}, model at coarse {found.coarse}")
        points = sorted(found.transistors.items())
        axes.plot([code for code, _ in points], [value for _, value in points], "o", color=colour, markersize=5,
                  markerfacecolor="none", label=f"{found.corner}, transistors")
        axes.plot([found.code], [found.transistors[found.code]], "D", color=colour, markersize=5)
    axes.axhline(1.0, color="0.4", linestyle="--", linewidth=0.8)
    handles, labels = axes.get_legend_handles_labels()
    handles += [Line2D([], [], color="0.2", marker="D", linestyle="none", markersize=5),
                Line2D([], [], color="0.4", linestyle="--", linewidth=0.8)]
    labels += ["transistors at the engine's code", "1 MHz target"]
    axes.legend(handles, labels, fontsize=7, loc="upper left", ncol=2)
    axes.set_xlim(-2, 129)
    axes.set_xlabel("trim code", fontsize=9)
    axes.set_ylabel("frequency (MHz)", fontsize=9)
    return png(figure)


def drift_plot(points, models, quantity):
    """Relative frequency change along temperature or supply: transistors at code 64, model at the engine's code."""
    figure, axes = new_figure()
    for corner, found in points.items():
        colour = COLOURS[corner]
        keys = sorted(found)
        axes.plot(keys, [found[key] for key in keys], "o", color=colour, markersize=6, markerfacecolor="none",
                  label=f"{corner}, transistors at code 64, coarse 1")
        model = models.get(corner)
        if model is not None:
            curve, coarse, code = model
            axes.plot(list(curve), list(curve.values()), color=colour, linewidth=1.2,
                      label=f"{corner}, model at the trimmed code (coarse {coarse}, code {code})")
    axes.axhline(0.0, color="0.4", linewidth=0.6)
    axes.legend(fontsize=7, loc="lower center" if quantity == "temperature" else "upper left")
    if quantity == "temperature":
        axes.set_xlabel("temperature (C)", fontsize=9)
        axes.set_ylabel("frequency change from 27 C (%)", fontsize=9)
    else:
        axes.set_xlabel("supply (V)", fontsize=9)
        axes.set_ylabel("frequency change from 1.8 V (%)", fontsize=9)
    return png(figure)


def startup_plot(time, clock, enable, enable_written, ramps, first, vdd):
    """en, clk and the ramps when written, in panels over a shared time axis."""
    panels = 3 if ramps else 2
    figure, axes = plt.subplots(panels, 1, sharex=True, figsize=FIGURE_SIZE, dpi=DPI,
                                gridspec_kw={"height_ratios": [1, 2, 2][:panels]})
    stop = min(time[-1], max(5e-6, math.ceil((post.ENABLE + first + 1.5e-6) * 1e6) * 1e-6))
    inside = time <= stop
    micro = time[inside] * 1e6
    end = (post.ENABLE + first) * 1e6

    axes[0].plot(micro, enable[inside], color="tab:orange", linewidth=1.2,
                 label="en" if enable_written else "en, from the enable source of the deck")
    axes[0].set_ylabel("en (V)", fontsize=9)
    axes[1].plot(micro, clock[inside], color="tab:blue", linewidth=1.0, label="clk")
    axes[1].set_ylabel("clk (V)", fontsize=9)
    for number, ramp in enumerate(ramps, 1):
        axes[2].plot(micro, ramp[inside], linewidth=0.9, label=f"ramp of C{number}")
    if ramps:
        axes[2].set_ylabel("ramps (V)", fontsize=9)
    for panel in axes:
        panel.grid(True, color="0.88", linewidth=0.6)
        panel.tick_params(labelsize=8)
        marker = panel.axvline(end, color="0.3", linestyle="--", linewidth=0.8)

    # One legend for en, clk and the marker, in the free space of the en panel
    handles = axes[0].get_lines()[:1] + axes[1].get_lines()[:1] + [marker]
    labels = [handles[0].get_label(), "clk", f"end of the first good period, {first * 1e6:.2f} us after en rises"]
    axes[0].legend(handles, labels, fontsize=7, loc="lower right", ncol=2)
    if ramps:
        axes[2].legend(fontsize=7, loc="upper right")
    axes[0].set_ylim(-0.9 * vdd, 1.15 * vdd)
    axes[0].set_yticks([0, vdd])
    axes[1].set_ylim(-0.15 * vdd, 1.15 * vdd)
    axes[-1].set_xlim(0, stop * 1e6)
    axes[-1].set_xlabel("time after the start of the run (us)", fontsize=9)
    return png(figure)


# Outputs

def write_all(outputs):
    """Write every output through a temporary file beside it, so that a failure leaves the old ones."""
    written = []
    try:
        for path, content in outputs.items():
            handle, name = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
            with os.fdopen(handle, "wb") as stream:
                stream.write(content)
            os.chmod(name, 0o644)
            written.append((Path(name), path))
    except OSError as error:
        for temporary, _ in written:
            temporary.unlink(missing_ok=True)
        raise DatasheetError(f"cannot write {path}: {error}") from None
    for temporary, path in written:
        os.replace(temporary, path)
        print(f"wrote {path}", flush=True)


def build(run, run_name, config=CONFIG, output=OUTPUT, root=ROOT):
    """Every output of one run folder, as {path: bytes}."""
    run = Path(run)
    spec = run / "spec"
    if not spec.is_dir():
        raise DatasheetError(f"{run}: not a sign-off run folder (no spec/ in it)")
    output = Path(output)
    if not output.is_dir():
        raise DatasheetError(f"{output}: no such folder")
    corners, rows = load_config(config, root)
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise DatasheetError(f"{config}: no corner {missing[0]}")
    values = read_values(spec / "values.csv")
    table = read_table(spec / "table.md")
    text = characteristics(run_name, values, table, spec / "table.md", corners, rows)
    print("read the characteristics", flush=True)

    # Model bench and its transistor points
    models = [model_corner(spec / "model" / corner, corners[corner]) for corner in CORNERS]
    print("read the model bench at " + ", ".join(f"{found.corner} (coarse {found.coarse}, code {found.code})"
                                                  for found in models), flush=True)

    # Drift and supply benches, with the model's held code where the bench printed it
    drifts, supplies, held_drift, held_supply = {}, {}, {}, {}
    for found in models:
        corner = corners[found.corner]
        drifts[corner.name] = drift_points(spec / "drift" / corner.name, corner)
        supplies[corner.name] = supply_points(spec / "supply" / corner.name)
        check_figure(values, rows, "drift.max_drift_pct", corner.name,
                     max(abs(value) for value in drifts[corner.name].values()), "the drift bench")
        check_figure(values, rows, "supply.max_shift_pct", corner.name,
                     max(abs(value) for value in supplies[corner.name].values()), "the supply bench")
        if found.held:
            log = spec / "model" / corner.name / "hoiro_model_tb.log"
            held_drift[corner.name] = (held_curve(found.held, "temperature", corner.vdd, TRIM_TEMPERATURE, log),
                                       found.coarse, found.code)
            held_supply[corner.name] = (held_curve(found.held, "supply", corner.temp, TRIM_VDD, log),
                                        found.coarse, found.code)
    print("measured the drift and supply benches", flush=True)

    # Start-up at the typical corner
    typical = corners[TYPICAL]
    time, clock, enable, enable_written, ramps = startup_wave(spec / "startup" / TYPICAL, typical)
    try:
        first = post.first_period(time, clock, typical.vdd / 2, post.ENABLE)
    except MeasureError as error:
        raise DatasheetError(f"{spec / 'startup' / TYPICAL / 'osc_start.txt'}: {error}") from None
    check_figure(values, rows, "startup.first_period_us", TYPICAL, first * 1e6, "the start-up bench")
    print("measured the start-up bench", flush=True)

    return {
        output / "frequency_code.png": frequency_code_plot(models),
        output / "frequency_temperature.png": drift_plot(drifts, held_drift, "temperature"),
        output / "frequency_supply.png": drift_plot(supplies, held_supply, "supply"),
        output / "startup.png": startup_plot(time, clock, enable, enable_written, ramps, first, typical.vdd),
        output / "characteristics.rst": text.encode(),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="sign-off run folder, holding spec/")
    parser.add_argument("--run", required=True, help='name of the run for the table, e.g. "CI run of 94afc13, 2026-12-24"')
    parser.add_argument("--config", type=Path, default=CONFIG, help="sign-off configuration of the run")
    parser.add_argument("--out", type=Path, default=OUTPUT, help="folder for the plots and the table")
    args = parser.parse_args(argv)
    name = " ".join(args.run.split())
    if not name:
        parser.error("--run must name the run")
    if not args.folder.is_dir():
        print(f"error: {args.folder}: no such run folder", file=sys.stderr)
        return 1
    try:
        write_all(build(args.folder, name, args.config, args.out))
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
