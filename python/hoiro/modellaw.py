"""Trim steps of the real-number model's code law, from the corner's own reference sweep"""

import sys

import numpy as np

from . import cli, decks
from .model import (CHECKED_CODES, COARSE_CAPACITANCE, COARSE_CODES, GRID_TEMPERATURE, GRID_VDD, SWEEP,
                    largest_step, parameter_text, reference_sweep, run_model)
from .runner import Setting, SimulationError
from .waveform import CircuitError, MeasureError

FIGURES = ["max_step_pct"]


def law_parameters(current, threshold, vi):
    """Model parameters that hold the code law alone.

    R and vth/vi come from the sweep at every code. The ramp capacitance is the drawn one and
    flat along the code, the edge delays are zero, and the grid is flat. The delays add the same
    time to every period, so leaving them out can only make the steps larger.
    """
    ceff = list(COARSE_CAPACITANCE)
    flat = [1.0] * len(CHECKED_CODES)
    zero = [0.0] * COARSE_CODES
    grid = [(1.0, 1.0, 1.0)] * (len(GRID_VDD) * len(GRID_TEMPERATURE))
    return parameter_text(current, threshold, vi, ceff, flat, [zero, zero], [[0.0] * len(CHECKED_CODES)] * 2, grid)


def measure(setting):
    # Sweep the reference path, then run the model over every code
    decks.simulate(SWEEP, setting.folder, setting.header, setting.netlist)
    current, threshold, vi = reference_sweep(setting.folder)
    parameter_file = setting.folder / "hoiro_osc_law.txt"
    parameter_file.write_text(law_parameters(current, threshold, vi))
    model = run_model(setting, parameter_file, calibrate=False)

    # Steps of the model, and of the sweep for comparison
    steps = [largest_step(model.frequencies, coarse) for coarse in range(COARSE_CODES)]
    law = current / threshold
    sweep = float(np.max(np.abs(law[1:] / law[:-1] - 1)) * 100)
    for coarse, step in enumerate(steps):
        print(f"max_step_coarse{coarse}_pct = {step:.4f}")
    print(f"sweep_max_step_pct = {sweep:.4f}")
    print(f"max_step_pct = {max(steps):.4f}")


def main():
    try:
        setting = Setting.from_environment()
        print(f"model code law at {setting.corner}, {setting.vdd:g} V, {setting.temp:g} C", flush=True)
        measure(setting)
    except CircuitError as error:
        return cli.circuit_failed(error, FIGURES)
    except (SimulationError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
