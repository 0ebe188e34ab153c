import math

import numpy as np
import pytest

from hoiro.search import SearchError, error_percent, largest_error, pick_coarse, predict, walk

F0 = 0.7e6
CODES = np.arange(128)


def standin(code):
    """The trim law of the oscillator, code 0 lowest."""
    return F0 * (320 + code) / (447 - code)


def counted(law):
    calls = []

    def measure(code):
        calls.append(code)
        return law(code)

    return measure, calls


def nearest(target):
    return int(np.argmin(np.abs(standin(CODES) - target)))


STARTS = (0, 64, 127)


def test_exact_code_is_found_from_a_good_guess():
    measure, calls = counted(standin)
    code, frequency, tried = walk(measure, 76, standin(77))
    assert code == 77
    assert frequency == standin(77)
    assert calls[0] == 76
    assert [code for code, _ in tried] == calls
    assert len(calls) == len(set(calls)) <= 3


@pytest.mark.parametrize("start", STARTS)
@pytest.mark.parametrize("target", np.linspace(standin(0), standin(127), 101))
def test_every_target_gives_the_nearest_code_from_any_start(target, start):
    assert walk(standin, start, target).code == nearest(target)


@pytest.mark.parametrize("code", [1, 2, 4, 8, 16, 32, 63, 64, 65, 126])
def test_single_bits_and_carries(code):
    assert walk(standin, 64, standin(code)).code == code
    assert walk(standin, code, standin(code)).code == code


def test_targets_just_below_and_above_a_step():
    step = standin(51)
    assert walk(standin, 64, step * (1 - 1e-9)).code == 51
    assert walk(standin, 40, step * (1 + 1e-9)).code == 51
    middle = (standin(50) + standin(51)) / 2
    assert walk(standin, 64, middle * (1 - 1e-9)).code == 50
    assert walk(standin, 40, middle * (1 + 1e-9)).code == 51


@pytest.mark.parametrize("start", (30, 50))
@pytest.mark.parametrize("lower, upper, chosen", [(0.998e6, 1.004e6, 40), (0.996e6, 1.002e6, 41)])
def test_nearer_of_the_bracketing_codes_in_both_orders(lower, upper, chosen, start):
    def law(code):
        if code <= 40:
            return lower - (40 - code) * 1e3
        return upper + (code - 41) * 1e3

    found = walk(law, start, 1e6)
    assert found.code == chosen
    assert found.frequency == (lower if chosen == 40 else upper)
    assert {40, 41} <= {code for code, _ in found.tried}


def test_falling_frequency_is_refused():
    with pytest.raises(SearchError, match="does not rise"):
        walk(lambda code: standin(127 - code), 64, standin(30))


def test_flat_step_is_refused():
    with pytest.raises(SearchError, match="does not rise"):
        walk(lambda code: standin(min(code, 70)), 64, standin(100))


@pytest.mark.parametrize("start", STARTS)
def test_target_above_the_range(start):
    with pytest.raises(SearchError, match="above the trim range: code 127"):
        walk(standin, start, standin(127) * 1.001)
    assert walk(standin, start, standin(127)).code == 127


@pytest.mark.parametrize("start", STARTS)
def test_target_below_the_range(start):
    with pytest.raises(SearchError, match="below the trim range: code 0"):
        walk(standin, start, standin(0) * 0.999)
    assert walk(standin, start, standin(0)).code == 0


@pytest.mark.parametrize("bad", [math.nan, math.inf, 0.0, -1e6, None])
def test_missing_measurement_fails(bad):
    with pytest.raises(SearchError, match="gave no frequency"):
        walk(lambda code: bad if code == 98 else standin(code), 96, standin(100))


def test_start_outside_the_codes_fails():
    with pytest.raises(SearchError, match="outside 0 to 127"):
        walk(standin, 128, 1e6)


def test_failing_measurement_propagates():
    def law(code):
        raise RuntimeError("simulation failed")

    with pytest.raises(RuntimeError):
        walk(law, 64, 1e6)


@pytest.mark.parametrize("code", [0, 17, 64, 100, 127])
def test_prediction_from_a_scaled_law(code):
    scale = (320 + CODES) / (447 - CODES)
    assert predict(scale, 64, standin(64) * 1.03, standin(code) * 1.03) == code
    assert predict(scale * 5, 64, standin(64), standin(code)) == code


def test_prediction_refuses_a_bad_scale():
    with pytest.raises(SearchError):
        predict(np.r_[0.0, np.ones(127)], 64, 1e6, 1e6)
    with pytest.raises(SearchError):
        predict(np.ones(128), 64, -1e6, 1e6)


def test_error_percent_known_answers():
    assert error_percent(1.005e6) == pytest.approx(0.5)
    assert error_percent(0.99e6) == pytest.approx(1.0)
    assert error_percent(2e6, 1e6) == pytest.approx(100.0)
    for bad in (0.0, -1e6, math.nan):
        with pytest.raises(SearchError):
            error_percent(bad)


@pytest.mark.parametrize("frequencies", [{"cold": 0.99e6, "hot": 1.02e6}, {"hot": 1.02e6, "cold": 0.99e6}])
def test_largest_error_in_both_orders(frequencies):
    assert largest_error(frequencies) == ("hot", pytest.approx(2.0))
    flipped = {"cold": 0.97e6, "hot": 1.02e6}
    assert largest_error(dict(reversed(flipped.items()))) == ("cold", pytest.approx(3.0))


def test_largest_error_of_nothing_fails():
    with pytest.raises(SearchError):
        largest_error({})


def coarse_law(scale):
    """f at code 64 against coarse code, for timing capacitors of 6.6 + 1.0 n pF."""
    return lambda coarse: scale * 1e6 * 7.6 / (6.6 + 1.0 * coarse)


@pytest.mark.parametrize("scale, expected", [(1.0, 1), (1.2, 3), (1.08, 2), (0.92, 0), (0.8, 0), (1.6, 3)])
def test_coarse_pick_is_the_nearest(scale, expected):
    law = coarse_law(scale)
    measure, calls = counted(law)
    found = pick_coarse(measure)
    assert found.code == expected
    assert found.frequency == law(expected)
    assert calls[0] == 1
    assert 2 <= len(calls) <= 3
    nearest_code = min(range(4), key=lambda coarse: abs(law(coarse) - 1e6))
    assert found.code == nearest_code


def test_coarse_pick_breaks_a_near_tie_either_way():
    # 1.0 MHz lies between coarse 1 and 2, a little nearer each one in turn
    for above, below, expected in ((1.04e6, 0.95e6, 1), (1.06e6, 0.97e6, 2)):
        found = pick_coarse({0: 1.2e6, 1: above, 2: below, 3: 0.9e6}.get)
        assert found.code == expected


def test_coarse_pick_refuses_a_rising_frequency_and_a_missing_value():
    with pytest.raises(SearchError, match="does not fall"):
        pick_coarse({0: 0.8e6, 1: 0.9e6, 2: 1.1e6, 3: 1.2e6}.get)
    with pytest.raises(SearchError, match="no frequency"):
        pick_coarse({0: 1.2e6, 1: math.nan, 2: 0.9e6, 3: 0.8e6}.get)
    with pytest.raises(SearchError, match="no frequency"):
        pick_coarse({0: 1.2e6, 1: 1.1e6, 2: None, 3: 0.8e6}.get)
    with pytest.raises(SearchError, match="not one of"):
        pick_coarse(coarse_law(1.0), start=5)
