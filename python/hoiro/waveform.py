"""Waveform files and edge timing"""

import math
from pathlib import Path

import numpy as np

# A clock that still runs has an edge within this many half periods of the end of the run.
RUNNING = 1.5


class MeasureError(Exception):
    """A waveform is missing, garbled, or does not show what is measured."""


class CircuitError(MeasureError):
    """A well-formed waveform shows that the circuit failed: it stopped, toggled twice or never settled."""


def read(path, columns):
    """Read an ngspice wrdata file of `columns` vectors into (time, [values...])."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(values) != 2 * columns:
            raise MeasureError(f"{path}:{number}: {len(values)} numbers, expected {2 * columns}")
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < 3:
        raise MeasureError(f"{path}: fewer than three rows")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, [data[:, 2 * index + 1] for index in range(columns)]


def crossings(time, value, level, edge="rise"):
    """Interpolated times at which `value` crosses `level` on a rising or falling edge."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    below = value < level
    if edge == "rise":
        index = np.where(below[:-1] & ~below[1:])[0]
    else:
        index = np.where(~below[:-1] & below[1:])[0]
    start, stop = value[index], value[index + 1]
    return time[index] + (level - start) / (stop - start) * (time[index + 1] - time[index])


def periods(time, clock, level):
    """Times of rising edges and the periods between them."""
    rises = crossings(time, clock, level, "rise")
    return rises, np.diff(rises)


def check_running(time, clock, level):
    """The clock toggles to the end of the run, or a CircuitError.

    The last edge, rising or falling, must lie within RUNNING half periods of the end, the
    half period being half the last full period. A clock that stops part-way through a run
    would otherwise measure as the oscillator that it was before it stopped.
    """
    rises = crossings(time, clock, level, "rise")
    falls = crossings(time, clock, level, "fall")
    if len(rises) < 2:
        raise CircuitError(f"only {len(rises)} rising clock edges, so the clock has no full period")
    half = (rises[-1] - rises[-2]) / 2
    last = max(rises[-1], falls[-1]) if len(falls) else rises[-1]
    quiet = time[-1] - last
    if quiet > RUNNING * half:
        raise CircuitError(f"the clock stopped: its last edge is at {last * 1e6:.4g} us, {quiet / half:.3g} half periods "
                           f"before the end of the run at {time[-1] * 1e6:.4g} us")
    return last


def settled_frequency(time, clock, level, count=2):
    """Mean frequency over the last `count` full periods of a clock that runs to the end."""
    check_running(time, clock, level)
    rises, spans = periods(time, clock, level)
    if len(spans) < count + 1:
        raise CircuitError(f"only {len(spans)} full periods, {count + 1} needed")
    return count / (rises[-1] - rises[-1 - count])


def check_alternation(time, clock, reset1, reset2, level, after=0.0):
    """The clock runs to the end, every edge after `after` swaps the held capacitor, and no half period is short.

    In phase B (clock high) C1 is held in reset, and in phase A C2 is. A double toggle
    shows up as a half period far shorter than its neighbours, or as a reset that does
    not follow the phase.
    """
    check_running(time, clock, level)
    rises = crossings(time, clock, level, "rise")
    falls = crossings(time, clock, level, "fall")
    edges = np.sort(np.concatenate([rises, falls]))
    edges = edges[edges > after]
    if len(edges) < 4:
        raise CircuitError(f"only {len(edges)} clock edges after {after * 1e6:.3g} us")
    halves = np.diff(edges)
    typical = np.median(halves)
    if np.min(halves) < 0.25 * typical:
        at = edges[np.argmin(halves)]
        raise CircuitError(f"double toggle: a half period of {np.min(halves) * 1e9:.3g} ns at {at * 1e6:.4g} us")
    for start, stop in zip(edges[:-1], edges[1:]):
        middle = np.searchsorted(time, 0.5 * (start + stop))
        high = clock[middle] > level
        held, released = (reset1, reset2) if high else (reset2, reset1)
        if not (held[middle] > level and released[middle] < level):
            raise CircuitError(f"the capacitor resets do not follow the phase at {time[middle] * 1e6:.4g} us")
    return len(edges)
