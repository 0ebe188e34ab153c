import numpy as np
import pytest

from hoiro.trimstep import largest_step
from hoiro.waveform import MeasureError

LAW = lambda code: (496 + code) / (623 - code)


def write_sweep(folder, scale, codes=None):
    codes = np.arange(128) if codes is None else codes
    threshold = np.full(len(codes), 0.29)
    current = np.asarray(scale, dtype=float) * threshold * 1e-6
    vi = np.full(len(codes), 0.09)
    rows = [f"{c:g} {i:.12e} {c:g} {t:.12e} {c:g} {v:.12e}" for c, i, t, v in zip(codes, current, threshold, vi)]
    (folder / "sweep.txt").write_text("\n".join(rows) + "\n")


def test_the_law_alone_steps_most_at_its_ends(tmp_path):
    write_sweep(tmp_path, LAW(np.arange(128)))
    step, code, carry = largest_step(tmp_path)
    assert step == pytest.approx((LAW(127) / LAW(126) - 1) * 100, rel=1e-6)
    assert code == 126
    assert carry == pytest.approx((LAW(64) / LAW(63) - 1) * 100, rel=1e-6)


@pytest.mark.parametrize("stretch", [1.004, 0.992])
def test_a_long_carry_is_found_and_a_step_down_counts_by_its_size(tmp_path, stretch):
    scale = LAW(np.arange(128))
    scale[64:] *= stretch
    write_sweep(tmp_path, scale)
    step, code, _ = largest_step(tmp_path)
    assert code == 63
    assert step == pytest.approx(abs((LAW(64) * stretch / LAW(63) - 1) * 100), rel=1e-6)


def test_a_short_garbled_or_missing_sweep_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such waveform file"):
        largest_step(tmp_path)
    write_sweep(tmp_path, LAW(np.arange(100)), np.arange(100))
    with pytest.raises(MeasureError, match="codes 0 to 127"):
        largest_step(tmp_path)
    (tmp_path / "sweep.txt").write_text("0 1e-6 0 0.29 0 nan\n" * 128)
    with pytest.raises(MeasureError):
        largest_step(tmp_path)
    write_sweep(tmp_path, -LAW(np.arange(128)))
    with pytest.raises(MeasureError, match="not positive"):
        largest_step(tmp_path)
