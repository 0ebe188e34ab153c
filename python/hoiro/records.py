"""Records on the model: every code at every corner, and the calibration over supply and temperature"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from .model import BENCH, ENGINE, MODEL, parse_model
from .search import TARGET, error_percent
from .waveform import MeasureError

SUPPLIES = (1.62, 1.71, 1.80, 1.89, 1.98)
TEMPERATURES = (-40.0, -15.0, 0.0, 27.0, 50.0, 85.0, 105.0, 125.0)
TRIM_VDD = 1.8
TRIM_TEMPERATURE = 27.0
TRIMMED_LIMIT = 0.5
FULL_RANGE_LIMIT = 2.5


def run(binary, parameters, vdd, temperature, hold=False):
    command = ["vvp", "-n", str(binary), f"+hoiro_osc={parameters}", f"+vdd={vdd:g}", f"+temperature={temperature:g}"]
    done = subprocess.run(command + (["+hold"] if hold else []), capture_output=True, text=True)
    if done.returncode != 0 or done.stderr.strip():
        raise MeasureError(f"vvp failed at {vdd:g} V, {temperature:g} C: {(done.stdout + done.stderr).strip()[-300:]}")
    return parse_model(done.stdout)


def own_point(log):
    """The supply and temperature of the model bench's own run, from its log."""
    if not log.is_file():
        raise MeasureError(f"{log}: no such file")
    found = re.search(r"^model at (\S+) V, (\S+) C$", log.read_text(), re.MULTILINE)
    if not found:
        raise MeasureError(f"{log}: no line 'model at V V, T C'")
    return float(found[1]), float(found[2])


def record(corner, parameters, binary, output):
    """Write one corner's tables and return its summary lines and its count of misses."""
    lines, misses = [], 0

    # Every code at every coarse code, at the corner's own supply and temperature
    vdd, temperature = own_point(parameters.parent / "hoiro_model_tb.log")
    first = run(binary, parameters, vdd, temperature)
    with open(output / f"codes-{corner}.csv", "w") as stream:
        stream.write("coarse,code,frequency_mhz\n")
        for (coarse, code), frequency in sorted(first.frequencies.items()):
            stream.write(f"{coarse},{code},{frequency / 1e6:.6f}\n")

    # Calibration at every point of supply and temperature
    for vdd in SUPPLIES:
        for temperature in TEMPERATURES:
            print(f"{corner}: calibration at {vdd:g} V, {temperature:g} C", flush=True)
            found = run(binary, parameters, vdd, temperature)
            error = error_percent(found.frequency, TARGET)
            miss = bool(found.fail) or error > TRIMMED_LIMIT
            misses += miss
            with open(output / f"calibration-{corner}.csv", "a") as stream:
                stream.write(f"{vdd:g},{temperature:g},{found.coarse},{found.code},{found.fail},{found.frequency / 1e6:.6f},"
                             f"{error:.4f}{',miss' if miss else ''}\n")

    # Trim at 1.8 V and 27 C, then hold the code over the range
    held = run(binary, parameters, TRIM_VDD, TRIM_TEMPERATURE, hold=True)
    worst = max(held.held.items(), key=lambda item: error_percent(item[1], TARGET))
    worst_error = error_percent(worst[1], TARGET)
    misses += worst_error > FULL_RANGE_LIMIT
    with open(output / f"hold-{corner}.csv", "w") as stream:
        stream.write("vdd,temperature,frequency_mhz,error_pct\n")
        for (vdd, temperature), frequency in sorted(held.held.items()):
            stream.write(f"{vdd:g},{temperature:g},{frequency / 1e6:.6f},{error_percent(frequency, TARGET):.4f}\n")

    calibrations = (output / f"calibration-{corner}.csv").read_text().splitlines()
    errors = [float(line.split(",")[6]) for line in calibrations]
    lines.append(f"{corner}: calibration at {len(errors)} points of supply and temperature, largest error "
                 f"{max(errors):.3f}% (limit {TRIMMED_LIMIT}%), misses {sum(line.endswith(',miss') for line in calibrations)}")
    lines.append(f"{corner}: trimmed at {TRIM_VDD} V and {TRIM_TEMPERATURE:g} C to coarse {held.coarse}, code {held.code}; "
                 f"largest error over the range {worst_error:.3f}% at {worst[0][0]:g} V, {worst[0][1]:g} C "
                 f"(limit {FULL_RANGE_LIMIT}%)")
    codes = first.frequencies
    lines.append(f"{corner}: at its own {own_point(parameters.parent / 'hoiro_model_tb.log')[0]:g} V and "
                 f"{own_point(parameters.parent / 'hoiro_model_tb.log')[1]:g} C, coarse 0 to 3 span {min(codes.values()) / 1e6:.4f} to {max(codes.values()) / 1e6:.4f} MHz")
    return lines, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path, help="records folder, holding model-CORNER run folders of the model bench")
    parser.add_argument("corners", nargs="+")
    args = parser.parse_args(argv)
    try:
        binary = args.output / "hoiro_model_tb.vvp"
        built = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(ENGINE), str(BENCH)],
                               capture_output=True, text=True)
        if built.returncode != 0:
            raise MeasureError(f"iverilog failed: {(built.stdout + built.stderr).strip()[:300]}")
        summary, misses = [], 0
        for corner in args.corners:
            parameters = args.output / f"model-{corner}" / "spec" / "model" / corner / "hoiro_osc.txt"
            if not parameters.is_file():
                raise MeasureError(f"{parameters}: no such file; the model bench did not run at {corner}")
            (args.output / f"calibration-{corner}.csv").unlink(missing_ok=True)
            lines, missed = record(corner, parameters, binary, args.output)
            summary += lines
            misses += missed
    except (MeasureError, FileNotFoundError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    summary.append(f"misses = {misses}")
    (args.output / "summary.txt").write_text("\n".join(summary) + "\n")
    print("\n".join(summary))
    return 0


if __name__ == "__main__":
    sys.exit(main())
