"""Period jitter estimate from the .noise runs of the jitter bench

ngspice has no periodic noise analysis and its devices are silent in transient, so the
period jitter is estimated from three .noise spectra at the oscillator's operating point.
Densities are one-sided, as ngspice writes them. The ramp slope s comes from a released ramp
of the same run at each coarse code, and C = I / s with I the ramp current of that ramp, so
both follow the corner's capacitors and parasitics.

    s = I / C,  T/2 = C vth / I,  fosc = 1 / T

A voltage error v at the trip moves the end of a half period by v / s.

    comparator  sigma_v^2 = integral from fosc/2 of Sin(f) |A(f) / A0|^2 df
                (Sin input-referred, A the first-stage gain, A0 = |A(fosc/2)|)
    threshold   sigma_v^2 = integral of Sth(f) df
    current     sigma_q^2 = integral of Si(f) (sin(pi f T/2) / (pi f))^2 df,  sigma_v = sigma_q / C

The input swap cancels the comparator's noise below fosc/2, and the rest is independent in
the two halves, so its period term is sqrt(2) sigma_t. The threshold and the current are
shared by both halves: the part of each below fosc/2 (l) adds coherently and the rest (h)
as independent terms, sqrt((2 l)^2 + 2 h^2). The period jitter is the root sum of squares
of the three terms.

The estimate is made at each of the four coarse codes and the largest is reported. Every term
grows with C, and the coarse code that a part takes at a corner depends on its resistors, so the
largest is the bound that holds whichever code the trim procedure picks, without a trim search.
Where the largest capacitance runs well below 1 MHz at code 64 (coarse code 3 at tt and
ss_cold), the bound overstates the jitter of a trimmed part. Each code's estimate is printed.

The current run also keeps each device's own output spectrum (ngspice's per-device noise
summary), so the current term is split by block: converter, mirror, trim resistor, divider,
and the rest. The squares of the block terms add up to the square of the current term.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from .waveform import MeasureError, crossings, read

COARSE_CODES = 4
GRID_PER_DECADE = 400
WINDOW_STEPS = 32
WINDOW_CYCLES = 200

# blocks of the current term, by the instance name of their leaf in the reference path
BLOCKS = (("converter", ".xv2i."), ("mirror", ".xmirror."), ("trim_resistor", ".xtrimres."), ("divider", ".xdivider."))
OTHER = "other"
SUMMED = ("frequency", "inoise_spectrum", "onoise_spectrum")
DEVICE_SUM_TOLERANCE = 0.02
QUIET_POWER = 1e-80
LOUD_SHARE = 0.05

# The probe of the released ramp misses only the wire and drain capacitance on the mirror's side,
# about 1% of the ramp current.
RAMP_CURRENT_TOLERANCE = 0.05
RAMP_SPAN = (0.25, 0.75)


def spectrum(path, columns):
    """Frequency and the densities of one wrdata noise file."""
    frequency, densities = read(path, columns)
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequencies are not positive and rising")
    for density in densities:
        if np.any(density <= 0):
            raise MeasureError(f"{path}: a noise density is not positive")
    return frequency, densities


def operating_point(path):
    """Named values of the operating point file, each positive."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such operating point file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            name, value = words
            value = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a name and a number: {line[:60]!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"{path}:{number}: not a positive value: {line[:60]!r}")
        values[name] = value
    for name in ("vth", "current"):
        if name not in values:
            raise MeasureError(f"{path}: no {name}")
    return values


def ramp_from(time, voltage, current, threshold, what):
    """Current and slope of one released ramp, from vth/4 to 3 vth/4 around the held point of the current run."""
    low, high = RAMP_SPAN[0] * threshold, RAMP_SPAN[1] * threshold
    starts = crossings(time, voltage, low, "rise")
    ends = crossings(time, voltage, high, "rise")
    if len(starts) != 1 or len(ends) != 1 or ends[0] <= starts[0]:
        raise MeasureError(f"{what}: the ramp does not rise once through {low:.4g} V and then {high:.4g} V")
    inside = (time > starts[0]) & (time < ends[0])
    times = np.r_[starts[0], time[inside], ends[0]]
    charge = np.trapezoid(np.interp(times, time, current), times)
    duration = ends[0] - starts[0]
    return charge / duration, (high - low) / duration


def ramp_runs(folder, threshold, current):
    """Ramp current and slope at every coarse code.

    Each ramp current must lie near the operating point's, which comes from the same reference path.
    """
    found = {}
    for coarse in range(COARSE_CODES):
        path = Path(folder) / f"ramp_c{coarse}.txt"
        time, (voltage, probe) = read(path, 2)
        ramp_current, slope = ramp_from(time, voltage, probe, threshold, path)
        if ramp_current <= 0:
            raise MeasureError(f"{path}: no charge flows into the ramp")
        if abs(ramp_current / current - 1) > RAMP_CURRENT_TOLERANCE:
            raise MeasureError(f"{path}: the ramp current {ramp_current * 1e6:.4g} uA differs from the operating "
                               f"point's {current * 1e6:.4g} uA")
        found[coarse] = (ramp_current, slope)
    return found


def read_raw(path):
    """Names and columns of an ngspice ASCII raw file with one real plot."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    lines = path.read_text().splitlines()
    try:
        count = next(int(line.split(":")[1]) for line in lines if line.startswith("No. Variables:"))
        points = next(int(line.split(":")[1]) for line in lines if line.startswith("No. Points:"))
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values = [float(word) for line in lines[lines.index("Values:") + 1:] for word in line.split()]
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path}: not an ngspice ASCII raw file") from None
    if len(values) != points * (count + 1):
        raise MeasureError(f"{path}: {len(values)} numbers, expected {points * (count + 1)}")
    table = np.array(values).reshape(points, count + 1)[:, 1:]
    return names, table


def device_spectra(path):
    """Frequency, total output density and each device's output density from a per-device noise run.

    ngspice lists a device's total and then its parts, each named after the total with one more
    field (onoise.m.x1.m1 and onoise.m.x1.m1.id, onoise_r1 and onoise_r1_thermal), so a name
    whose head up to its last dot or underscore is another name is a part.
    """
    names, table = read_raw(path)
    for name in SUMMED:
        if name not in names:
            raise MeasureError(f"{path}: no {name}")
    present = set(names)

    def is_part(name):
        cut = max(name.rfind("."), name.rfind("_"))
        return cut > 0 and name[:cut] in present

    frequency = table[:, names.index("frequency")]
    output = table[:, names.index("onoise_spectrum")]
    devices = {name: table[:, index] for index, name in enumerate(names) if name not in SUMMED and not is_part(name)}
    if not devices:
        raise MeasureError(f"{path}: no device spectra")
    return frequency, output, devices


def block_of(device):
    for block, mark in BLOCKS:
        if mark in device:
            return block
    return OTHER


def block_spectra(path, total):
    """Output density of each block of the current run, checked against the total density."""
    frequency, output, devices = device_spectra(path)
    if len(frequency) != len(total[0]) or np.any(np.abs(frequency / total[0] - 1) > 1e-6):
        raise MeasureError(f"{path}: its frequencies differ from the current spectrum's")
    powers = {}
    for device, density in devices.items():
        block = block_of(device)
        powers[block] = powers.get(block, 0) + density**2
    summed = sum(powers.values())
    if np.max(np.abs(summed / total[1] ** 2 - 1)) > DEVICE_SUM_TOLERANCE:
        raise MeasureError(f"{path}: the device spectra do not add up to the current spectrum")
    blocks = {block: np.sqrt(np.maximum(power, QUIET_POWER)) for block, power in powers.items()}
    loud = {name: np.sqrt(np.maximum(density**2, QUIET_POWER)) for name, density in devices.items()
            if np.max(density) > LOUD_SHARE * np.max(total[1])}
    return blocks, loud


def power_on(grid, frequency, density):
    """Density squared on the grid, interpolated in log-log between the spectrum's points."""
    logs = np.interp(np.log(grid), np.log(frequency), np.log(density))
    return np.exp(2 * logs)


def log_grid(low, high):
    count = max(2, int(math.ceil(GRID_PER_DECADE * math.log10(high / low))) + 1)
    return np.geomspace(low, high, count)


def check_band(frequency, low, high, what):
    if not low < high:
        raise MeasureError(f"{what}: empty band {low:.4g} to {high:.4g} Hz")
    inside = np.count_nonzero((frequency >= low) & (frequency <= high))
    if inside < 2:
        raise MeasureError(f"{what}: {inside} spectrum points between {low:.4g} and {high:.4g} Hz")
    if low < frequency[0] or high > frequency[-1]:
        raise MeasureError(f"{what}: band {low:.4g} to {high:.4g} Hz leaves the spectrum")


def band_power(frequency, density, low, high, what="spectrum"):
    """Integral of the density squared from low to high."""
    check_band(frequency, low, high, what)
    grid = log_grid(low, high)
    return np.trapezoid(power_on(grid, frequency, density), grid)


def window_power(frequency, density, window, low, high, what="spectrum"):
    """Integral of the density squared through a rectangular window of `window` seconds.

    The kernel (sin(pi f w) / (pi f))^2 is sampled 32 times a cycle up to 200 cycles, and
    replaced by its mean 1 / (2 (pi f)^2) above, so the grid stays a few thousand points.
    """
    check_band(frequency, low, high, what)
    if window <= 0:
        raise MeasureError(f"{what}: window of {window:.4g} s")
    edge = min(high, WINDOW_CYCLES / window)
    grid = log_grid(low, high)
    if edge > low:
        grid = np.union1d(grid, np.arange(low, edge, 1 / (WINDOW_STEPS * window)))
    kernel = np.where(
        grid <= edge,
        (np.sin(np.pi * grid * window) / (np.pi * grid)) ** 2,
        0.5 / (np.pi * grid) ** 2,
    )
    return np.trapezoid(power_on(grid, frequency, density) * kernel, grid)


def shared(low, high):
    """Period term of an error shared by both half periods, from its low and high parts."""
    return math.sqrt((2 * low) ** 2 + 2 * high**2)


def independent(half):
    """Period term of an error that is independent in each half period."""
    return math.sqrt(2) * half


def total(terms):
    return math.sqrt(sum(term**2 for term in terms.values()))


def largest(terms):
    """Name of the largest term."""
    return max(terms, key=terms.get)


class Spectra:
    """The bench's spectra, which every coarse code shares."""

    def __init__(self, folder):
        folder = Path(folder)
        self.comparator = spectrum(folder / "comparator_noise.txt", 2)
        self.threshold = spectrum(folder / "vth_noise.txt", 1)
        self.current = spectrum(folder / "current_noise.txt", 1)
        self.blocks, self.loud = block_spectra(folder / "current_devices.raw", (self.current[0], self.current[1][0]))


def estimate_at(spectra, current, threshold, ramp_current, slope):
    """Figures of the estimate at one released ramp, of current `ramp_current` and slope `slope`.

    The current term divides by the operating point's current, which charges the whole ramp node.
    """
    capacitance = ramp_current / slope
    half_period = capacitance * threshold / ramp_current
    fosc = 1 / (2 * half_period)
    split = fosc / 2

    # integrate the comparator from fosc/2 up
    frequency, (input_density, output_density) = spectra.comparator
    gain = output_density / input_density
    reference = np.interp(math.log(split), np.log(frequency), gain)
    if reference <= 1:
        raise MeasureError(f"comparator gain {reference:.3g} at fosc/2, the first stage does not amplify")
    top = frequency[-1]
    comparator = math.sqrt(band_power(frequency, output_density, split, top, "comparator")) / reference
    bandwidth = band_power(frequency, gain, split, top, "comparator gain") / reference**2

    # split the threshold tap at fosc/2
    frequency, (density,) = spectra.threshold
    threshold_low = math.sqrt(band_power(frequency, density, frequency[0], split, "vth"))
    threshold_high = math.sqrt(band_power(frequency, density, split, frequency[-1], "vth"))

    # window the ramp current over a half period
    frequency, (density,) = spectra.current

    def current_term(density, what):
        low = window_power(frequency, density, half_period, frequency[0], split, what)
        high = window_power(frequency, density, half_period, split, frequency[-1], what)
        return math.sqrt(low), math.sqrt(high)

    charge_low, charge_high = current_term(density, "current")

    # split the current term by block
    block_terms = {}
    for block in [name for name, _ in BLOCKS] + [OTHER]:
        if block in spectra.blocks:
            low, high = current_term(spectra.blocks[block], f"current, {block}")
            block_terms[block] = shared(low / current, high / current)

    # name the device with the largest share of the current term
    device_terms = {}
    for device, device_density in spectra.loud.items():
        low, high = current_term(device_density, device)
        device_terms[device] = shared(low / current, high / current)
    largest_device = largest(device_terms) if device_terms else "none"

    terms = {
        "comparator": independent(comparator / slope),
        "vth": shared(threshold_low / slope, threshold_high / slope),
        "current": shared(charge_low / current, charge_high / current),
    }
    figures = {
        "ramp_capacitance_pf": capacitance * 1e12,
        "half_period_ns": half_period * 1e9,
        "ramp_slope_v_per_us": slope * 1e-6,
        "comparator_gain": reference,
        "comparator_bandwidth_mhz": bandwidth * 1e-6,
        "comparator_noise_uv": comparator * 1e6,
        "vth_noise_uv": math.hypot(threshold_low, threshold_high) * 1e6,
        "current_charge_fc": math.hypot(charge_low, charge_high) * 1e15,
    }
    for name, term in terms.items():
        figures[f"jitter_{name}_ns"] = term * 1e9
    for block, term in block_terms.items():
        figures[f"jitter_current_{block}_ns"] = term * 1e9
    figures["period_jitter_ns"] = total(terms) * 1e9
    return figures, largest(terms), largest_device


def estimate(folder):
    """Figures of the period jitter estimate from the bench's files in `folder`, at the worst coarse code."""
    folder = Path(folder)

    # read the operating point and the released ramps
    point = operating_point(folder / "operating_point.txt")
    current, threshold = point["current"], point["vth"]
    ramps = ramp_runs(folder, threshold, current)
    spectra = Spectra(folder)

    # estimate at every coarse code
    found = {}
    for coarse, (ramp_current, slope) in sorted(ramps.items()):
        found[coarse] = estimate_at(spectra, current, threshold, ramp_current, slope)

    # keep the worst
    worst = max(found, key=lambda coarse: found[coarse][0]["period_jitter_ns"])
    figures, dominant, device = found[worst]
    figures = {"coarse": worst, **figures}
    for coarse, (each, _, _) in found.items():
        figures[f"period_jitter_coarse{coarse}_ns"] = each["period_jitter_ns"]
    return figures, dominant, device


def main(argv=None):
    parser = argparse.ArgumentParser(description="HOIRO period jitter, an estimate from .noise")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        figures, dominant, device = estimate(args.dir)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    print("note: the period jitter is an estimate from .noise runs, since ngspice has no periodic noise analysis")
    print(f"largest term: {dominant}")
    print(f"largest device in the current term: {device}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
