"""Largest trim step of one mismatch sample"""

import sys

import numpy as np

from . import decks
from .runner import ROOT, Setting, SimulationError
from .stated import StatedError, with_stated_mismatch
from .waveform import MeasureError, read

SWEEP = ROOT / "benches" / "trim_sweep.sp"
CODES = 128


def largest_step(folder):
    """Largest step in percent of ramp current over vth between adjacent codes, the code it leaves, and the
    step from 63 to 64. A step down counts by its size."""
    codes, (current, threshold, _) = read(folder / "sweep.txt", 3)
    if len(codes) != CODES or np.any(np.abs(codes - np.arange(CODES)) > 1e-6):
        raise MeasureError("sweep.txt does not hold codes 0 to 127 in order")
    if np.any(current <= 0) or np.any(threshold <= 0):
        raise MeasureError("the reference sweep has a current or threshold that is not positive")
    scale = current / threshold
    steps = (scale[1:] / scale[:-1] - 1) * 100
    worst = int(np.argmax(np.abs(steps)))
    return float(abs(steps[worst])), worst, float(steps[63])


def main():
    try:
        setting = Setting.from_environment()
        if not setting.seed:
            raise SimulationError("SIGNOFF_SEED is empty, so the header loads no mismatch: run this bench with samples")

        # Give the diffusion resistors their stated mismatch, then sweep every code
        print(f"sample with seed {setting.seed} at {setting.corner}", flush=True)
        try:
            text = setting.netlist.read_text()
        except OSError as error:
            raise SimulationError(f"{setting.netlist}: {error.strerror}") from None
        netlist = setting.folder / "cells_stated.spice"
        netlist.write_text(with_stated_mismatch(text))
        decks.simulate(SWEEP, setting.folder, setting.header, netlist)
        step, code, carry = largest_step(setting.folder)
    except (SimulationError, MeasureError, StatedError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"worst_code = {code}")
    print(f"carry_step_pct = {carry:.4f}")
    print(f"max_step_pct = {step:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
