import numpy as np
import pytest

from hoiro.waveform import CircuitError, MeasureError, check_alternation, check_running, crossings, read, settled_frequency
from waves import clock, toggles, write

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_read_round_trip(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    path = write(tmp_path / "wave.txt", time, 2 * time + 1, 3 * time + 1.5)
    read_time, (first, second) = read(path, 2)
    assert np.allclose(read_time, time)
    assert np.allclose(second / first, 1.5)


@pytest.mark.parametrize("name", ["garbled_wrdata.txt", "short_row_wrdata.txt"])
def test_read_refuses_bad_files(name):
    with pytest.raises(MeasureError):
        read(CASES / name, 2)


def test_read_refuses_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        read(tmp_path / "absent.txt", 1)


def test_read_refuses_time_running_backwards(tmp_path):
    path = write(tmp_path / "back.txt", np.array([0.0, 2e-9, 1e-9]), np.array([0.0, 1.0, 0.0]))
    with pytest.raises(MeasureError, match="backwards"):
        read(path, 1)


def test_crossings_tell_rise_from_fall():
    time, value = clock(toggles([300e-9, 700e-9, 300e-9, 700e-9]), 1.9e-6)
    rises = crossings(time, value, 0.9, "rise")
    falls = crossings(time, value, 0.9, "fall")
    assert np.allclose(rises, [20e-9, 1020e-9], atol=1e-12)
    assert np.allclose(falls, [320e-9, 1320e-9], atol=1e-12)
    with pytest.raises(ValueError):
        crossings(time, value, 0.9, "both")


@pytest.mark.parametrize("period", [1e-6, 0.5e-6])
def test_settled_frequency_known_answer(period):
    time, value = clock(toggles([period / 2] * 12), 6.5 * period)
    assert settled_frequency(time, value, 0.9) == pytest.approx(1 / period, rel=1e-6)


def test_settled_frequency_needs_enough_periods():
    time, value = clock(toggles([0.5e-6] * 3), 2e-6)
    with pytest.raises(MeasureError):
        settled_frequency(time, value, 0.9)


def resets_for(time, value):
    """C1 is held while the clock is high, C2 while it is low."""
    high = value > 0.9
    return np.where(high, 1.8, 0.0), np.where(high, 0.0, 1.8)


def test_alternation_passes_a_clean_run():
    time, value = clock(toggles([0.5e-6] * 8), 4.5e-6)
    reset1, reset2 = resets_for(time, value)
    assert check_alternation(time, value, reset1, reset2, 0.9) == 9


def test_alternation_catches_a_double_toggle():
    halves = [0.5e-6] * 3 + [3e-9, 3e-9] + [0.5e-6] * 4
    time, value = clock(toggles(halves), 4e-6)
    reset1, reset2 = resets_for(time, value)
    with pytest.raises(MeasureError, match="double toggle"):
        check_alternation(time, value, reset1, reset2, 0.9)


def test_alternation_catches_swapped_resets():
    time, value = clock(toggles([0.5e-6] * 8), 4.5e-6)
    reset1, reset2 = resets_for(time, value)
    with pytest.raises(MeasureError, match="resets"):
        check_alternation(time, value, reset2, reset1, 0.9)


def stopped_clock(stop=5.5e-6, end=8e-6):
    """A 1 MHz clock whose last edge comes at `stop`, in a run that ends at `end`."""
    return clock(toggles([0.5e-6] * round((stop - 0.5e-6) / 0.5e-6), start=0.5e-6), end)


def test_a_stopped_clock_has_no_settled_frequency():
    time, value = stopped_clock()
    with pytest.raises(CircuitError, match="stopped"):
        settled_frequency(time, value, 0.9)


def test_a_stopped_clock_fails_the_alternation_check():
    time, value = stopped_clock()
    reset1, reset2 = resets_for(time, value)
    with pytest.raises(CircuitError, match="stopped"):
        check_alternation(time, value, reset1, reset2, 0.9)


@pytest.mark.parametrize("halves", [
    [0.7e-6, 0.3e-6] * 4, [0.3e-6, 0.7e-6] * 4, [0.7e-6, 0.3e-6] * 4 + [0.7e-6], [0.3e-6, 0.7e-6] * 4 + [0.3e-6]])
@pytest.mark.parametrize("quiet, runs", [(0.74e-6, True), (0.76e-6, False)])
def test_running_allows_one_and_a_half_half_periods(halves, quiet, runs):
    # A 1 MHz clock with unequal halves, ending on a short or long half and on either edge, is allowed 0.75 us
    edges = toggles(halves, start=0.5e-6)
    time, value = clock(edges, edges[-1] + quiet)
    if runs:
        assert check_running(time, value, 0.9) == pytest.approx(edges[-1], abs=1e-12)
    else:
        with pytest.raises(CircuitError, match="stopped"):
            check_running(time, value, 0.9)


def test_running_takes_the_allowance_from_the_period():
    # A 2 MHz clock whose last edge is at 2.75 us is allowed 0.375 us
    edges = toggles([0.25e-6] * 9, start=0.5e-6)
    time, value = clock(edges, 2.75e-6 + 0.35e-6)
    assert check_running(time, value, 0.9) == pytest.approx(2.75e-6, abs=1e-12)
    time, value = clock(edges, 2.75e-6 + 0.4e-6)
    with pytest.raises(CircuitError, match="stopped"):
        check_running(time, value, 0.9)


def test_running_needs_a_full_period():
    time, value = clock(toggles([0.5e-6] * 2, start=7e-6), 8e-6)
    with pytest.raises(CircuitError, match="1 rising"):
        check_running(time, value, 0.9)
