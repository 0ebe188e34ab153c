"""Phase and gain margin of the voltage-to-current converter loop in both mirror phases"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import cli
from .waveform import MeasureError

CODES = (0, 127)

# mirror phases and the suffix of their files; phase A keeps the plain names
PHASES = (("a", ""), ("b", "_phase_b"))
MIN_DC_GAIN_DB = 20.0
MAX_OFFSET_MV = 5.0


def read_columns(path, vectors, complex_values=True):
    """Rows of an ngspice wrdata file, as (scale, [vector...]), each vector complex or real."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    width = 3 if complex_values else 2
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(values) != width * vectors:
            raise MeasureError(f"{path}:{number}: {len(values)} numbers, expected {width * vectors}")
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no rows")
    data = np.array(rows)
    scale = data[:, 0]
    for index in range(1, vectors):
        if not np.allclose(data[:, width * index], scale, rtol=1e-9, atol=0):
            raise MeasureError(f"{path}: the vectors do not share one scale")
    if complex_values:
        return scale, [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(vectors)]
    return scale, [data[:, 2 * index + 1] for index in range(vectors)]


def read_injection(path, what):
    """Frequency and the two complex vectors of one AC file, checked for a usable sweep."""
    frequency, (first, second) = read_columns(path, 2)
    if len(frequency) < 10:
        raise MeasureError(f"{path}: only {len(frequency)} frequencies")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: the frequencies are not positive and rising")
    if np.any(second == 0):
        raise MeasureError(f"{path}: {what} is zero, so the test signal did not reach the loop")
    return frequency, first, second


def combine(voltage_gain, current_gain):
    """Loop gain from the voltage and current injection ratios, T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    denominator = voltage_gain + current_gain + 2
    if np.any(denominator == 0):
        raise MeasureError("Tv + Ti + 2 is zero, so the two injections do not describe one loop")
    return (voltage_gain * current_gain - 1) / denominator


def read_response(voltage_path, current_path):
    """Frequency and the loop gain T from the voltage and current injection files of one run."""
    frequency, rs, inject = read_injection(voltage_path, "v(inject)")
    current_frequency, driver, load = read_injection(current_path, "i(vgate)")
    if len(current_frequency) != len(frequency) or not np.allclose(current_frequency, frequency, rtol=1e-9, atol=0):
        raise MeasureError(f"{current_path}: the frequencies differ from those of {voltage_path}")
    return frequency, combine(-rs / inject, driver / load)


def read_operating_point(path):
    """Operating point vi and rs in volts."""
    _, (vi, rs, _) = read_columns(path, 3, complex_values=False)
    return vi[0], rs[0]


def crossing(y0, y1, level):
    """Share of the way from sample 0 to sample 1 at which y reaches level."""
    return (level - y0) / (y1 - y0) if y1 != y0 else 0.0


def margins(frequency, gain, label="T"):
    """Unity-gain frequency, phase margin and gain margin of the loop gain."""
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    figures = {"dc_gain_db": magnitude[0], "bound": False}

    # check negative feedback and enough gain at the low end
    if abs(phase[0]) > 45:
        raise MeasureError(f"{label}: the phase at {frequency[0]:.3g} Hz is {phase[0]:.1f} deg, so the feedback is not negative")
    if magnitude[0] < MIN_DC_GAIN_DB:
        raise MeasureError(f"{label}: the loop gain at {frequency[0]:.3g} Hz is {magnitude[0]:.2f} dB, under {MIN_DC_GAIN_DB:g} dB")

    # find the first unity-gain crossing
    below = np.nonzero(magnitude < 0)[0]
    if len(below) == 0:
        raise MeasureError(f"{label}: the loop gain never falls to unity up to {frequency[-1]:.3g} Hz")
    upper = below[0]
    lower = upper - 1
    share = crossing(magnitude[lower], magnitude[upper], 0.0)
    log_unity = np.log10(frequency[lower]) + share * (np.log10(frequency[upper]) - np.log10(frequency[lower]))
    phase_unity = phase[lower] + share * (phase[upper] - phase[lower])
    figures["ugf_hz"] = 10**log_unity
    figures["pm_deg"] = 180 + phase_unity

    # find where the phase first reaches -180 deg above unity gain
    log_frequency = np.concatenate([[log_unity], np.log10(frequency[upper:])])
    magnitude_above = np.concatenate([[0.0], magnitude[upper:]])
    phase_above = np.concatenate([[phase_unity], phase[upper:]])
    reached = np.nonzero(phase_above <= -180)[0]
    if len(reached) == 0:
        figures["gm_db"] = -np.max(magnitude[upper:])
        figures["bound"] = True
        return figures
    stop = reached[0]
    if stop == 0:
        figures["gm_db"] = 0.0
        figures["f180_hz"] = figures["ugf_hz"]
        return figures
    share = crossing(phase_above[stop - 1], phase_above[stop], -180.0)
    magnitude_180 = magnitude_above[stop - 1] + share * (magnitude_above[stop] - magnitude_above[stop - 1])
    log_180 = log_frequency[stop - 1] + share * (log_frequency[stop] - log_frequency[stop - 1])
    figures["gm_db"] = -magnitude_180
    figures["f180_hz"] = 10**log_180
    return figures


def analyse(folder):
    """Per-code and per-phase figures, and the worst margins over codes 0 and 127 in both phases."""
    folder = Path(folder)
    found = {}
    for phase, tag in PHASES:
        for code in CODES:
            print(f"reading code {code}, phase {phase}")

            # check that the converter regulates
            vi, rs = read_operating_point(folder / f"loop_op_code{code}{tag}.txt")
            offset_mv = (rs - vi) * 1000
            print(f"vi_code{code}{tag}_mv = {vi * 1000:.4f}")
            print(f"offset_code{code}{tag}_mv = {offset_mv:.4f}")
            if abs(offset_mv) > MAX_OFFSET_MV:
                raise MeasureError(f"code {code}, phase {phase}: rs is {offset_mv:.2f} mV from vi, so the converter does not regulate")

            # measure the loop gain
            frequency, gain = read_response(folder / f"loop_code{code}{tag}.txt", folder / f"loop_current_code{code}{tag}.txt")
            figures = margins(frequency, gain, f"code {code}, phase {phase}")
            print(f"dc_gain_code{code}{tag}_db = {figures['dc_gain_db']:.3f}")
            print(f"ugf_code{code}{tag}_mhz = {figures['ugf_hz'] / 1e6:.5f}")
            print(f"pm_code{code}{tag}_deg = {figures['pm_deg']:.3f}")
            print(f"gm_code{code}{tag}_db = {figures['gm_db']:.3f}")
            if figures["bound"]:
                print(f"note: at code {code}, phase {phase} the phase never reaches -180 deg up to {frequency[-1] / 1e9:.3g} GHz, "
                      f"so gm_code{code}{tag}_db is a lower bound, the least -20 log10 |T| above the unity-gain frequency")
            else:
                print(f"f180_code{code}{tag}_mhz = {figures['f180_hz'] / 1e6:.5f}")
            found[phase, code] = figures

    print(f"phase_margin_deg = {min(figures['pm_deg'] for figures in found.values()):.3f}")
    print(f"gain_margin_db = {min(figures['gm_db'] for figures in found.values()):.3f}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    return cli.run(lambda: analyse(args.dir))


if __name__ == "__main__":
    sys.exit(main())
