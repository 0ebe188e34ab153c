import numpy as np
import pytest

from hoiro import model
from hoiro.runner import SimulationError
from hoiro.waveform import CircuitError, MeasureError

VDD = 1.8
VTH = 0.29
STEP = 0.1e-9
DRIVES = (3.0e-6, 3.45e-6, 3.95e-6)


def edge(time, at, rising=True, width=0.2e-9):
    ramp = np.clip((time - at) / width + 0.5, 0, 1)
    return VDD * (ramp if rising else 1 - ramp)


def ramp(time, release, length, stop):
    """A ramp from 0 at `release` that reaches vth after `length`, reset at `stop`."""
    value = np.clip(time - release, 0, None) * VTH / length
    return np.where((time > release) & (time < stop), value, 0.0)


def ramps_file(path, ramp_a=480e-9, ramp_b=470e-9, comparator_a=10e-9, comparator_b=12e-9, logic_ab=1.4e-9,
               logic_ba=1.3e-9, trip_b1=3.42e-6, drives=DRIVES):
    """One opened-oscillator run with known ramps and delays."""
    first, second, third = drives
    release_b1 = first + 1.35e-9
    release_a = second + 0.1e-9 + logic_ba
    release_b2 = third + 0.1e-9 + logic_ab
    trip_a = release_a + ramp_a
    trip_b2 = release_b2 + ramp_b
    stop = trip_b2 + 200e-9
    time = np.arange(0, stop, STEP)
    drive = sum(edge(time, at + 0.1e-9) - edge(time, at + 20.3e-9) for at in drives)
    rst1 = VDD - edge(time, 0.021e-6) + edge(time, first + 1e-9) - edge(time, release_a)
    rst2 = edge(time, 0.0) - edge(time, release_b1) + edge(time, second + 1e-9) - edge(time, release_b2)
    ich1 = ramp(time, 0.021e-6, 1.2e-6, first) + ramp(time, release_a, ramp_a, third)
    ich2 = ramp(time, release_b1, trip_b1 - release_b1, second) + ramp(time, release_b2, ramp_b, stop + 1)
    output = (edge(time, trip_b1 + comparator_b) - edge(time, second + 1e-9) + edge(time, trip_a + comparator_a)
              - edge(time, third + 1e-9) + edge(time, trip_b2 + comparator_b))
    columns = [np.full_like(time, VDD), drive, rst1, rst2, ich1, ich2, np.full_like(time, VTH), output]
    rows = np.column_stack([array for column in columns for array in (time, column)])
    np.savetxt(path, rows, fmt="%.12e")
    return path


def test_edges_of_a_known_run(tmp_path):
    found = model.edges(ramps_file(tmp_path / "run.txt"), DRIVES)
    assert found.trip_b1 == pytest.approx(3.42e-6, abs=0.05e-9)
    assert found.trip_a == pytest.approx(DRIVES[1] + 0.1e-9 + 1.3e-9 + 480e-9, abs=0.05e-9)
    assert found.ramp_a == pytest.approx(480e-9, abs=0.05e-9)
    assert found.ramp_b == pytest.approx(470e-9, abs=0.05e-9)
    assert found.comparator_a == pytest.approx(10e-9, abs=0.05e-9)
    assert found.comparator_b == pytest.approx(12e-9, abs=0.05e-9)
    assert found.logic_ab == pytest.approx(1.4e-9, abs=0.05e-9)
    assert found.logic_ba == pytest.approx(1.3e-9, abs=0.05e-9)


def test_edges_keep_the_phases_apart(tmp_path):
    found = model.edges(ramps_file(tmp_path / "run.txt", ramp_a=470e-9, ramp_b=480e-9, comparator_a=12e-9,
                                   comparator_b=10e-9), DRIVES)
    assert found.ramp_a == pytest.approx(470e-9, abs=0.05e-9)
    assert found.ramp_b == pytest.approx(480e-9, abs=0.05e-9)
    assert found.comparator_a == pytest.approx(12e-9, abs=0.05e-9)
    assert found.comparator_b == pytest.approx(10e-9, abs=0.05e-9)


def test_a_drive_before_the_trip_fails(tmp_path):
    # the phase B pulse comes 20 ns before C1 reaches vth, so C1 never trips in phase A
    path = ramps_file(tmp_path / "run.txt", ramp_a=540e-9)
    with pytest.raises(CircuitError, match="trip of C1"):
        model.edges(path, DRIVES)


def test_a_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.edges(tmp_path / "none.txt", DRIVES)


def start_file(path, release=0.8e-6, length=0.5e-6, comparator=11e-9, trips=True, follows=True):
    """A pass 0 run: C1 released at `release` reaches vth after `length`, the comparator follows."""
    time = np.arange(0, release + 2 * length, STEP)
    trip = release + length
    rst1 = VDD - edge(time, release)
    ich1 = ramp(time, release, length if trips else 3 * length, 1.0)
    output = edge(time, trip + comparator) if follows else np.zeros_like(time)
    columns = [np.full_like(time, VDD), np.zeros_like(time), rst1, np.full_like(time, VDD), ich1,
               np.zeros_like(time), np.full_like(time, VTH), output]
    rows = np.column_stack([array for column in columns for array in (time, column)])
    np.savetxt(path, rows, fmt="%.12e")
    return path


def test_first_drive_follows_the_first_trip(tmp_path):
    start = model.start_trip(start_file(tmp_path / "run.txt"))
    assert start + model.EDGE / 2 == pytest.approx(0.8e-6 + 0.5e-6 + 11e-9, abs=0.05e-9)
    later = model.start_trip(start_file(tmp_path / "late.txt", release=0.9e-6, length=0.4e-6, comparator=22e-9))
    assert later + model.EDGE / 2 == pytest.approx(0.9e-6 + 0.4e-6 + 22e-9, abs=0.05e-9)


def test_a_start_without_a_trip_fails(tmp_path):
    with pytest.raises(CircuitError, match="does not reach vth"):
        model.start_trip(start_file(tmp_path / "run.txt", trips=False))
    with pytest.raises(CircuitError, match="does not follow"):
        model.start_trip(start_file(tmp_path / "quiet.txt", follows=False))
    with pytest.raises(MeasureError):
        model.start_trip(tmp_path / "none.txt")


def test_first_drives_start_at_the_first_trip():
    (first, second, third), stop = model.first_drives(1.3e-6, 450e-9)
    assert first == 1.3e-6
    assert second - first == pytest.approx(450e-9 * model.MARGIN + model.GAP)
    assert third - second == pytest.approx(450e-9 * model.MARGIN + model.GAP)
    assert stop > third + 450e-9


def test_later_drives_follow_the_comparator():
    found = model.Edges(3.42e-6, 3.91e-6, 480e-9, 470e-9, 10e-9, 12e-9, 1.4e-9, 1.3e-9)
    (first, second, third), stop = model.second_drives(3.0e-6, found)
    assert first == 3.0e-6
    # each pulse crosses half the supply when the comparator's output would, the one into phase B late
    assert second + model.EDGE / 2 == pytest.approx(3.42e-6 + 12e-9)
    assert third == pytest.approx(second + 1.3e-9 + 480e-9 * (1 + model.LATE) + 10e-9)
    assert stop > third + 470e-9
    refined = found._replace(trip_a=3.93e-6, comparator_a=20e-9)
    (first, second, third), stop = model.third_drives(3.0e-6, found, refined)
    assert first == 3.0e-6
    assert second + model.EDGE / 2 == pytest.approx(3.42e-6 + 12e-9)
    assert third + model.EDGE / 2 == pytest.approx(3.93e-6 + 10e-9)
    assert stop > third + 470e-9


LOG = """model at 1.800 V, 27.0 C
{rows}
calibration coarse 1 code 59 fail 0 frequency_hz 997513.991640 at 4901365 ns
bench done
/work/benches/hoiro_model_tb.sv:72: $finish called at 4901365395954 (1fs)
"""


def model_rows(law=lambda coarse, code: 1e6 * (285 + code) / (412 - code) * (1 - 0.1 * coarse), skip=None):
    rows = []
    for coarse in range(4):
        for code in range(128):
            if (coarse, code) != skip:
                rows.append(f"model coarse {coarse} code {code} frequency_hz {law(coarse, code):.6f}")
    return "\n".join(rows)


def test_model_log_known_answer():
    found = model.parse_model(LOG.format(rows=model_rows()))
    assert (found.coarse, found.code, found.fail) == (1, 59, 0)
    assert found.frequency == pytest.approx(997513.99164)
    assert found.frequencies[(2, 10)] == pytest.approx(1e6 * 295 / 402 * 0.8)


def test_model_log_with_a_missing_code_fails():
    with pytest.raises(MeasureError, match="coarse 2, code 7"):
        model.parse_model(LOG.format(rows=model_rows(skip=(2, 7))))


def test_model_log_with_a_garbled_line_fails():
    with pytest.raises(MeasureError, match="not understood"):
        model.parse_model(LOG.format(rows=model_rows() + "\nmodel coarse 1 code x frequency_hz 3"))


def test_model_log_without_its_end_fails():
    with pytest.raises(MeasureError, match="bench done"):
        model.parse_model(LOG.format(rows=model_rows()).replace("bench done\n", ""))


def test_model_log_without_a_calibration_is_a_circuit_failure():
    text = LOG.format(rows=model_rows()).replace("calibration coarse 1 code 59 fail 0 frequency_hz 997513.991640 at 4901365 ns",
                                                  "calibration did not end within 20000000 ns")
    with pytest.raises(CircuitError):
        model.parse_model(text)


def test_model_log_with_a_negative_frequency_fails():
    with pytest.raises(MeasureError, match="positive"):
        model.parse_model(LOG.format(rows=model_rows(law=lambda coarse, code: -1.0 if code == 5 else 1e6)))


def test_largest_step_either_way():
    rising = {(0, code): 1e6 * (1.005 ** code) for code in range(128)}
    rising[(0, 40)] = rising[(0, 39)] * 1.012
    for code in range(41, 128):
        rising[(0, code)] = rising[(0, 40)] * 1.005 ** (code - 40)
    assert model.largest_step(rising, 0) == pytest.approx(1.2, abs=1e-6)
    falling = {(0, code): 1e6 * (0.995 ** code) for code in range(128)}
    falling[(0, 90)] = falling[(0, 89)] * 0.988
    for code in range(91, 128):
        falling[(0, code)] = falling[(0, 90)] * 0.995 ** (code - 90)
    assert model.largest_step(falling, 0) == pytest.approx(1.2, abs=1e-6)


def test_reference_sweep_rejects_a_short_sweep(tmp_path):
    rows = np.column_stack([np.arange(100.0), np.full(100, 3e-6), np.arange(100.0), np.full(100, 0.29),
                            np.arange(100.0), np.full(100, 0.07)])
    np.savetxt(tmp_path / "sweep.txt", rows)
    with pytest.raises(MeasureError, match="codes 0 to 127"):
        model.reference_sweep(tmp_path)


def test_parameters_reproduce_the_block_ramps(tmp_path):
    codes = np.arange(128.0)
    current = 3e-6 * (285 + codes) / (412 - codes) / (349 / 348)
    threshold = np.full(128, 0.29)
    vi = 0.07 * (1 + codes / 500)

    class Corner:
        vdd, temp = 1.8, 27.0

    corner = [model.Point(code, coarse, 1.8, 27.0) for code, coarse in model.CORNER_POINTS]
    found = {}
    for point in corner:
        capacitance = (6.9e-12 + point.coarse * 1e-12) * (1 + 0.001 * (point.code - 64) / 64)
        length = capacitance * threshold[point.code] / current[point.code]
        found[point] = model.Edges(0.0, 0.0, length * 1.01, length * 0.99, 10e-9, 12e-9, 1.4e-9, 1.3e-9)
    for vdd in model.GRID_VDD:
        for temp in model.GRID_TEMPERATURE:
            point = model.Point(64, 1, vdd, temp)
            if point not in found:
                reference = found[model.Point(64, 1, 1.8, 27.0)]
                found[point] = reference._replace(ramp_a=reference.ramp_a * 1.02, comparator_a=11e-9)
    text = model.parameters(Corner, current, threshold, vi, found, corner)
    words = text.split()
    ceff = [float(value) for value in words[words.index("ceff") + 1:words.index("ceff") + 5]]
    assert ceff == pytest.approx([6.9e-12, 7.9e-12, 8.9e-12, 9.9e-12], rel=1e-6)
    row = words.index("reference") + 1 + 3 * 64
    assert float(words[row]) == 64
    assert float(words[row + 1]) == pytest.approx(vi[64] / current[64])
    assert float(words[row + 2]) == pytest.approx(0.29 / vi[64])
    delay_a = [float(value) for value in words[words.index("delay_a") + 1:words.index("delay_a") + 5]]
    assert delay_a == pytest.approx([11.4e-9] * 4)
    delay_b_code = [float(value) for value in words[words.index("delay_b_code") + 1:words.index("delay_b_code") + 4]]
    assert delay_b_code == pytest.approx([0.0, 0.0, 0.0], abs=1e-18)
    grid = [float(value) for value in words[words.index("grid") + 1:words.index("end")]]
    assert grid[4 * 3:4 * 3 + 3] == [1.0, 1.0, 1.0]
    assert grid[0] == pytest.approx((1.01 * 1.02 + 0.99) / 2)
    assert grid[1] == pytest.approx(12.4 / 11.4)
    assert grid[2] == pytest.approx(1.0)


def test_far_temperature_is_the_farther_end():
    assert model.far_temperature(27.0) == 125.0
    assert model.far_temperature(-40.0) == 125.0
    assert model.far_temperature(125.0) == -40.0
    assert model.far_temperature(100.0) == -40.0


def test_held_frequency_needs_its_point():
    found = model.parse_model(LOG.format(rows=model_rows()).replace(
        "bench done", "hold vdd 1.800 temperature 125.0 frequency_hz 990000.0\nbench done"))
    assert model.held_frequency(found, 1.8, 125.0) == pytest.approx(990000.0)
    with pytest.raises(MeasureError):
        model.held_frequency(found, 1.8, -40.0)


def test_ramp_log_needs_every_temperature(tmp_path):
    log = tmp_path / "ramps.log"
    text = "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    model.check_temperatures(text, {-40.0, 27.0}, log)
    with pytest.raises(SimulationError, match="no analysis ran at 125 C"):
        model.check_temperatures(text, {-40.0, 27.0, 125.0}, log)
    with pytest.raises(SimulationError, match="an analysis ran at 27 C"):
        model.check_temperatures(text, {-40.0}, log)
    with pytest.raises(SimulationError, match="Timestep too small"):
        model.check_temperatures(text + "doAnalyses: TRAN:  Timestep too small; time = 1e-6\n", {-40.0, 27.0}, log)
