"""Trim searches on measured frequencies"""

import math
from typing import NamedTuple

BITS = 7
TOP = 2**BITS - 1
TARGET = 1e6
MIDDLE = 64
COARSE = range(4)


class SearchError(Exception):
    """The trim search cannot give a code: a bad measurement, a falling frequency or a target out of range."""


class Trim(NamedTuple):
    code: int
    frequency: float
    tried: list


def walk(measure, start, target, bits=BITS):
    """The code whose frequency is nearest the target, for a frequency that rises with code, found from `start`.

    The walk measures `start` and moves one code at a time toward the target until two adjacent
    codes bracket it, then keeps the nearer. From a good first guess it takes two or three
    measurements, and it gives the same code as the successive approximation.
    """
    top = 2**bits - 1
    if start not in range(top + 1):
        raise SearchError(f"start code {start} is outside 0 to {top}")
    found = {}

    def frequency(code):
        if code not in found:
            value = measure(code)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise SearchError(f"code {code} gave no frequency ({value!r})")
            found[code] = float(value)
        return found[code]

    # Walk until the target lies between two adjacent codes or beyond an end
    code = start
    if frequency(code) <= target:
        while code < top and frequency(code + 1) <= target:
            code += 1
        lower, upper = code, min(code + 1, top)
    else:
        while code > 0 and frequency(code - 1) > target:
            code -= 1
        lower, upper = max(code - 1, 0), code
    frequency(lower)
    frequency(upper)
    check_rising(found)
    if found[upper] < target and upper == top:
        raise SearchError(f"the target {target:.6g} Hz is above the trim range: code {top} gives {found[top]:.6g} Hz")
    if found[lower] > target and lower == 0:
        raise SearchError(f"the target {target:.6g} Hz is below the trim range: code 0 gives {found[0]:.6g} Hz")

    # Pick the nearer code
    chosen = lower if abs(found[lower] - target) <= abs(found[upper] - target) else upper
    return Trim(chosen, found[chosen], list(found.items()))


def predict(scale, known_code, known_frequency, target):
    """The code whose frequency, taken as proportional to `scale` through one known point, lies nearest the target."""
    if not 0 <= known_code < len(scale) or known_frequency <= 0 or any(value <= 0 for value in scale):
        raise SearchError("no prediction from a scale or a known point that is not positive")
    errors = [abs(known_frequency * value / scale[known_code] - target) for value in scale]
    return errors.index(min(errors))


def pick_coarse(measure, target=TARGET, start=1, codes=COARSE):
    """The coarse code whose frequency at the middle trim code is nearest the target.

    The frequency falls as the coarse code adds capacitance. The walk starts at `start` and
    moves one code at a time toward the target until it has passed it or reached an end, so it
    measures two or three codes.
    """
    codes = list(codes)
    if start not in codes:
        raise SearchError(f"coarse code {start} is not one of {codes}")
    found = {}

    def frequency(code):
        value = measure(code)
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SearchError(f"coarse code {code} gave no frequency ({value!r})")
        found[code] = float(value)
        return found[code]

    # Walk toward the target until it is passed
    code = start
    step = 1 if frequency(code) > target else -1
    while code + step in codes:
        code += step
        if (frequency(code) > target) != (step > 0):
            break
    check_falling(found)

    # Pick the nearest
    chosen = min(found, key=lambda key: abs(found[key] - target))
    return Trim(chosen, found[chosen], sorted(found.items()))


def check_falling(found):
    codes = sorted(found)
    for low, high in zip(codes[:-1], codes[1:]):
        if found[high] >= found[low]:
            raise SearchError(f"the frequency does not fall with coarse code: coarse {low} gives {found[low]:.6g} Hz "
                              f"and coarse {high} gives {found[high]:.6g} Hz")


def check_rising(found):
    codes = sorted(found)
    for low, high in zip(codes[:-1], codes[1:]):
        if found[high] <= found[low]:
            raise SearchError(f"the frequency does not rise with code: code {low} gives {found[low]:.6g} Hz "
                              f"and code {high} gives {found[high]:.6g} Hz")


def error_percent(frequency, target=TARGET):
    if not math.isfinite(frequency) or frequency <= 0:
        raise SearchError(f"no frequency to compare with the target ({frequency!r})")
    return abs(frequency / target - 1) * 100


def largest_error(frequencies, target=TARGET):
    """The name and error in percent of the frequency farthest from the target."""
    if not frequencies:
        raise SearchError("no frequencies to compare with the target")
    errors = {name: error_percent(value, target) for name, value in frequencies.items()}
    worst = max(errors, key=errors.get)
    return worst, errors[worst]
