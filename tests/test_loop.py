import numpy as np
import pytest

from hoiro.loop import combine, main, margins, read_response
from hoiro.waveform import MeasureError

CASES = __import__("pathlib").Path(__file__).parent / "cases"

# the bench's sweep, 1 Hz to 20 GHz at 50 points a decade
FREQUENCY = np.logspace(0, np.log10(20e9), int(round(50 * np.log10(20e9))) + 1)

# test signals at the injection point, not exactly 1 so that the divisions are exercised
INJECT = 0.98 * np.exp(0.01j)
LOAD_CURRENT = 0.31 * np.exp(-0.2j)


def poles(gain, *corners):
    """Loop gain A0 / ((1 + s/p1)(1 + s/p2)...) with each pole given in Hz."""
    response = np.full(FREQUENCY.shape, complex(gain))
    for corner in corners:
        response = response / (1 + 1j * FREQUENCY / corner)
    return response


# the follower's 2 kohm against the input pair's 1.7 pF gate, Zs/Zl = s Rs Cg
GATE_LOAD = 2j * np.pi * FREQUENCY * 2e3 * 1.7e-12


def injections(loop_gain, load=GATE_LOAD):
    """Voltage and current injection ratios Tv and Ti of a loop gain T with Zs/Zl = load."""
    return loop_gain * (1 + load) + load, loop_gain * (1 + 1 / load) + 1 / load


def write_injections(voltage_path, current_path, loop_gain, load=GATE_LOAD):
    """Write v(rs), v(inject) and i(vinject), i(vgate) in the ngspice wrdata layout of two complex vectors."""
    voltage_gain, current_gain = injections(loop_gain, load)
    for path, first, second in ((voltage_path, -voltage_gain * INJECT, INJECT),
                                (current_path, current_gain * LOAD_CURRENT, LOAD_CURRENT)):
        second = np.broadcast_to(second, first.shape)
        rows = np.column_stack([FREQUENCY, first.real, first.imag, FREQUENCY, second.real, second.imag])
        np.savetxt(path, rows, fmt="%.10e")
    return voltage_path, current_path


def write_op(path, vi=0.0915, rs=0.0914):
    """Write the operating point vi, rs and sense as wrdata writes a real op result."""
    np.savetxt(path, [[1.8, vi, 1.8, rs, 1.8, rs]], fmt="%.10e")
    return path


def write_run(folder, code0, code127, phase_b=None):
    """Write both phases, phase B the same as phase A unless its two loop gains are given."""
    phase_b = phase_b or (code0, code127)
    for tag, loops in (("", (code0, code127)), ("_phase_b", phase_b)):
        for code, loop_gain in zip((0, 127), loops):
            write_injections(folder / f"loop_code{code}{tag}.txt", folder / f"loop_current_code{code}{tag}.txt", loop_gain)
            write_op(folder / f"loop_op_code{code}{tag}.txt")
    return folder


def figures(text):
    """Name = value lines of the script's output."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


# two poles, 1 kHz and 1 MHz, with A0 set so that |T| is exactly 1 at 1 MHz:
# A0 = sqrt(1 + 1000^2) sqrt(2), and the phase there is -atan(1000) - 45 deg,
# so the phase margin is 45.0573 deg and the phase never reaches -180 deg
TWO_POLE = dict(loop_gain=poles(np.hypot(1, 1000) * np.sqrt(2), 1e3, 1e6), ugf=1e6, pm=45.0573)

# three poles, 10 kHz and twice 10 MHz, A0 = 100 (1 MHz gain-bandwidth):
# near 1 MHz the phase is -90 + 0.58 - 2 atan(0.099) = -100.73 deg, and the phase reaches
# -180 deg just above 10 MHz, where |T| is close to 1e6 / 1e7 / 2, about 26.0 dB down
THREE_POLE = dict(loop_gain=poles(100, 1e4, 1e7, 1e7), ugf=0.990239e6, pm=79.268, f180=10.00999e6, gm=26.038)

# the same with the pole pair at 5 MHz, so both margins are worse
THREE_POLE_NEAR = dict(loop_gain=poles(100, 1e4, 5e6, 5e6), ugf=0.964101e6, pm=68.767, f180=5.00999e6, gm=20.035)

# a pole near unity gain and one far above it, so a worse phase margin but a far better gain margin
POLE_NEAR_UNITY = dict(loop_gain=poles(100, 1e4, 1.5e6, 1e9), ugf=0.865979e6, pm=60.613, f180=38.8589e6, gm=60.071)


@pytest.mark.parametrize("case", [TWO_POLE, THREE_POLE, THREE_POLE_NEAR, POLE_NEAR_UNITY])
def test_margins_of_known_loops(case):
    found = margins(FREQUENCY, case["loop_gain"])
    assert found["dc_gain_db"] == pytest.approx(20 * np.log10(abs(case["loop_gain"][0])), abs=1e-3)
    assert found["ugf_hz"] == pytest.approx(case["ugf"], rel=2e-3)
    assert found["pm_deg"] == pytest.approx(case["pm"], abs=0.1)
    if "gm" in case:
        assert not found["bound"]
        assert found["f180_hz"] == pytest.approx(case["f180"], rel=5e-3)
        assert found["gm_db"] == pytest.approx(case["gm"], abs=0.05)


def test_two_pole_gain_margin_is_a_bound():
    # the phase only approaches -180 deg, so the figure is the least -20 log |T| above unity gain,
    # which lies one grid step above the unity-gain frequency
    found = margins(FREQUENCY, TWO_POLE["loop_gain"])
    assert found["bound"]
    assert 0 < found["gm_db"] < 0.5


def test_frequency_scale_error_is_caught():
    # poles written in rad/s instead of Hz move the unity-gain frequency and the margins
    wrong = poles(100, 1e4 / (2 * np.pi), 1e7 / (2 * np.pi), 1e7 / (2 * np.pi))
    found = margins(FREQUENCY, wrong)
    assert abs(found["ugf_hz"] - THREE_POLE["ugf"]) > 0.2 * THREE_POLE["ugf"]


def test_bench_files_round_trip(tmp_path):
    paths = write_injections(tmp_path / "loop_code0.txt", tmp_path / "loop_current_code0.txt", THREE_POLE["loop_gain"])
    frequency, loop_gain = read_response(*paths)
    assert np.allclose(frequency, FREQUENCY)
    assert np.allclose(loop_gain, THREE_POLE["loop_gain"], rtol=1e-8)


def test_double_injection_of_known_numbers():
    # T = 10 with Zs/Zl = 0.5 gives Tv = 15.5 and Ti = 32, so (496 - 1) / 49.5 = 10
    assert combine(np.array([15.5]), np.array([32.0]))[0] == pytest.approx(10.0, rel=1e-12)

    # a doubled or reversed current ratio gives 12.16 or 34.28 in its place
    assert combine(np.array([15.5]), np.array([64.0]))[0] == pytest.approx(991 / 81.5, rel=1e-12)
    assert combine(np.array([15.5]), np.array([-32.0]))[0] == pytest.approx(497 / 14.5, rel=1e-12)


@pytest.mark.parametrize("case", [THREE_POLE, THREE_POLE_NEAR, POLE_NEAR_UNITY])
def test_double_injection_recovers_a_loaded_loop(case):
    print("checking that the gate load leaves the recovered margins unchanged")
    voltage_gain, current_gain = injections(case["loop_gain"])
    found = margins(FREQUENCY, combine(voltage_gain, current_gain))
    assert found["pm_deg"] == pytest.approx(case["pm"], abs=0.1)
    assert found["gm_db"] == pytest.approx(case["gm"], abs=0.05)

    # the voltage ratio alone carries the load and misses the gain margin
    alone = margins(FREQUENCY, voltage_gain)
    assert abs(alone["gm_db"] - case["gm"]) > 1.0


def test_double_injection_catches_a_doubled_or_reversed_current():
    voltage_gain, current_gain = injections(THREE_POLE["loop_gain"])
    for wrong in (2 * current_gain, -current_gain, 1 / current_gain):
        recovered = combine(voltage_gain, wrong)
        assert np.max(np.abs(recovered / THREE_POLE["loop_gain"] - 1)) > 0.1


def test_swapped_current_columns_fail_the_known_answer(tmp_path, capsys):
    print("checking that i(vinject) and i(vgate) in swapped columns do not give the known margins")
    write_run(tmp_path, THREE_POLE["loop_gain"], THREE_POLE["loop_gain"])
    for path in tmp_path.glob("loop_current_code*.txt"):
        data = np.loadtxt(path)
        np.savetxt(path, data[:, [3, 4, 5, 0, 1, 2]], fmt="%.10e")
    status = main(["--dir", str(tmp_path)])
    output = capsys.readouterr().out
    assert status != 0 or abs(figures(output)["phase_margin_deg"] - THREE_POLE["pm"]) > 1.0


def test_positive_feedback_fails():
    print("checking that a loop gain of the wrong sign fails")
    with pytest.raises(MeasureError, match="not negative"):
        margins(FREQUENCY, -THREE_POLE["loop_gain"])


def test_script_prints_worst_margins(tmp_path, capsys):
    print("checking the worst margins with code 0 worse, then code 127 worse")
    for worse, better in ((0, 127), (127, 0)):
        folder = tmp_path / f"worse{worse}"
        folder.mkdir()
        loops = {worse: THREE_POLE_NEAR["loop_gain"], better: THREE_POLE["loop_gain"]}
        write_run(folder, loops[0], loops[127])
        assert main(["--dir", str(folder)]) == 0
        found = figures(capsys.readouterr().out)
        assert found["phase_margin_deg"] == pytest.approx(THREE_POLE_NEAR["pm"], abs=0.1)
        assert found["gain_margin_db"] == pytest.approx(THREE_POLE_NEAR["gm"], abs=0.05)
        assert found[f"pm_code{worse}_deg"] == pytest.approx(THREE_POLE_NEAR["pm"], abs=0.1)
        assert found[f"pm_code{better}_deg"] == pytest.approx(THREE_POLE["pm"], abs=0.1)
        assert found[f"ugf_code{better}_mhz"] == pytest.approx(THREE_POLE["ugf"] / 1e6, rel=2e-3)


def test_script_takes_each_worst_margin_on_its_own(tmp_path, capsys):
    print("checking that the worst phase and gain margins may come from different codes")
    write_run(tmp_path, POLE_NEAR_UNITY["loop_gain"], THREE_POLE["loop_gain"])
    assert main(["--dir", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["phase_margin_deg"] == pytest.approx(POLE_NEAR_UNITY["pm"], abs=0.1)
    assert found["gain_margin_db"] == pytest.approx(THREE_POLE["gm"], abs=0.05)


def test_script_says_when_gain_margin_is_a_bound(tmp_path, capsys):
    write_run(tmp_path, TWO_POLE["loop_gain"], THREE_POLE["loop_gain"])
    assert main(["--dir", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert "lower bound" in output
    assert "f180_code0_mhz" not in figures(output)
    assert figures(output)["gain_margin_db"] < 0.5


def test_missing_file_fails(tmp_path, capsys):
    write_run(tmp_path, THREE_POLE["loop_gain"], THREE_POLE["loop_gain"])
    (tmp_path / "loop_code127.txt").unlink()
    assert main(["--dir", str(tmp_path)]) != 0
    assert "loop_code127.txt: no such file" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    write_run(tmp_path, THREE_POLE["loop_gain"], THREE_POLE["loop_gain"])
    (tmp_path / "loop_code0.txt").write_text((CASES / "garbled_loop_ac.txt").read_text())
    assert main(["--dir", str(tmp_path)]) != 0
    assert "not a row of numbers" in capsys.readouterr().err


def test_short_row_fails(tmp_path, capsys):
    write_run(tmp_path, THREE_POLE["loop_gain"], THREE_POLE["loop_gain"])
    lines = (tmp_path / "loop_code127.txt").read_text().splitlines()
    lines[40] = " ".join(lines[40].split()[:4])
    (tmp_path / "loop_code127.txt").write_text("\n".join(lines) + "\n")
    assert main(["--dir", str(tmp_path)]) != 0
    assert "4 numbers, expected 6" in capsys.readouterr().err


def test_loop_that_never_reaches_unity_fails(tmp_path, capsys):
    write_run(tmp_path, THREE_POLE["loop_gain"], poles(1e4, 1e12))
    assert main(["--dir", str(tmp_path)]) != 0
    assert "never falls to unity" in capsys.readouterr().err


def test_low_dc_gain_fails(tmp_path, capsys):
    write_run(tmp_path, poles(8, 1e5, 1e7, 1e7), THREE_POLE["loop_gain"])
    assert main(["--dir", str(tmp_path)]) != 0
    assert "under 20 dB" in capsys.readouterr().err


def test_converter_that_does_not_regulate_fails(tmp_path, capsys):
    write_run(tmp_path, THREE_POLE["loop_gain"], THREE_POLE["loop_gain"])
    write_op(tmp_path / "loop_op_code127.txt", vi=0.125, rs=0.140)
    assert main(["--dir", str(tmp_path)]) != 0
    assert "does not regulate" in capsys.readouterr().err


def test_script_takes_worst_margins_over_both_phases(tmp_path, capsys):
    print("checking that a worse loop in phase B sets the worst margins")
    write_run(tmp_path, THREE_POLE["loop_gain"], THREE_POLE["loop_gain"],
              phase_b=(THREE_POLE["loop_gain"], THREE_POLE_NEAR["loop_gain"]))
    assert main(["--dir", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["pm_code127_deg"] == pytest.approx(THREE_POLE["pm"], abs=0.1)
    assert found["pm_code127_phase_b_deg"] == pytest.approx(THREE_POLE_NEAR["pm"], abs=0.1)
    assert found["phase_margin_deg"] == pytest.approx(THREE_POLE_NEAR["pm"], abs=0.1)
    assert found["gain_margin_db"] == pytest.approx(THREE_POLE_NEAR["gm"], abs=0.05)


def test_missing_phase_b_fails(tmp_path, capsys):
    write_run(tmp_path, THREE_POLE["loop_gain"], THREE_POLE["loop_gain"])
    (tmp_path / "loop_code0_phase_b.txt").unlink()
    assert main(["--dir", str(tmp_path)]) != 0
    assert "loop_code0_phase_b.txt: no such file" in capsys.readouterr().err


def test_converter_that_does_not_regulate_in_phase_b_fails(tmp_path, capsys):
    write_run(tmp_path, THREE_POLE["loop_gain"], THREE_POLE["loop_gain"])
    write_op(tmp_path / "loop_op_code127_phase_b.txt", vi=0.125, rs=0.119)
    assert main(["--dir", str(tmp_path)]) != 0
    assert "phase b: rs is -6.00 mV from vi" in capsys.readouterr().err


def test_missing_current_injection_fails(tmp_path, capsys):
    write_run(tmp_path, THREE_POLE["loop_gain"], THREE_POLE["loop_gain"])
    (tmp_path / "loop_current_code127_phase_b.txt").unlink()
    assert main(["--dir", str(tmp_path)]) != 0
    assert "loop_current_code127_phase_b.txt: no such file" in capsys.readouterr().err


def test_garbled_current_injection_fails(tmp_path, capsys):
    write_run(tmp_path, THREE_POLE["loop_gain"], THREE_POLE["loop_gain"])
    (tmp_path / "loop_current_code0.txt").write_text((CASES / "garbled_loop_ac.txt").read_text())
    assert main(["--dir", str(tmp_path)]) != 0
    assert "not a row of numbers" in capsys.readouterr().err


def test_current_injection_on_other_frequencies_fails(tmp_path, capsys):
    write_run(tmp_path, THREE_POLE["loop_gain"], THREE_POLE["loop_gain"])
    path = tmp_path / "loop_current_code0.txt"
    data = np.loadtxt(path)[::2]
    np.savetxt(path, data, fmt="%.10e")
    assert main(["--dir", str(tmp_path)]) != 0
    assert "the frequencies differ" in capsys.readouterr().err


def test_current_that_never_reaches_the_gate_fails(tmp_path, capsys):
    write_run(tmp_path, THREE_POLE["loop_gain"], THREE_POLE["loop_gain"])
    path = tmp_path / "loop_current_code127.txt"
    data = np.loadtxt(path)
    data[:, 4:6] = 0
    np.savetxt(path, data, fmt="%.10e")
    assert main(["--dir", str(tmp_path)]) != 0
    assert "i(vgate) is zero" in capsys.readouterr().err
