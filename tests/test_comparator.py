import numpy as np
import pytest

from hoiro import comparator
from hoiro.waveform import CircuitError, MeasureError

CASES = __import__("pathlib").Path(__file__).parent / "cases"

# the bench's timing: C1 released at 100 ns, swap at 1.3 us, sb at 1.303 us, C2 released at 1.4 us
RELEASE_A = 100e-9
SWAP = 1.3e-6
CLOSE = 1.303e-6
RELEASE_B = 1.4e-6
STOP = 2.6e-6
STEP = 0.25e-9
SLOPE = 0.59e6


def edge(time, at, high, rising=True, width=1e-9):
    """A linear edge of `width` seconds centred on `at`."""
    ramp = np.clip((time - at) / width + 0.5, 0, 1)
    return high * (ramp if rising else 1 - ramp)


def ramp(time, release, stop=None):
    value = np.clip(time - release, 0, None) * SLOPE
    if stop is not None:
        value = np.where(time < stop, value, 0.0)
    return value


def delay_file(path, supply, td_a, td_b):
    """A delay run with the output edges td_a and td_b after each ramp crosses vth."""
    time = np.arange(0, STOP, STEP)
    threshold = 0.16 * supply
    cross_a = RELEASE_A + threshold / SLOPE
    cross_b = RELEASE_B + threshold / SLOPE
    output = edge(time, cross_a + td_a, supply) - edge(time, SWAP + 1e-9, supply) + edge(time, cross_b + td_b, supply)
    columns = [
        np.full_like(time, supply),
        edge(time, SWAP, supply, rising=False),
        edge(time, CLOSE, supply),
        ramp(time, RELEASE_A, CLOSE),
        ramp(time, RELEASE_B),
        np.full_like(time, threshold),
        output,
    ]
    rows = np.column_stack([array for column in columns for array in (time, column)])
    np.savetxt(path, rows, fmt="%.10e")
    return path


def delay_run(folder, delays):
    """Write one file for each supply from {supply: (td_a, td_b)}."""
    for supply, (td_a, td_b) in delays.items():
        delay_file(folder / f"delay_v{comparator.label(supply)}.txt", supply, td_a, td_b)
    return folder


def tail_file(path, supply=1.8, trip=2.35e-3, slope=2.0, base=1.3):
    """An offset sweep whose output rises at `trip`, with cs = base + slope * offset."""
    offset = np.round(np.arange(-50e-3, 50e-3 + 1e-7, 0.1e-3), 7)
    output = supply * np.clip((offset - trip) / 0.2e-3 + 0.5, 0, 1)
    columns = [np.full_like(offset, supply), base + slope * offset, output, np.full_like(offset, 0.16 * supply)]
    rows = np.column_stack([array for column in columns for array in (offset, column)])
    np.savetxt(path, rows, fmt="%.10e")
    return path


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


STEADY = {1.62: (3e-9, 12e-9), 1.80: (3e-9, 12e-9), 1.98: (3e-9, 12e-9)}


def test_delays_of_known_edges(tmp_path, capsys):
    print("checking the delays of edges placed 3 ns and 12 ns after the ramps cross vth")
    delay_run(tmp_path, STEADY)
    assert comparator.main(["delay", "--dir", str(tmp_path), "--vdd", "1.8"]) == 0
    found = figures(capsys.readouterr().out)
    for name in ("162", "180", "198"):
        assert found[f"td_a_{name}_ns"] == pytest.approx(3.0, abs=1e-3)
        assert found[f"td_b_{name}_ns"] == pytest.approx(12.0, abs=1e-3)
    assert found["delay_sum_ns"] == pytest.approx(15.0, abs=1e-3)
    assert found["delay_shift_ns"] == pytest.approx(0.0, abs=1e-3)


def test_early_phase_gives_a_negative_delay(tmp_path, capsys):
    print("checking that an edge before the crossing counts as negative and the sum stays right")
    delay_run(tmp_path, {supply: (-4e-9, 20e-9) for supply in comparator.SUPPLIES})
    assert comparator.main(["delay", "--dir", str(tmp_path), "--vdd", "1.62"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["td_a_162_ns"] == pytest.approx(-4.0, abs=1e-3)
    assert found["td_b_162_ns"] == pytest.approx(20.0, abs=1e-3)
    assert found["delay_sum_ns"] == pytest.approx(16.0, abs=1e-3)


@pytest.mark.parametrize(
    "sums, shift",
    [
        ({1.62: 17e-9, 1.80: 15.5e-9, 1.98: 14.5e-9}, 2.5),
        ({1.62: 14.5e-9, 1.80: 15.5e-9, 1.98: 17e-9}, 2.5),
        ({1.62: 15e-9, 1.80: 16.2e-9, 1.98: 15.5e-9}, 1.2),
    ],
)
def test_shift_over_supplies_in_any_order(tmp_path, capsys, sums, shift):
    print(f"checking the shift of delay sums {sorted(sums.values())}")
    delay_run(tmp_path, {supply: (2e-9, total - 2e-9) for supply, total in sums.items()})
    for vdd, total in sums.items():
        assert comparator.main(["delay", "--dir", str(tmp_path), "--vdd", str(vdd)]) == 0
        found = figures(capsys.readouterr().out)
        assert found["delay_shift_ns"] == pytest.approx(shift, abs=1e-3)
        assert found["delay_sum_ns"] == pytest.approx(total * 1e9, abs=1e-3)


def test_corner_supply_from_the_environment(tmp_path, capsys, monkeypatch):
    delay_run(tmp_path, {1.62: (3e-9, 14e-9), 1.80: (3e-9, 12e-9), 1.98: (3e-9, 11e-9)})
    monkeypatch.setenv("SIGNOFF_VDD", "1.98")
    assert comparator.main(["delay", "--dir", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out)["delay_sum_ns"] == pytest.approx(14.0, abs=1e-3)


def test_missing_corner_supply_fails(tmp_path, capsys, monkeypatch):
    delay_run(tmp_path, STEADY)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert comparator.main(["delay", "--dir", str(tmp_path)]) != 0
    assert "no corner supply" in capsys.readouterr().err


def test_corner_supply_outside_the_bench_fails(tmp_path):
    delay_run(tmp_path, STEADY)
    with pytest.raises(MeasureError, match="not one of the bench's supplies"):
        comparator.delay(tmp_path, 1.7)


def test_missing_delay_file_fails(tmp_path, capsys):
    delay_run(tmp_path, STEADY)
    (tmp_path / "delay_v198.txt").unlink()
    assert comparator.main(["delay", "--dir", str(tmp_path), "--vdd", "1.8"]) != 0
    assert "delay_v198.txt: no such waveform file" in capsys.readouterr().err


def test_garbled_delay_file_fails(tmp_path, capsys):
    delay_run(tmp_path, STEADY)
    (tmp_path / "delay_v180.txt").write_text((CASES / "garbled_comparator_delay.txt").read_text())
    assert comparator.main(["delay", "--dir", str(tmp_path), "--vdd", "1.8"]) != 0
    assert "not a row of numbers" in capsys.readouterr().err


def test_short_row_fails(tmp_path, capsys):
    delay_run(tmp_path, STEADY)
    lines = (tmp_path / "delay_v162.txt").read_text().splitlines()
    lines[100] = " ".join(lines[100].split()[:12])
    (tmp_path / "delay_v162.txt").write_text("\n".join(lines) + "\n")
    assert comparator.main(["delay", "--dir", str(tmp_path), "--vdd", "1.8"]) != 0
    assert "12 numbers, expected 14" in capsys.readouterr().err


def test_file_at_the_wrong_supply_fails(tmp_path):
    delay_run(tmp_path, STEADY)
    delay_file(tmp_path / "delay_v198.txt", 1.80, 3e-9, 12e-9)
    with pytest.raises(MeasureError, match="not 1.98 V"):
        comparator.delay(tmp_path, 1.8)


def test_glitch_in_a_phase_fails(tmp_path):
    print("checking that a second rising output edge in phase A fails")
    delay_run(tmp_path, STEADY)
    path = tmp_path / "delay_v180.txt"
    data = np.loadtxt(path)
    time = data[:, 0]
    data[:, 13] += edge(time, 300e-9, 1.8) - edge(time, 310e-9, 1.8)
    np.savetxt(path, data, fmt="%.10e")
    with pytest.raises(CircuitError, match="phase A: 2 rising output edges"):
        comparator.delay(tmp_path, 1.8)


def test_output_that_never_rises_in_phase_b_gives_no_value(tmp_path, capsys):
    delay_run(tmp_path, STEADY)
    path = tmp_path / "delay_v162.txt"
    data = np.loadtxt(path)
    data[data[:, 0] > CLOSE, 13] = 0.0
    np.savetxt(path, data, fmt="%.10e")
    assert comparator.main(["delay", "--dir", str(tmp_path), "--vdd", "1.8"]) == 0
    output = capsys.readouterr().out
    assert "phase B: 0 rising output edges" in output
    assert "delay_shift_ns = nan" in output


def test_negative_delay_sum_fails(tmp_path):
    delay_run(tmp_path, {supply: (-9e-9, 5e-9) for supply in comparator.SUPPLIES})
    with pytest.raises(CircuitError, match="is not positive"):
        comparator.delay(tmp_path, 1.8)


def test_tail_at_a_known_trip(tmp_path, capsys):
    print("checking the tail voltage where the output trips at +2.35 mV")
    tail_file(tmp_path / "tail.txt")
    assert comparator.main(["tail", "--dir", str(tmp_path), "--vdd", "1.8"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["trip_offset_mv"] == pytest.approx(2.35, abs=1e-3)
    assert found["common_source_v"] == pytest.approx(1.3047, abs=1e-4)
    assert found["tail_vsd_v"] == pytest.approx(0.4953, abs=1e-4)


def test_tail_follows_the_trip_not_the_middle_of_the_sweep(tmp_path, capsys):
    tail_file(tmp_path / "tail.txt", supply=1.62, trip=-20e-3, slope=4.0, base=1.4)
    assert comparator.main(["tail", "--dir", str(tmp_path), "--vdd", "1.62"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["tail_vsd_v"] == pytest.approx(1.62 - (1.4 - 0.08), abs=1e-4)


def test_tail_at_the_wrong_supply_fails(tmp_path, capsys):
    tail_file(tmp_path / "tail.txt", supply=1.8)
    assert comparator.main(["tail", "--dir", str(tmp_path), "--vdd", "1.62"]) != 0
    assert "not 1.62 V" in capsys.readouterr().err


def test_tail_without_a_trip_gives_no_value(tmp_path, capsys):
    tail_file(tmp_path / "tail.txt", trip=80e-3)
    assert comparator.main(["tail", "--dir", str(tmp_path), "--vdd", "1.8"]) == 0
    output = capsys.readouterr().out
    assert "trips 0 times" in output
    assert "tail_vsd_v = nan" in output


def test_missing_tail_file_fails(tmp_path, capsys):
    assert comparator.main(["tail", "--dir", str(tmp_path), "--vdd", "1.8"]) != 0
    assert "tail.txt: no such waveform file" in capsys.readouterr().err


def test_garbled_tail_file_fails(tmp_path, capsys):
    (tmp_path / "tail.txt").write_text((CASES / "garbled_comparator_tail.txt").read_text())
    assert comparator.main(["tail", "--dir", str(tmp_path), "--vdd", "1.8"]) != 0
    assert "not a row of numbers" in capsys.readouterr().err


def test_sweep_that_stalls_fails(tmp_path):
    path = tail_file(tmp_path / "tail.txt")
    data = np.loadtxt(path)
    data[10, 0::2] = data[9, 0::2]
    np.savetxt(path, data, fmt="%.10e")
    with pytest.raises(MeasureError, match="does not rise"):
        comparator.tail(tmp_path, 1.8)
