import numpy as np
import pytest

from hoiro import post
from hoiro.waveform import CircuitError, MeasureError
from waves import clock, toggles, write


def oscillator_file(path, halves, stop):
    time, value = clock(toggles(halves), stop)
    high = value > 0.9
    return write(path, time, value, np.where(high, 1.8, 0.0), np.where(high, 0.0, 1.8))


def test_oscillator_reads_a_settled_frequency(tmp_path):
    path = oscillator_file(tmp_path / "osc.txt", [0.52e-6, 0.48e-6] * 5, 5.5e-6)
    assert post.oscillator(path, 0.9) == pytest.approx(1e6, rel=1e-6)


def test_oscillator_refuses_a_run_that_has_not_settled(tmp_path):
    halves = [0.5e-6, 0.5e-6, 0.55e-6, 0.55e-6, 0.6e-6, 0.6e-6, 0.65e-6, 0.65e-6]
    path = oscillator_file(tmp_path / "osc.txt", halves, 5e-6)
    with pytest.raises(MeasureError, match="not settled"):
        post.oscillator(path, 0.9)


@pytest.mark.parametrize("values", [(0.99e6, 1.02e6), (1.02e6, 0.99e6)])
def test_worst_deviation_in_both_orders(values):
    assert post.worst_deviation(values, 1e6) == pytest.approx(2.0)


def test_worst_deviation_refuses_a_bad_reference():
    with pytest.raises(MeasureError):
        post.worst_deviation([1e6], 0.0)


def test_sweep_steps_of_the_trim_law():
    code = np.arange(128)
    steps = post.sweep_steps((320 + code) / (447 - code))
    assert steps[0] == pytest.approx((321 / 446 / (320 / 447) - 1) * 100)
    assert 0.52 < steps.min() < steps.max() < 0.54
    assert post.sweep_steps(np.array([2.0, 1.0]))[0] == pytest.approx(-50.0)


def test_first_period_counts_from_enable():
    halves = [0.75e-6, 0.75e-6, 0.6e-6, 0.6e-6, 0.51e-6, 0.51e-6, 0.5025e-6, 0.5025e-6] + [0.5e-6] * 6
    time, value = clock(toggles(halves, start=100e-9), 8e-6)
    rises = post.crossings(time, value, 0.9, "rise")
    end = post.first_period(time, value, 0.9, 20e-9)
    assert end == pytest.approx(rises[4] - 20e-9, abs=1e-12)


def test_first_period_waits_for_a_late_excursion():
    halves = [0.5e-6] * 4 + [0.6e-6, 0.6e-6] + [0.5e-6] * 6
    time, value = clock(toggles(halves, start=100e-9), 7e-6)
    rises = post.crossings(time, value, 0.9, "rise")
    assert post.first_period(time, value, 0.9, 0.0) == pytest.approx(rises[4], abs=1e-12)


def test_average_current_known_answer():
    time, value = clock(toggles([0.5e-6] * 8), 4.5e-6)
    supply = np.where(value > 0.9, -30e-6, -20e-6)
    assert post.average_current(time, value, supply, 0.9) == pytest.approx(25e-6, rel=2e-3)
    assert post.average_current(time, value, -supply, 0.9) == pytest.approx(-25e-6, rel=2e-3)


def test_post_fails_on_a_missing_waveform(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["supply", "--dir", str(tmp_path)]) == 1
    assert "no such waveform" in capsys.readouterr().err


@pytest.mark.parametrize("worse", [0, 127])
def test_supply_ends_picks_the_worse_code(tmp_path, capsys, worse):
    better = 127 - worse
    frequencies = {worse: {"162": 0.99e6, "180": 1e6, "198": 1.001e6}, better: {"162": 1.004e6, "180": 1e6, "198": 1.0e6}}
    for setting, found in frequencies.items():
        for label, frequency in found.items():
            oscillator_file(tmp_path / f"osc_c{setting}_v{label}.txt", [0.5 / frequency] * 12, 6.5 / frequency)
    post.supply_ends(tmp_path, 1.8)
    output = capsys.readouterr().out
    assert f"shift_code{worse}_pct = 1.0000" in output
    assert f"shift_code{better}_pct = 0.4000" in output
    assert "max_shift_pct = 1.0000" in output


@pytest.mark.parametrize("slow", ["a", "b"])
def test_powerup_reports_the_slower_phase(tmp_path, capsys, slow):
    for phase in ("a", "b"):
        late = 2e-6 if phase == slow else 0.5e-6
        halves = [post.RAMP_END + late - 20e-9] + [0.5e-6] * 16
        time, value = clock(toggles(halves), post.RAMP_END + late + 8e-6)
        high = value > 0.9
        write(tmp_path / f"powerup_{phase}.txt", time, value, np.where(high, 1.8, 0.0), np.where(high, 0.0, 1.8))
    post.powerup(tmp_path, 1.8)
    output = capsys.readouterr().out
    fast = "b" if slow == "a" else "a"
    assert f"first_period_{slow}_us = 3.5000" in output
    assert f"first_period_{fast}_us = 2.0000" in output
    assert "first_period_us = 3.5000" in output


def test_powerup_fails_when_a_copy_never_starts(tmp_path):
    time, value = clock([], post.RAMP_END + 5e-6)
    for phase in ("a", "b"):
        write(tmp_path / f"powerup_{phase}.txt", time, value, value, 1.8 - value)
    with pytest.raises(MeasureError):
        post.powerup(tmp_path, 1.8)


def test_post_reports_a_stopped_oscillator_as_no_value(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    time, value = clock([], 8e-6)
    for label in ("162", "180", "198"):
        write(tmp_path / f"osc_v{label}.txt", time, value, value, 1.8 - value)
    assert post.main(["supply", "--dir", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert "max_shift_pct = nan" in output
    assert "circuit failed" in output


def stopped_file(path, stop=5.5e-6, end=8e-6, supply=None):
    """A 1 MHz clock and its resets whose last edge comes at `stop`, in a run that ends at `end`."""
    time, value = clock(toggles([0.5e-6] * round((stop - 0.5e-6) / 0.5e-6), start=0.5e-6), end)
    high = value > 0.9
    columns = [value, np.where(high, 1.8, 0.0), np.where(high, 0.0, 1.8)]
    if supply is not None:
        columns.append(np.full_like(time, supply))
    return write(path, time, *columns)


def test_oscillator_refuses_a_clock_that_stops(tmp_path):
    with pytest.raises(CircuitError, match="stopped"):
        post.oscillator(stopped_file(tmp_path / "osc.txt"), 0.9)


def test_first_period_refuses_a_clock_that_stops():
    time, value = clock(toggles([0.5e-6] * 10, start=0.5e-6), 8e-6)
    with pytest.raises(CircuitError, match="stopped"):
        post.first_period(time, value, 0.9, 20e-9)


def test_average_current_refuses_a_clock_that_stops():
    time, value = clock(toggles([0.5e-6] * 10, start=0.5e-6), 8e-6)
    with pytest.raises(CircuitError, match="stopped"):
        post.average_current(time, value, np.full_like(time, -25e-6), 0.9)


def test_current_bench_reports_a_clock_that_stops_as_no_value(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    stopped_file(tmp_path / "osc_current.txt", supply=-25e-6)
    assert post.main(["current", "--dir", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert "idd_ua = nan" in output
    assert "stopped" in output


def startup_file(path, stop, end=10e-6, start=100e-9, vectors=len(post.START_VECTORS)):
    """A 1 MHz clock from `start` whose last edge comes at `stop`, in a run that ends at `end`,
    with the start-up run's further vectors as flat lines."""
    time, value = clock(toggles([0.5e-6] * round((stop - start) / 0.5e-6), start=start), end)
    high = value > 0.9
    return write(path, time, value, np.where(high, 1.8, 0.0), np.where(high, 0.0, 1.8), *[np.full_like(time, 0.1)] * vectors)


def test_startup_of_a_clock_that_runs_to_the_end(tmp_path, capsys):
    startup_file(tmp_path / "osc_start.txt", 9.6e-6)
    post.startup(tmp_path, 1.8)
    output = capsys.readouterr().out
    assert "first_period_us = 1.0800" in output
    assert "first_edge_us = 0.0800" in output


def test_startup_first_edge_counts_from_enable_to_the_first_edge(tmp_path, capsys):
    # the clock starts low and first rises at 2 us, 1.98 us after enable
    time, value = clock(toggles([0.5e-6] * 15, start=2e-6), 10e-6)
    assert post.first_edge(time, value, 0.9, 20e-9) == pytest.approx(1.98e-6, abs=1e-12)
    # a falling first edge counts too
    assert post.first_edge(time, 1.8 - value, 0.9, 20e-9) == pytest.approx(1.98e-6, abs=1e-12)


def test_startup_first_edge_refuses_a_clock_that_never_toggles_after_enable():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(CircuitError):
        post.first_edge(time, np.zeros_like(time), 0.9, 20e-9)


def test_startup_refuses_a_waveform_without_the_reference_vectors(tmp_path):
    startup_file(tmp_path / "osc_start.txt", 9.6e-6, vectors=0)
    with pytest.raises(MeasureError, match="expected"):
        post.startup(tmp_path, 1.8)


def test_startup_refuses_a_clock_that_stops(tmp_path, capsys, monkeypatch):
    startup_file(tmp_path / "osc_start.txt", 4.1e-6)
    with pytest.raises(CircuitError, match="stopped"):
        post.startup(tmp_path, 1.8)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["startup", "--dir", str(tmp_path)]) == 0
    assert "first_period_us = nan" in capsys.readouterr().out


@pytest.mark.parametrize("stopped_phase", ["a", "b"])
def test_powerup_refuses_a_clock_that_stops(tmp_path, stopped_phase):
    for phase in ("a", "b"):
        stop = 24e-6 if phase == stopped_phase else 29.9e-6
        halves = [post.RAMP_END + 1e-6] + [0.5e-6] * round((stop - post.RAMP_END - 1e-6) / 0.5e-6)
        time, value = clock(toggles(halves), 30e-6)
        high = value > 0.9
        write(tmp_path / f"powerup_{phase}.txt", time, value, np.where(high, 1.8, 0.0), np.where(high, 0.0, 1.8))
    with pytest.raises(CircuitError, match="stopped"):
        post.powerup(tmp_path, 1.8)


@pytest.mark.parametrize("bench", ["supply", "startup"])
@pytest.mark.parametrize("setting", [None, "", "  ", "1.8V", "nan", "-1.8"])
def test_post_needs_the_corner_supply(tmp_path, capsys, monkeypatch, bench, setting):
    if setting is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", setting)
    assert post.main([bench, "--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "SIGNOFF_VDD" in captured.err
    assert " = " not in captured.out


@pytest.mark.parametrize("setting, vdd", [("1.62", 1.62), ("1.98", 1.98)])
def test_corner_supply_known_answer(setting, vdd):
    assert post.corner_vdd({"SIGNOFF_VDD": setting}) == vdd
