import os
import re
from pathlib import Path

import numpy as np
import pytest

from hoiro import mismatch
from hoiro.mismatch import COMPARATOR, LEAVES, MATCHED, NetlistError, half_period_difference, half_periods, hold_matched, netlist_copy
from hoiro.waveform import CircuitError, MeasureError

from conftest import figures

CASES = Path(__file__).parent / "cases"
CELLS = CASES / "mismatch_cells.spice"
STANDIN = CASES / "standin_ngspice.py"


def held_cells(text):
    """The subcircuits whose first body line holds mismatch_factor at 0."""
    lines, cells, name = text.split("\n"), [], None
    for number, line in enumerate(lines):
        if line.lower().startswith(".subckt"):
            name = line.split()[1]
        if line == MATCHED:
            assert not lines[number - 1].lower().startswith(".ends")
            cells.append(name)
    return cells


def test_matched_copy_holds_every_leaf():
    text = hold_matched(CELLS.read_text(), LEAVES)
    assert sorted(held_cells(text)) == sorted(LEAVES)
    assert "sky130_fd_sc_hd__inv_1" not in held_cells(text)
    assert text.replace(MATCHED + "\n", "") == CELLS.read_text()


def test_comparator_copy_leaves_the_comparator_alone():
    others = [cell for cell in LEAVES if cell != COMPARATOR]
    text = hold_matched(CELLS.read_text(), others)
    assert sorted(held_cells(text)) == sorted(others)
    body = re.search(r"(?s)\.subckt hoiro_comparator.*?\.ends", text)[0]
    assert "mismatch_factor" not in body


def test_parameter_follows_the_continuation_lines():
    lines = hold_matched(CELLS.read_text(), LEAVES).split("\n")
    start = lines.index(".subckt hoiro_logic en cmp vdd vss clk")
    assert lines[start + 1:start + 3] == ["+ sa sb rst1 rst2", MATCHED]
    start = lines.index(".SUBCKT hoiro_v2i en vi vdd vss")
    assert lines[start + 1] == MATCHED


@pytest.mark.parametrize("edit, complaint", [
    (lambda text: text.replace("hoiro_comparator", "hoiro_other"), "lacks hoiro_comparator"),
    (lambda text: text.replace(".ends hoiro_caps\n", ""), "has no .ends"),
    (lambda text: text[:text.rindex(".ends")], "has no .ends"),
    (lambda text: text + "\n.ends hoiro_caps\n", "outside a subcircuit"),
    (lambda text: text + "\n.subckt hoiro_caps a b\n.ends\n", "defined twice"),
    (lambda text: "", "lacks"),
])
def test_garbled_netlist_fails(edit, complaint):
    with pytest.raises(NetlistError, match=complaint):
        hold_matched(edit(CELLS.read_text()), LEAVES)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="No such file"):
        netlist_copy(tmp_path / "none.spice", tmp_path / "copy.spice", LEAVES)
    assert not (tmp_path / "copy.spice").exists()


def clock_file(path, high, low, vdd=1.8, periods=6, end=None):
    """Clock low first, then phase B (high) and phase A (low) half periods, with the resets, held to `end` if given."""
    edges = 20e-9 + np.cumsum([0] + [high, low] * periods)
    rows, level = [(0.0, 0.0)], 0.0
    for edge in edges:
        rows += [(edge - 0.5e-9, level), (edge + 0.5e-9, vdd - level)]
        level = vdd - level
    if end is not None:
        rows.append((end, level))
    with open(path, "w") as stream:
        for time, value in rows:
            stream.write(f"{time:.12e} {value:.6e} {time:.12e} {value:.6e} {time:.12e} {vdd - value:.6e}\n")
    return path


@pytest.mark.parametrize("high, low", [(480e-9, 520e-9), (520e-9, 480e-9)])
def test_half_periods_known_answer_in_both_orders(tmp_path, high, low):
    path = clock_file(tmp_path / "osc.txt", high, low)
    phase_a, phase_b = half_periods(path, 0.9)
    assert phase_a == pytest.approx(low, abs=1e-12)
    assert phase_b == pytest.approx(high, abs=1e-12)
    assert half_period_difference(path, 0.9) == pytest.approx(low - high, abs=1e-12)


def test_half_periods_refuse_a_clock_that_stops(tmp_path):
    path = clock_file(tmp_path / "osc.txt", 500e-9, 500e-9, periods=5, end=6e-6)
    with pytest.raises(CircuitError, match="stopped"):
        half_periods(path, 0.9)
    path = clock_file(tmp_path / "osc.txt", 500e-9, 500e-9, periods=5, end=5.7e-6)
    assert half_periods(path, 0.9) == pytest.approx((500e-9, 500e-9), abs=1e-12)


def test_half_periods_need_settled_periods(tmp_path):
    path = clock_file(tmp_path / "osc.txt", 500e-9, 500e-9, periods=1)
    with pytest.raises(MeasureError, match="rising edges"):
        half_periods(path, 0.9)


def test_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such waveform"):
        half_periods(tmp_path / "none.txt", 0.9)
    path = clock_file(tmp_path / "osc.txt", 500e-9, 500e-9)
    path.write_text(path.read_text().replace("e-07", "e-O7", 1))
    with pytest.raises(MeasureError, match="not a row of numbers"):
        half_periods(path, 0.9)


@pytest.mark.parametrize("skew", [12e-9, -12e-9])
def test_mismatch_prints_the_comparator_figures(sample, monkeypatch, capsys, skew):
    monkeypatch.setenv("STANDIN_OFFSET", "-0.0005")
    monkeypatch.setenv("STANDIN_MATCHED_SKEW", "-26e-9")
    monkeypatch.setenv("STANDIN_SKEW", str(skew))
    assert mismatch.main() == 0
    found = figures(capsys.readouterr().out)
    matched = 1e6 * 384 / 383
    assert found["f_matched_mhz"] == pytest.approx(matched / 1e6, abs=2e-6)
    assert found["f_mismatched_mhz"] == pytest.approx(matched * 0.9995 / 1e6, abs=2e-6)
    assert found["mean_error_pct"] == pytest.approx(0.05, abs=1e-4)
    assert found["half_period_difference_ns"] == pytest.approx((skew - 26e-9) * 1e9, abs=1e-3)
    assert found["matched_half_period_difference_ns"] == pytest.approx(-26, abs=1e-3)
    assert (sample / "cells_matched.spice").read_text().count(MATCHED) == 7
    assert (sample / "cells_comparator_mismatch.spice").read_text().count(MATCHED) == 6


def test_mismatch_needs_a_sample(sample, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert mismatch.main() == 1
    captured = capsys.readouterr()
    assert "SIGNOFF_SEED" in captured.err and not figures(captured.out)


def test_mismatch_fails_when_the_comparator_copy_is_matched(sample, monkeypatch, capsys):
    monkeypatch.setattr(mismatch, "COMPARATOR", "hoiro_none")
    assert mismatch.main() == 1
    captured = capsys.readouterr()
    assert "did not act" in captured.err and not figures(captured.out)


def test_mismatch_fails_on_a_garbled_netlist(sample, monkeypatch, tmp_path, capsys):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(CELLS.read_text().replace(".ends hoiro_comparator", ""))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(garbled))
    assert mismatch.main() == 1
    captured = capsys.readouterr()
    assert "has no .ends" in captured.err and not figures(captured.out)


def test_worst_percent_in_both_orders():
    assert mismatch.worst_percent([1.01, 0.98], 1.0) == pytest.approx(2.0)
    assert mismatch.worst_percent([0.98, 1.01], 1.0) == pytest.approx(2.0)
    assert mismatch.worst_percent([1.03, 0.99], 1.0) == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        mismatch.worst_percent([], 1.0)
    with pytest.raises(MeasureError):
        mismatch.worst_percent([1.0], 0.0)


@pytest.mark.parametrize("supply, temperature", [(0.02, 1e-4), (-0.02, -1e-4)])
def test_mismatch_prints_the_reference_figures(sample, monkeypatch, capsys, supply, temperature):
    monkeypatch.setenv("STANDIN_OFFSET", "0.012")
    monkeypatch.setenv("STANDIN_SKEW", "5e-9")
    monkeypatch.setenv("STANDIN_SUPPLY", str(supply))
    monkeypatch.setenv("STANDIN_TEMPERATURE", str(temperature))
    assert mismatch.main() == 0
    found = figures(capsys.readouterr().out)
    matched = 384 / 383
    assert found["f_matched_mhz"] == pytest.approx(matched, abs=2e-6)
    assert found["f_reference_mhz"] == pytest.approx(matched * 1.012, abs=2e-6)
    assert found["shift_pct"] == pytest.approx(1.2, abs=1e-3)
    assert found["drift_pct"] == pytest.approx(98 * abs(temperature) * 100, abs=1e-3)
    assert found["supply_pct"] == pytest.approx(0.18 * abs(supply) * 100, abs=1e-3)
    assert found["f_reference_m40c_mhz"] == pytest.approx(matched * 1.012 * (1 - 67 * temperature), abs=2e-6)
    assert found["f_reference_1v98_mhz"] == pytest.approx(matched * 1.012 * (1 + 0.18 * supply), abs=2e-6)
    assert (sample / "cells_reference_mismatch.spice").read_text().count(MATCHED) == 3


def test_mismatch_fails_when_the_reference_copy_is_matched(sample, monkeypatch, capsys):
    monkeypatch.setenv("STANDIN_SKEW", "5e-9")
    monkeypatch.setattr(mismatch, "REFERENCE", ())
    assert mismatch.main() == 1
    captured = capsys.readouterr()
    assert "reference mismatch did not act" in captured.err and not figures(captured.out)


def test_mismatch_fails_when_a_run_fails(sample, monkeypatch, capsys):
    monkeypatch.setenv("STANDIN_OFFSET", "0.012")
    monkeypatch.setenv("STANDIN_SKEW", "5e-9")
    monkeypatch.setenv("STANDIN_FAIL_TEMP", "125")
    assert mismatch.main() == 1
    captured = capsys.readouterr()
    assert "exited with 1" in captured.err and not figures(captured.out)
