import pytest

from hoiro import refmismatch
from hoiro.mismatch import MATCHED
from hoiro.waveform import MeasureError

from conftest import figures

MATCHED_MHZ = 384 / 383


def test_worst_percent_in_both_orders():
    assert refmismatch.worst_percent([1.01, 0.98], 1.0) == pytest.approx(2.0)
    assert refmismatch.worst_percent([0.98, 1.01], 1.0) == pytest.approx(2.0)
    assert refmismatch.worst_percent([1.03, 0.99], 1.0) == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        refmismatch.worst_percent([], 1.0)
    with pytest.raises(MeasureError):
        refmismatch.worst_percent([1.0], 0.0)


@pytest.mark.parametrize("supply, temperature", [(0.02, 1e-4), (-0.02, -1e-4)])
def test_reference_mismatch_prints_shift_drift_and_supply(sample, monkeypatch, capsys, supply, temperature):
    monkeypatch.setenv("STANDIN_OFFSET", "0.012")
    monkeypatch.setenv("STANDIN_SUPPLY", str(supply))
    monkeypatch.setenv("STANDIN_TEMPERATURE", str(temperature))
    assert refmismatch.main() == 0
    found = figures(capsys.readouterr().out)
    assert found["f_matched_mhz"] == pytest.approx(MATCHED_MHZ, abs=2e-6)
    assert found["f_mismatched_mhz"] == pytest.approx(MATCHED_MHZ * 1.012, abs=2e-6)
    assert found["shift_pct"] == pytest.approx(1.2, abs=1e-3)
    assert found["drift_pct"] == pytest.approx(98 * abs(temperature) * 100, abs=1e-3)
    assert found["supply_pct"] == pytest.approx(0.18 * abs(supply) * 100, abs=1e-3)
    assert found["f_m40c_mhz"] == pytest.approx(MATCHED_MHZ * 1.012 * (1 - 67 * temperature), abs=2e-6)
    assert found["f_1v98_mhz"] == pytest.approx(MATCHED_MHZ * 1.012 * (1 + 0.18 * supply), abs=2e-6)
    assert (sample / "cells_matched.spice").read_text().count(MATCHED) == 7
    assert (sample / "cells_reference_mismatch.spice").read_text().count(MATCHED) == 3


def test_reference_mismatch_needs_a_sample_and_a_mismatch(sample, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert refmismatch.main() == 1
    assert "SIGNOFF_SEED" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert refmismatch.main() == 1
    captured = capsys.readouterr()
    assert "did not act" in captured.err and not figures(captured.out)


def test_reference_mismatch_fails_when_a_run_fails(sample, monkeypatch, capsys):
    monkeypatch.setenv("STANDIN_OFFSET", "0.012")
    monkeypatch.setenv("STANDIN_FAIL_TEMP", "125")
    assert refmismatch.main() == 1
    captured = capsys.readouterr()
    assert "exited with 1" in captured.err and not figures(captured.out)
