"""Synthetic waveforms for the measurement tests"""

import numpy as np


def clock(edges, stop, high=1.8, rise=1e-9, step=0.25e-9, start_high=False):
    """A clock with linear edges of `rise` seconds at the given toggle times."""
    time = np.arange(0, stop, step)
    value = np.full_like(time, high if start_high else 0.0)
    level = start_high
    for edge in edges:
        level = not level
        ramp = np.clip((time - edge) / rise + 0.5, 0, 1)
        target = ramp if level else 1 - ramp
        value = np.where(time >= edge - rise / 2, target * high, value)
    return time, value


def toggles(halves, start=20e-9):
    """Toggle times from a list of half periods."""
    return start + np.cumsum(np.r_[0, halves])


def write(path, time, *columns):
    """Write columns in the ngspice wrdata layout: time and value for each vector."""
    rows = np.column_stack([array for column in columns for array in (time, column)])
    np.savetxt(path, rows, fmt="%.10e")
    return path
