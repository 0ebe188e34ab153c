import numpy as np
import pytest

from hoiro import model, modellaw
from hoiro.runner import Setting
from hoiro.waveform import MeasureError

from test_model import LOG, model_rows


def law(step_at=None, size=0.0):
    """Ramp current, vth and vi of a sweep that follows (496 + code)/(623 - code), with one step made larger."""
    codes = np.arange(128.0)
    current = 3e-6 * (496 + codes) / (623 - codes)
    if step_at is not None:
        current[step_at:] *= 1 + size
    return current, np.full(128, 0.29), 0.07 * (1 + codes / 500)


def test_law_parameters_hold_the_sweep_and_nothing_else():
    current, threshold, vi = law()
    words = modellaw.law_parameters(current, threshold, vi).split()
    row = words.index("reference") + 1 + 3 * 100
    assert float(words[row + 1]) * float(words[row + 2]) == pytest.approx(threshold[100] / current[100])
    ceff = [float(value) for value in words[words.index("ceff") + 1:words.index("ceff") + 5]]
    assert ceff == pytest.approx([5.8e-12, 7.4e-12, 9.4e-12, 11.0e-12], rel=1e-9)
    delays = words[words.index("delay_a") + 1:words.index("grid_vdd")]
    assert all(float(value) in (0.0, 1.0) for value in delays if value not in ("delay_a_code", "delay_b", "delay_b_code"))
    grid = [float(value) for value in words[words.index("grid") + 1:words.index("end")]]
    assert grid == [1.0] * 27


def test_a_codes_only_log_reads_without_a_calibration():
    text = LOG.format(rows=model_rows()).replace("calibration coarse 1 code 59 fail 0 frequency_hz 997513.991640 at 4901365 ns\n", "")
    found = model.parse_model(text, calibrated=False)
    assert found.code is None and len(found.frequencies) == 512


def test_a_codes_only_log_that_calibrated_fails():
    with pytest.raises(MeasureError, match="codes only"):
        model.parse_model(LOG.format(rows=model_rows()), calibrated=False)


@pytest.mark.parametrize("step_at, size", [(64, 0.004), (32, -0.004)])
def test_model_steps_follow_the_law(tmp_path, step_at, size):
    current, threshold, vi = law(step_at, size)
    parameter_file = tmp_path / "law.txt"
    parameter_file.write_text(modellaw.law_parameters(current, threshold, vi))
    setting = Setting(tmp_path, tmp_path, tmp_path, "tt", 1.8, 27.0)
    found = model.run_model(setting, parameter_file, calibrate=False)
    steps = (current[1:] / current[:-1] - 1) * 100
    expected = np.max(np.abs(steps))
    for coarse in range(4):
        assert model.largest_step(found.frequencies, coarse) == pytest.approx(expected, abs=1e-4)
    # the larger step stands where it was put, so the law is not read one code off; the law's own
    # end steps are equal, so a smaller step leaves the largest at either end
    frequencies = np.array([found.frequencies[(1, code)] for code in range(128)])
    largest = np.argmax(np.abs(frequencies[1:] / frequencies[:-1] - 1))
    assert (largest == step_at - 1) if size > 0 else (largest in (0, 126))
