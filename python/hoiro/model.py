"""Real-number model against the transistors, and the calibration engine on the model"""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import cli, decks
from .runner import ANALYSIS_TEMPERATURE, LOG_ERRORS, ROOT, STEP, Setting, SimulationError, simulate
from .search import TARGET, SearchError, error_percent
from .waveform import CircuitError, MeasureError, crossings, read

SWEEP = ROOT / "benches" / "trim_sweep.sp"
RAMPS = ROOT / "benches" / "model_ramps.sp"
MODEL = ROOT / "model" / "hoiro_osc.sv"
BENCH = ROOT / "benches" / "hoiro_model_tb.sv"
ENGINE = ROOT / "rtl" / "hoiro_cal.sv"

GRID_VDD = (1.62, 1.80, 1.98)
GRID_TEMPERATURE = (-40.0, 27.0, 125.0)
CODES = 128
COARSE_CODES = 4
CHECKED_CODES = (0, 64, 127)

# Block points at the corner's own supply and temperature: every coarse code at code 64,
# and the code ends at coarse 1. The grid points run at code 64, coarse 1.
REFERENCE_POINT = (64, 1)
CORNER_POINTS = ((64, 0), (64, 1), (64, 2), (64, 3), (0, 1), (127, 1))

# Ramp runs: the ramp of C1 that starts when the logic's start delay ends is stopped by the first
# drive pulse where the comparator's output would reach the logic, so that no ramp runs on to the
# supply and the measured ramps follow ramps that ended at their trips, as in the running
# oscillator. Left to run on to the supply, that ramp moved the measured ramps by up to 1% at
# code 127, since the cascode gate pcas settles slowly after it. A short pass 0 finds its trip;
# the start delay ends within about 0.9 us at the corners, so pass 0 runs START_WAIT plus two
# estimated ramps. The first ramp of C2 is not measured.
START_WAIT = 1.5e-6
COARSE_CAPACITANCE = (5.8e-12, 7.4e-12, 9.4e-12, 11.0e-12)
PARASITIC_GUESS = 0.5e-12
MARGIN = 1.10
GAP = 30e-9
PULSE = 20e-9
EDGE = 0.2e-9

# A ramp that runs on past vth disturbs the mirror and changes the next ramp by up to 2%. The
# second pass places the pulse after C2's trip where the comparator's output would reach the
# logic, and the one after C1's trip LATE behind the first pass's estimate; the third pass
# places that one from the second pass's trip too, and its ramps are the ones measured.
LATE = 0.05

COLUMNS = ("vdd", "drive", "rst1", "rst2", "ich1", "ich2", "vth", "cmp")
MODEL_LINE = re.compile(r"model coarse (\d) code (\d+) frequency_hz (\S+)")
CALIBRATION_LINE = re.compile(r"calibration coarse (\d) code (\d+) fail ([01]) frequency_hz (\S+) at \S+ ns")
HOLD_LINE = re.compile(r"hold vdd (\S+) temperature (\S+) frequency_hz (\S+)")
FINISH_LINE = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")
FIGURES = ["agreement_pct", "cal_error_pct", "max_step_pct"]


class Point(NamedTuple):
    code: int
    coarse: int
    vdd: float
    temp: float

    @property
    def name(self):
        return f"ramps_c{self.coarse}_k{self.code:03d}_v{round(self.vdd * 100)}_t{self.temp:g}"


class Edges(NamedTuple):
    """One run: the trips of C2 after the first drive and of C1 after the second, both ramps, and the delays around them."""
    trip_b1: float
    trip_a: float
    ramp_a: float
    ramp_b: float
    comparator_a: float
    comparator_b: float
    logic_ab: float
    logic_ba: float


def reference_sweep(folder):
    """Ramp current, vth and vi at every code, from the reference path alone."""
    codes, (current, threshold, vi) = read(folder / "sweep.txt", 3)
    if len(codes) != CODES or np.any(np.abs(codes - np.arange(CODES)) > 1e-6):
        raise MeasureError("sweep.txt does not hold codes 0 to 127 in order")
    if np.any(current <= 0) or np.any(threshold <= 0) or np.any(vi <= 0):
        raise MeasureError("the reference sweep has a current or tap voltage that is not positive")
    return current, threshold, vi


def pulses(times, vdd):
    """PWL points of drive pulses starting at `times`; none keeps the drive low."""
    points = [(0.0, 0.0)] if times else [(0.0, 0.0), (1e-6, 0.0)]
    for start in times:
        points += [(start, 0.0), (start + EDGE, vdd), (start + EDGE + PULSE, vdd), (start + 2 * EDGE + PULSE, 0.0)]
    return " ".join(f"{time:.9e} {value:.6g}" for time, value in points)


def ramp_control(runs, vdd):
    """Control lines for a list of (point, drive times, stop)."""
    lines = []
    for point, times, stop in runs:
        lines += [f"alter vcode dc = {point.code}", f"alter vcoarse dc = {point.coarse}", f"alter vdd dc = {point.vdd:g}",
                  f"option temp = {point.temp:g}", f"alter @vdrive[pwl] = [ {pulses(times, point.vdd)} ]",
                  f"tran {STEP} {stop:.9e}", f"wrdata {point.name}.txt {' '.join(f'v({name})' for name in COLUMNS)}",
                  "destroy all"]
    return lines


def run_ramps(setting, runs, name):
    """All runs of one pass in one ngspice process."""
    deck = decks.compose(RAMPS, setting.header, setting.netlist)
    body = deck.rsplit(".end", 1)[0]
    control = ramp_control(runs, setting.vdd)
    path = setting.folder / f"{name}.sp"
    path.write_text("\n".join([body.rstrip(), ".options num_threads=1", ".control", *control, ".endc", ".end", ""]))
    for point, _, _ in runs:
        (setting.folder / f"{point.name}.txt").unlink(missing_ok=True)
    print(f"running {len(runs)} ramp runs ({name})", flush=True)
    log = setting.folder / f"{name}.log"
    try:
        with open(log, "wb") as stream:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=setting.folder, stdin=subprocess.DEVNULL, stdout=stream,
                                  stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    if done.returncode != 0:
        raise SimulationError(f"{log}: ngspice exited with {done.returncode}")
    check_temperatures(log.read_text(errors="replace"), {point.temp for point, _, _ in runs}, log)


def check_temperatures(text, temperatures, log):
    """No error in the log, and the analyses ran at exactly the expected temperatures."""
    found = LOG_ERRORS.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0].strip()
        raise SimulationError(f"{log}: {line}")
    ran = {float(value) for value in ANALYSIS_TEMPERATURE.findall(text)}
    if not ran:
        raise SimulationError(f"{log}: no analysis ran")
    for temp in temperatures:
        if not any(abs(temp - value) < 0.01 for value in ran):
            raise SimulationError(f"{log}: no analysis ran at {temp:g} C")
    for value in ran:
        if not any(abs(temp - value) < 0.01 for temp in temperatures):
            raise SimulationError(f"{log}: an analysis ran at {value:g} C")


def one(times, start, stop, what):
    """The single event of `times` inside (start, stop)."""
    inside = times[(times > start) & (times < stop)]
    if len(inside) != 1:
        raise CircuitError(f"{what}: {len(inside)} events between {start * 1e6:.4f} and {stop * 1e6:.4f} us, one expected")
    return float(inside[0])


def edges(path, drives):
    """Ramps and delays of one run whose drive pulses start at `drives`."""
    time, values = read(path, len(COLUMNS))
    wave = dict(zip(COLUMNS, values))
    supply = float(np.median(wave["vdd"]))
    half = supply / 2
    first, second, third = drives
    end = time[-1]

    # find the events of each phase
    drive = crossings(time, wave["drive"], half, "rise")
    release_a = one(crossings(time, wave["rst1"], half, "fall"), second, third, f"{path.name}: release of C1")
    release_b2 = one(crossings(time, wave["rst2"], half, "fall"), third, end, f"{path.name}: release of C2")
    trip_b1 = one(crossings(time, wave["ich2"] - wave["vth"], 0.0, "rise"), first, second, f"{path.name}: first trip of C2")
    trip_a = one(crossings(time, wave["ich1"] - wave["vth"], 0.0, "rise"), release_a, third, f"{path.name}: trip of C1")
    trip_b2 = one(crossings(time, wave["ich2"] - wave["vth"], 0.0, "rise"), release_b2, end, f"{path.name}: trip of C2")
    output = crossings(time, wave["cmp"], half, "rise")
    drive_a = one(drive, second - EDGE, second + EDGE + PULSE, f"{path.name}: drive pulse into phase A")
    drive_b = one(drive, third - EDGE, third + EDGE + PULSE, f"{path.name}: drive pulse into phase B")

    # the comparator's output follows each trip
    cmp_a = output[(output > trip_a) & (output < trip_a + 100e-9)]
    cmp_b = output[(output > trip_b2) & (output < trip_b2 + 100e-9)]
    comparator_a = float(cmp_a[0] - trip_a) if len(cmp_a) else math.nan
    comparator_b = float(cmp_b[0] - trip_b2) if len(cmp_b) else math.nan
    return Edges(trip_b1, trip_a, trip_a - release_a, trip_b2 - release_b2, comparator_a, comparator_b,
                 release_b2 - drive_b, release_a - drive_a)


def start_trip(path):
    """The first drive pulse of a run: when the comparator's output would reach the logic after
    the first trip of C1 from the start."""
    time, values = read(path, len(COLUMNS))
    wave = dict(zip(COLUMNS, values))
    half = float(np.median(wave["vdd"])) / 2
    releases = crossings(time, wave["rst1"], half, "fall")
    trips = crossings(time, wave["ich1"] - wave["vth"], 0.0, "rise")
    if len(releases) == 0:
        raise CircuitError(f"{path.name}: C1 is not released after the start")
    trips = trips[trips > releases[0]]
    if len(trips) == 0:
        raise CircuitError(f"{path.name}: C1 does not reach vth by {time[-1] * 1e6:.4f} us after the start")
    output = crossings(time, wave["cmp"], half, "rise")
    follow = output[(output > trips[0]) & (output < trips[0] + 100e-9)]
    if len(follow) == 0:
        raise CircuitError(f"{path.name}: the comparator's output does not follow the first trip of C1")
    return float(follow[0]) - EDGE / 2


def start_stop(estimate):
    """Stop time of a pass 0 run."""
    return START_WAIT + 2 * estimate


def first_drives(start, estimate):
    """Drive times of the first pass from the first drive `start`, the others well behind the
    trips that they follow."""
    step = estimate * MARGIN + GAP
    return (start, start + step, start + 2 * step), start + 3 * step + GAP


def second_drives(start, found):
    """Drive times of the second pass: the pulse into phase A exact, the one into phase B late."""
    second = found.trip_b1 + found.comparator_b - EDGE / 2
    third = second + found.logic_ba + found.ramp_a * (1 + LATE) + found.comparator_a
    return (start, second, third), third + found.ramp_b * MARGIN + GAP + 100e-9


def third_drives(start, first, second):
    """Drive times of the third pass, each when the comparator's output would reach the logic."""
    into_a = second.trip_b1 + first.comparator_b - EDGE / 2
    into_b = second.trip_a + first.comparator_a - EDGE / 2
    return (start, into_a, into_b), into_b + second.ramp_b * MARGIN + GAP + 100e-9


def ramp_runs(setting, current, threshold):
    """Pass 0 and the three passes over every point, and each point's edges from the third pass."""
    corner = [Point(code, coarse, setting.vdd, setting.temp) for code, coarse in CORNER_POINTS]
    grid = [Point(*REFERENCE_POINT, vdd, temp) for vdd in GRID_VDD for temp in GRID_TEMPERATURE
            if not (math.isclose(vdd, setting.vdd) and math.isclose(temp, setting.temp))]
    points = corner + grid

    # Estimate each ramp from the sweep and the drawn capacitance
    def estimate(point):
        capacitance = COARSE_CAPACITANCE[point.coarse] + PARASITIC_GUESS
        return capacitance * threshold[point.code] / current[point.code]

    run_ramps(setting, [(point, (), start_stop(estimate(point))) for point in points], "ramps_pass0")
    start = {point: start_trip(setting.folder / f"{point.name}.txt") for point in points}
    kept = setting.folder / "pass0"
    kept.mkdir(exist_ok=True)
    for point in points:
        shutil.move(setting.folder / f"{point.name}.txt", kept / f"{point.name}.txt")

    first = [(point, *first_drives(start[point], estimate(point))) for point in points]
    run_ramps(setting, first, "ramps_pass1")
    found = {point: edges(setting.folder / f"{point.name}.txt", drives) for point, drives, _ in first}
    for point, result in found.items():
        if not (math.isfinite(result.comparator_a) and math.isfinite(result.comparator_b)):
            raise CircuitError(f"{point.name}: the comparator's output does not follow a trip")

    final = {}
    for number, drives_of in ((2, lambda point: second_drives(start[point], found[point])),
                              (3, lambda point: third_drives(start[point], found[point], refined[point]))):
        runs = [(point, *drives_of(point)) for point in points]
        kept = setting.folder / f"pass{number - 1}"
        kept.mkdir(exist_ok=True)
        for point in points:
            shutil.move(setting.folder / f"{point.name}.txt", kept / f"{point.name}.txt")
        run_ramps(setting, runs, f"ramps_pass{number}")
        results = {point: edges(setting.folder / f"{point.name}.txt", drives) for point, drives, _ in runs}
        if number == 2:
            refined = results
            continue
        for point, result in results.items():
            # keep the comparator delays of the first pass, whose drive pulses come long after the output
            final[point] = result._replace(comparator_a=found[point].comparator_a, comparator_b=found[point].comparator_b)
            print(f"{point.name}: ramps {result.ramp_a * 1e9:.3f} and {result.ramp_b * 1e9:.3f} ns, comparator "
                  f"{final[point].comparator_a * 1e9:.3f} and {final[point].comparator_b * 1e9:.3f} ns, logic "
                  f"{result.logic_ab * 1e9:.3f} and {result.logic_ba * 1e9:.3f} ns", flush=True)
    return final, corner


def parameters(setting, current, threshold, vi, found, corner):
    """The model's parameter file, as text."""
    reference = Point(*REFERENCE_POINT, setting.vdd, setting.temp)

    def ramp(point):
        return (found[point].ramp_a + found[point].ramp_b) / 2

    def capacitance(point):
        return current[point.code] * ramp(point) / threshold[point.code]

    def delays(point):
        result = found[point]
        return result.comparator_a + result.logic_ab, result.comparator_b + result.logic_ba

    # Ramp capacitance at every coarse code and its change along the code
    by_coarse = {point.coarse: capacitance(point) for point in corner if point.code == REFERENCE_POINT[0]}
    along = {point.code: capacitance(point) / capacitance(reference) for point in corner if point.coarse == REFERENCE_POINT[1]}

    # Edge delays at every coarse code and their change along the code
    delay_by_coarse = {point.coarse: delays(point) for point in corner if point.code == REFERENCE_POINT[0]}
    delay_along = {point.code: tuple(value - base for value, base in zip(delays(point), delays(reference)))
                   for point in corner if point.coarse == REFERENCE_POINT[1]}

    # Ramp time and delays against supply and temperature, against the corner's own point
    grid = []
    for vdd in GRID_VDD:
        for temp in GRID_TEMPERATURE:
            point = Point(*REFERENCE_POINT, vdd, temp)
            if math.isclose(vdd, setting.vdd) and math.isclose(temp, setting.temp):
                grid.append((1.0, 1.0, 1.0))
                continue
            grid.append((ramp(point) / ramp(reference), delays(point)[0] / delays(reference)[0],
                         delays(point)[1] / delays(reference)[1]))

    return parameter_text(current, threshold, vi, [by_coarse[coarse] for coarse in range(COARSE_CODES)],
                          [along[code] for code in CHECKED_CODES],
                          [[delay_by_coarse[coarse][side] for coarse in range(COARSE_CODES)] for side in (0, 1)],
                          [[delay_along[code][side] for code in CHECKED_CODES] for side in (0, 1)], grid)


def parameter_text(current, threshold, vi, ceff, ceff_code, delays, delays_code, grid):
    """The parameter file that model/hoiro_osc.sv reads.

    `delays` and `delays_code` hold phase A's list, then phase B's. `grid` holds (drift, scale_a,
    scale_b) for each supply of GRID_VDD by each temperature of GRID_TEMPERATURE.
    """
    lines = ["reference"]
    lines += [f"{code} {vi[code] / current[code]:.9e} {threshold[code] / vi[code]:.9e}" for code in range(CODES)]
    lines += ["ceff " + " ".join(f"{value:.9e}" for value in ceff)]
    lines += ["ceff_code " + " ".join(f"{value:.9e}" for value in ceff_code)]
    for name, by_coarse, along in zip(("delay_a", "delay_b"), delays, delays_code):
        lines += [f"{name} " + " ".join(f"{value:.9e}" for value in by_coarse)]
        lines += [f"{name}_code " + " ".join(f"{value:.9e}" for value in along)]
    lines += ["grid_vdd " + " ".join(f"{value:g}" for value in GRID_VDD)]
    lines += ["grid_temperature " + " ".join(f"{value:g}" for value in GRID_TEMPERATURE)]
    lines += ["grid"] + [f"{drift:.9e} {scale_a:.9e} {scale_b:.9e}" for drift, scale_a, scale_b in grid]
    lines += ["end", ""]
    return "\n".join(lines)


class ModelRun(NamedTuple):
    frequencies: dict
    coarse: int
    code: int
    fail: int
    frequency: float
    held: dict


def parse_model(text, calibrated=True):
    """Frequencies at every code and coarse code, and the calibration's outcome, from the model bench's log.

    A bench run with +codes_only sweeps the codes and stops, so `calibrated` is then False and
    the outcome fields are None.
    """
    lines = [line.strip() for line in text.splitlines() if line.strip() and not FINISH_LINE.fullmatch(line.strip())]
    if not lines or lines[-1] != "bench done":
        raise MeasureError("the model bench did not end with 'bench done'")
    frequencies, calibration, held = {}, None, {}
    for line in lines[:-1]:
        if line.startswith("model at "):
            continue
        match = MODEL_LINE.fullmatch(line)
        if match:
            key = (int(match[1]), int(match[2]))
            if key in frequencies:
                raise MeasureError(f"the model bench gives coarse {key[0]}, code {key[1]} twice")
            frequencies[key] = positive(match[3], line)
            continue
        match = CALIBRATION_LINE.fullmatch(line)
        if match and calibration is None:
            calibration = (int(match[1]), int(match[2]), int(match[3]), positive(match[4], line))
            continue
        match = HOLD_LINE.fullmatch(line)
        if match and calibration is not None:
            held[(float(match[1]), float(match[2]))] = positive(match[3], line)
            continue
        if line.startswith("calibration did not end"):
            continue
        raise MeasureError(f"the model bench printed a line that is not understood: {line[:80]!r}")
    missing = [(coarse, code) for coarse in range(COARSE_CODES) for code in range(CODES) if (coarse, code) not in frequencies]
    if missing:
        raise MeasureError(f"the model bench gives no frequency at coarse {missing[0][0]}, code {missing[0][1]}")
    if not calibrated:
        if calibration is not None or held:
            raise MeasureError("the model bench calibrated although it was asked for the codes only")
        return ModelRun(frequencies, None, None, None, None, held)
    if calibration is None:
        raise CircuitError("the calibration engine did not finish on the model")
    return ModelRun(frequencies, *calibration, held)


def positive(text, line):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"not a number in {line!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"not a positive frequency in {line!r}")
    return value


def largest_step(frequencies, coarse):
    """Largest step in percent between adjacent codes at one coarse code."""
    values = np.array([frequencies[(coarse, code)] for code in range(CODES)])
    return float(np.max(np.abs(values[1:] / values[:-1] - 1)) * 100)


def run_model(setting, parameter_file, calibrate=True):
    """Compile and run the model bench in Icarus, with the calibration and hold, or over the codes only."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimulationError(f"{tool} is not installed")
    for path in (MODEL, BENCH, ENGINE):
        if not path.is_file():
            raise SimulationError(f"{path}: no such file")
    binary = setting.folder / "hoiro_model_tb.vvp"
    binary.unlink(missing_ok=True)
    print("compiling the model bench", flush=True)
    built = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(ENGINE), str(BENCH)],
                           capture_output=True, text=True)
    (setting.folder / "hoiro_model_tb.compile.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0 or not binary.is_file():
        raise SimulationError(f"iverilog failed: {(built.stdout + built.stderr).strip()[:300]}")
    print("running the model bench", flush=True)
    done = subprocess.run(["vvp", "-n", str(binary), f"+hoiro_osc={parameter_file}", f"+vdd={setting.vdd:g}",
                           f"+temperature={setting.temp:g}", "+hold" if calibrate else "+codes_only"],
                          capture_output=True, text=True, cwd=setting.folder)
    (setting.folder / "hoiro_model_tb.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or done.stderr.strip():
        raise SimulationError(f"vvp failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return parse_model(done.stdout, calibrate)


def far_temperature(temp):
    """The end of the temperature range farther from the corner's own temperature."""
    low, high = GRID_TEMPERATURE[0], GRID_TEMPERATURE[-1]
    return high if temp - low <= high - temp else low


def held_frequency(model, vdd, temp):
    """The model's frequency at the engine's code at one supply and temperature."""
    for (supply, celsius), frequency in model.held.items():
        if math.isclose(supply, vdd, abs_tol=1e-3) and math.isclose(celsius, temp, abs_tol=1e-3):
            return frequency
    raise MeasureError(f"the model bench holds no frequency at {vdd:g} V and {temp:g} C")


def agreement(model, transistors):
    return abs(model / transistors - 1) * 100


def main():
    try:
        setting = Setting.from_environment()
        print(f"model at {setting.corner}, {setting.vdd:g} V, {setting.temp:g} C", flush=True)
        if not any(math.isclose(setting.vdd, vdd) for vdd in GRID_VDD) or not any(
                math.isclose(setting.temp, temp) for temp in GRID_TEMPERATURE):
            raise MeasureError(f"the corner's {setting.vdd:g} V and {setting.temp:g} C are not on the model's grid")

        # Block runs
        decks.simulate(SWEEP, setting.folder, setting.header, setting.netlist)
        current, threshold, vi = reference_sweep(setting.folder)
        found, corner = ramp_runs(setting, current, threshold)
        text = parameters(setting, current, threshold, vi, found, corner)
        parameter_file = setting.folder / "hoiro_osc.txt"
        parameter_file.write_text(text)

        # Model and engine
        model = run_model(setting, parameter_file)
        print(f"engine on the model: coarse {model.coarse}, code {model.code}, fail {model.fail}, "
              f"{model.frequency / 1e6:.6f} MHz", flush=True)

        # Transistors at the engine's code and at the checked codes
        transistors = {}
        for code in sorted({model.code, *CHECKED_CODES}):
            transistors[code] = simulate(setting, f"osc_c{model.coarse}_k{code:03d}", code, coarse=model.coarse).frequency
            print(f"transistors at coarse {model.coarse}, code {code}: {transistors[code] / 1e6:.6f} MHz, model "
                  f"{model.frequencies[(model.coarse, code)] / 1e6:.6f} MHz", flush=True)

        # Transistors at the engine's code at the far end of the temperature range, against the model's grid terms
        far = far_temperature(setting.temp)
        held = held_frequency(model, setting.vdd, far)
        far_transistors = simulate(setting, f"osc_c{model.coarse}_k{model.code:03d}_t{far:g}", model.code, temp=far,
                                   coarse=model.coarse).frequency
        print(f"transistors at coarse {model.coarse}, code {model.code}, {far:g} C: {far_transistors / 1e6:.6f} MHz, "
              f"model {held / 1e6:.6f} MHz", flush=True)
    except CircuitError as error:
        return cli.circuit_failed(error, FIGURES)
    except (SimulationError, MeasureError, SearchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"cal_coarse = {model.coarse}")
    print(f"cal_code = {model.code}")
    print(f"cal_fail = {model.fail}")
    print(f"cal_error_pct = {error_percent(model.frequency, TARGET) if not model.fail else math.nan:.4f}")
    print(f"f_cal_model_mhz = {model.frequencies[(model.coarse, model.code)] / 1e6:.6f}")
    print(f"f_cal_transistors_mhz = {transistors[model.code] / 1e6:.6f}")
    print(f"transistor_cal_error_pct = {error_percent(transistors[model.code], TARGET):.4f}")
    for code in CHECKED_CODES:
        print(f"agreement_code{code}_pct = {agreement(model.frequencies[(model.coarse, code)], transistors[code]):.4f}")
    print(f"agreement_pct = {agreement(model.frequencies[(model.coarse, model.code)], transistors[model.code]):.4f}")
    print(f"max_step_pct = {largest_step(model.frequencies, model.coarse):.4f}")
    print(f"far_temperature_c = {far:g}")
    print(f"agreement_far_pct = {agreement(held, far_transistors):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
