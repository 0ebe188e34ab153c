import math

import numpy as np
import pytest

from hoiro import jitter
from hoiro.waveform import MeasureError
from waves import write

CASES = __import__("pathlib").Path(__file__).parent / "cases"

# the bench's sweep, 10 Hz to 1 GHz at 20 points a decade
FREQUENCY = np.logspace(1, 9, 161)

ELECTRON = 1.602176634e-19

# a run with round numbers: T/2 = 7.7 pF 0.3 V / 2 uA = 1155 ns at coarse code 1, the largest capacitance
CURRENT = 2e-6
THRESHOLD = 0.3
CAPACITANCE = 7.7e-12
HALF = CAPACITANCE * THRESHOLD / CURRENT
SPLIT = 1 / (4 * HALF)
SLOPE = CURRENT / CAPACITANCE
CAPACITANCES = {0: 6.7e-12, 1: CAPACITANCE, 2: 7.2e-12, 3: 5.0e-12}

# far below every term that a test judges
QUIET = 1e-30


def flat(value):
    return np.full(FREQUENCY.shape, value)


def write_spectrum(path, *densities):
    rows = np.column_stack([array for density in densities for array in (FREQUENCY, density)])
    np.savetxt(path, rows, fmt="%.10e")
    return path


def write_raw(path, total, columns):
    """An ngspice ASCII raw file of the total and the named columns over the bench's frequencies."""
    names = ["frequency", "inoise_spectrum", "onoise_spectrum", *columns]
    values = [FREQUENCY, total, total, *columns.values()]
    lines = ["Title: * jitter", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(FREQUENCY)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(FREQUENCY)):
        lines.append(f" {point}\t{values[0][point]:.15e}")
        lines += [f"\t{column[point]:.15e}" for column in values[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


# a converter and a mirror device with their parts, and a testbench resistor
CONVERTER = "onoise.m.xrefb.xv2i.xmld2.msky130_fd_pr__nfet_01v8"
MIRROR = "onoise.m.xrefb.xmirror.xm0.msky130_fd_pr__pfet_01v8"
RESISTOR = "onoise_rpol_b"


def device_columns(current, converter_share=0.64):
    mirror = np.sqrt(1 - converter_share) * current
    converter = np.sqrt(converter_share) * current
    return {
        CONVERTER: converter, CONVERTER + ".id": converter, CONVERTER + ".1overf": flat(0.0),
        MIRROR: mirror, MIRROR + ".id": mirror,
        RESISTOR: flat(0.0), RESISTOR + "_thermal": flat(0.0),
    }


def ramp_wave(capacitance, current=CURRENT, release=100e-9, stop=2e-6, top=1.0):
    """Time, ramp voltage and probe current of a ramp released at `release`, held at ground before."""
    time = np.linspace(0, stop, 801)
    charging = (time > release) & (time < release + top * capacitance / current)
    voltage = np.clip((time - release) * current / capacitance, 0, top)
    return time, voltage, np.where(charging, current, 0.0)


def write_ramps(folder, capacitances=CAPACITANCES, current=CURRENT):
    """The bench's released ramps, one file for each coarse code."""
    for coarse, capacitance in capacitances.items():
        write(folder / f"ramp_c{coarse}.txt", *ramp_wave(capacitance, current))


def write_run(folder, comparator_input=flat(QUIET), comparator_gain=10.0, vth=flat(QUIET), current=flat(QUIET)):
    (folder / "operating_point.txt").write_text(f"vth {THRESHOLD}\ncurrent {CURRENT}\n")
    write_ramps(folder)
    write_spectrum(folder / "comparator_noise.txt", comparator_input, comparator_input * comparator_gain)
    write_spectrum(folder / "vth_noise.txt", vth)
    write_spectrum(folder / "current_noise.txt", current)
    write_raw(folder / "current_devices.raw", current, device_columns(current))
    return folder


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


def test_white_current_through_the_half_period_window():
    print("checking the charge of white current noise over a half period")
    density = 2e-12
    found = jitter.window_power(FREQUENCY, flat(density), 500e-9, FREQUENCY[0], FREQUENCY[-1])
    # one-sided density S gives S (T/2) / 2, the two-sided density times the window
    assert found / (density**2 * 500e-9 / 2) == pytest.approx(1, rel=2e-3)


def test_shot_noise_charge_counts_electrons():
    print("checking that shot noise over a window gives Poisson charge")
    window = 400e-9
    density = math.sqrt(2 * ELECTRON * CURRENT)
    found = jitter.window_power(FREQUENCY, flat(density), window, FREQUENCY[0], FREQUENCY[-1])
    electrons = CURRENT * window / ELECTRON
    assert found / ELECTRON**2 / electrons == pytest.approx(1, rel=2e-3)


def test_slow_current_noise_sees_the_whole_half_period():
    # far below 1 / (T/2) the window passes the charge of the whole half period, (T/2)^2 S
    density = 3e-12
    found = jitter.window_power(FREQUENCY, flat(density), 500e-9, 10.0, 1e3)
    assert found / (density**2 * (500e-9) ** 2 * (1e3 - 10.0)) == pytest.approx(1, rel=1e-4)


def test_fast_current_noise_sees_the_mean_of_the_window():
    # far above 1 / (T/2) the window averages to 1 / (2 (pi f)^2)
    density = 3e-12
    found = jitter.window_power(FREQUENCY, flat(density), 500e-9, 5e8, 1e9)
    assert found / (density**2 / (2 * math.pi**2) * (1 / 5e8 - 1 / 1e9)) == pytest.approx(1, rel=1e-3)


def test_white_voltage_over_a_band():
    density = 40e-9
    found = jitter.band_power(FREQUENCY, flat(density), 1e5, 3e7)
    assert found / (density**2 * (3e7 - 1e5)) == pytest.approx(1, rel=1e-6)


def test_power_law_density_over_a_band():
    # S = a^2 / f integrates to a^2 ln(high / low), which a linear interpolation would miss
    density = 1e-6 / np.sqrt(FREQUENCY)
    found = jitter.band_power(FREQUENCY, density, 1e2, 1e6)
    assert found / (1e-12 * math.log(1e4)) == pytest.approx(1, rel=1e-4)


def test_shared_adds_amplitudes_and_independent_adds_squares():
    assert jitter.shared(1.0, 0.0) == pytest.approx(2.0)
    assert jitter.shared(0.0, 1.0) == pytest.approx(math.sqrt(2))
    assert jitter.independent(1.0) == pytest.approx(math.sqrt(2))
    assert jitter.shared(3.0, 4.0) == pytest.approx(math.sqrt(36 + 32))


@pytest.mark.parametrize("order", [("comparator", "current"), ("current", "comparator")])
def test_unequal_terms_in_both_orders(order):
    terms = {order[0]: 0.3e-9, order[1]: 0.4e-9, "vth": 0.12e-9}
    assert jitter.total(terms) / 1e-9 == pytest.approx(math.sqrt(0.09 + 0.16 + 0.0144))
    assert jitter.largest(terms) == order[1]


def test_comparator_term_from_a_flat_spectrum(tmp_path, capsys):
    print("checking the comparator term, with noise below fosc/2 left out")
    density = flat(30e-9)
    # low-frequency noise that the input swap cancels
    density[FREQUENCY < SPLIT / 10] = 1e-3
    write_run(tmp_path, comparator_input=density, comparator_gain=8.0)
    assert jitter.main(["--dir", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    volts = 30e-9 * math.sqrt(FREQUENCY[-1] - SPLIT)
    assert found["comparator_gain"] == pytest.approx(8.0)
    assert found["comparator_noise_uv"] == pytest.approx(volts * 1e6, rel=1e-3)
    assert found["jitter_comparator_ns"] == pytest.approx(math.sqrt(2) * volts / SLOPE * 1e9, rel=1e-3)
    assert found["half_period_ns"] == pytest.approx(1155.0)
    assert found["period_jitter_ns"] == pytest.approx(found["jitter_comparator_ns"], rel=1e-6)


def test_comparator_term_follows_its_roll_off(tmp_path, capsys):
    # a first-stage pole at 10 MHz limits the white input noise to pi/2 10 MHz
    gain = 8.0 / np.sqrt(1 + (FREQUENCY / 1e7) ** 2)
    write_run(tmp_path)
    write_spectrum(tmp_path / "comparator_noise.txt", flat(30e-9), 30e-9 * gain)
    assert jitter.main(["--dir", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    band = 1e7 * math.atan(FREQUENCY[-1] / 1e7) - 1e7 * math.atan(SPLIT / 1e7)
    assert found["comparator_bandwidth_mhz"] == pytest.approx(band / 1e6, rel=2e-3)
    assert found["comparator_noise_uv"] == pytest.approx(30e-9 * math.sqrt(band) * 1e6, rel=2e-3)


def test_threshold_term_splits_at_half_the_frequency(tmp_path, capsys):
    write_run(tmp_path, vth=flat(50e-9))
    assert jitter.main(["--dir", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    low = 50e-9 * math.sqrt(SPLIT - FREQUENCY[0]) / SLOPE
    high = 50e-9 * math.sqrt(FREQUENCY[-1] - SPLIT) / SLOPE
    assert found["jitter_vth_ns"] == pytest.approx(math.sqrt(4 * low**2 + 2 * high**2) * 1e9, rel=1e-3)


def test_current_term_of_white_noise(tmp_path, capsys):
    write_run(tmp_path, current=flat(3e-12))
    assert jitter.main(["--dir", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    charge = 3e-12 * math.sqrt(HALF / 2)
    assert found["current_charge_fc"] == pytest.approx(charge * 1e15, rel=2e-3)
    # white noise puts most of its charge above fosc/2, so the term lies between the two sums
    term = found["jitter_current_ns"] * 1e-9
    assert math.sqrt(2) * charge / CURRENT < term < 2 * charge / CURRENT


def test_current_term_splits_by_block(tmp_path, capsys):
    print("checking the split of the current term into converter and mirror")
    write_run(tmp_path, current=flat(3e-12))
    assert jitter.main(["--dir", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    found = figures(output)
    assert found["jitter_current_converter_ns"] == pytest.approx(0.8 * found["jitter_current_ns"], rel=1e-3)
    assert found["jitter_current_mirror_ns"] == pytest.approx(0.6 * found["jitter_current_ns"], rel=1e-3)
    assert found["jitter_current_other_ns"] < 1e-6
    assert "jitter_current_divider_ns" not in found
    assert f"largest device in the current term: {CONVERTER}" in output


def test_device_spectra_that_miss_the_total_fail(tmp_path, capsys):
    write_run(tmp_path, current=flat(3e-12))
    columns = device_columns(flat(3e-12))
    columns[MIRROR] = columns[MIRROR] * 2
    write_raw(tmp_path / "current_devices.raw", flat(3e-12), columns)
    assert jitter.main(["--dir", str(tmp_path)]) != 0
    assert "do not add up" in capsys.readouterr().err


def test_truncated_raw_file_fails(tmp_path, capsys):
    write_run(tmp_path, current=flat(3e-12))
    path = tmp_path / "current_devices.raw"
    path.write_text("\n".join(path.read_text().splitlines()[:-5]) + "\n")
    assert jitter.main(["--dir", str(tmp_path)]) != 0
    assert "current_devices.raw" in capsys.readouterr().err


def test_script_names_the_largest_term(tmp_path, capsys):
    print("checking the largest term with the threshold larger, then the comparator")
    for vth, comparator, largest in ((200e-9, 1e-9, "vth"), (1e-9, 200e-9, "comparator")):
        folder = tmp_path / largest
        folder.mkdir()
        write_run(folder, comparator_input=flat(comparator), vth=flat(vth))
        assert jitter.main(["--dir", str(folder)]) == 0
        output = capsys.readouterr().out
        assert f"largest term: {largest}" in output
        assert "estimate from .noise" in output


def test_estimate_follows_the_ramp_capacitance(tmp_path, capsys):
    print("checking the terms at a ramp capacitance of 7.7 pF and at twice that")
    found = {}
    for scale in (1, 2):
        folder = tmp_path / f"scale{scale}"
        folder.mkdir()
        write_run(folder, comparator_input=flat(30e-9), comparator_gain=8.0, vth=flat(50e-9), current=flat(3e-12))
        write_ramps(folder, {coarse: value * scale for coarse, value in CAPACITANCES.items()})
        assert jitter.main(["--dir", str(folder)]) == 0
        found[scale] = figures(capsys.readouterr().out)
    for scale, each in found.items():
        half, slope = HALF * scale, SLOPE / scale
        split = 1 / (4 * half)
        volts = 30e-9 * math.sqrt(FREQUENCY[-1] - split)
        low = 50e-9 * math.sqrt(split - FREQUENCY[0]) / slope
        high = 50e-9 * math.sqrt(FREQUENCY[-1] - split) / slope
        assert each["coarse"] == 1
        assert each["ramp_capacitance_pf"] == pytest.approx(7.7 * scale, rel=1e-6)
        assert each["half_period_ns"] == pytest.approx(1155.0 * scale, rel=1e-6)
        assert each["ramp_slope_v_per_us"] == pytest.approx(slope * 1e-6, rel=1e-6)
        assert each["jitter_comparator_ns"] == pytest.approx(math.sqrt(2) * volts / slope * 1e9, rel=1e-3)
        assert each["jitter_vth_ns"] == pytest.approx(math.sqrt(4 * low**2 + 2 * high**2) * 1e9, rel=1e-3)
        assert each["current_charge_fc"] == pytest.approx(3e-12 * math.sqrt(half / 2) * 1e15, rel=2e-3)

    # white current noise over twice the window carries sqrt(2) times the charge
    assert found[2]["current_charge_fc"] / found[1]["current_charge_fc"] == pytest.approx(math.sqrt(2), rel=2e-3)


@pytest.mark.parametrize("worst", [0, 3])
def test_estimate_takes_the_worst_coarse_code(tmp_path, capsys, worst):
    capacitances = {coarse: (9.6e-12 if coarse == worst else 6.6e-12 + coarse * 0.5e-12) for coarse in range(4)}
    write_run(tmp_path, comparator_input=flat(30e-9), vth=flat(50e-9), current=flat(3e-12))
    write_ramps(tmp_path, capacitances)
    assert jitter.main(["--dir", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    each = [found[f"period_jitter_coarse{coarse}_ns"] for coarse in range(4)]
    assert found["coarse"] == worst
    assert found["ramp_capacitance_pf"] == pytest.approx(9.6, rel=1e-6)
    assert found["period_jitter_ns"] == pytest.approx(max(each), rel=1e-9)
    assert max(each) == each[worst] and len(set(each)) == 4


def test_ramp_known_answer():
    print("checking the current and slope of a 7.7 pF ramp at 2 uA")
    time, voltage, current = ramp_wave(7.7e-12)
    path_current, slope = jitter.ramp_from(time, voltage, current, THRESHOLD, "ramp")
    assert path_current == pytest.approx(CURRENT, rel=1e-6)
    assert slope == pytest.approx(SLOPE, rel=1e-6)


@pytest.mark.parametrize("coarse", [0, 3])
def test_missing_ramp_file_fails(tmp_path, capsys, coarse):
    write_run(tmp_path)
    (tmp_path / f"ramp_c{coarse}.txt").unlink()
    assert jitter.main(["--dir", str(tmp_path)]) != 0
    captured = capsys.readouterr()
    assert f"ramp_c{coarse}.txt: no such" in captured.err
    assert "period_jitter_ns" not in captured.out


def stalled(time, voltage, current):
    return time, np.minimum(voltage, 0.5 * THRESHOLD), current


def released_twice(time, voltage, current):
    again = np.interp(time - 1.1e-6, time, voltage, left=0.0)
    return time, np.where(time > 1.2e-6, again, voltage), current


def reversed_probe(time, voltage, current):
    return time, voltage, -current


@pytest.mark.parametrize("edit, complaint", [
    (stalled, "does not rise once"),
    (released_twice, "does not rise once"),
    (reversed_probe, "no charge"),
    (lambda time, voltage, current: (time, voltage, 0.5 * current), "differs from the operating point"),
])
def test_bad_ramp_fails(tmp_path, capsys, edit, complaint):
    write_run(tmp_path)
    write(tmp_path / "ramp_c2.txt", *edit(*ramp_wave(CAPACITANCES[2])))
    assert jitter.main(["--dir", str(tmp_path)]) != 0
    captured = capsys.readouterr()
    assert complaint in captured.err and "ramp_c2.txt" in captured.err
    assert "period_jitter_ns" not in captured.out


def test_garbled_ramp_file_fails(tmp_path, capsys):
    write_run(tmp_path)
    path = tmp_path / "ramp_c1.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:100] + [lines[100][:30]] + lines[101:]) + "\n")
    assert jitter.main(["--dir", str(tmp_path)]) != 0
    assert "ramp_c1.txt:101" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["operating_point.txt", "comparator_noise.txt", "vth_noise.txt", "current_noise.txt", "current_devices.raw"])
def test_missing_file_fails(tmp_path, capsys, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    assert jitter.main(["--dir", str(tmp_path)]) != 0
    error = capsys.readouterr()
    assert f"{name}: no such" in error.err
    assert "period_jitter_ns" not in error.out


def test_garbled_file_fails(tmp_path, capsys):
    write_run(tmp_path)
    (tmp_path / "vth_noise.txt").write_text((CASES / "garbled_noise.txt").read_text())
    assert jitter.main(["--dir", str(tmp_path)]) != 0
    assert "not a row of numbers" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["vth 0.3\n", "vth 0.3\ncurrent -2e-6\n", "vth 0.3\ncurrent 2u\n"])
def test_bad_operating_point_fails(tmp_path, capsys, text):
    write_run(tmp_path)
    (tmp_path / "operating_point.txt").write_text(text)
    assert jitter.main(["--dir", str(tmp_path)]) != 0
    assert "operating_point.txt" in capsys.readouterr().err


def test_spectrum_without_points_in_the_band_fails():
    print("checking that a spectrum that stops below fosc/2 fails")
    frequency = np.logspace(1, 5, 81)
    with pytest.raises(MeasureError, match="spectrum points"):
        jitter.band_power(frequency, np.full(frequency.shape, 1e-8), 2e5, 1e9)


def test_first_stage_without_gain_fails(tmp_path, capsys):
    write_run(tmp_path, comparator_input=flat(30e-9), comparator_gain=0.5)
    assert jitter.main(["--dir", str(tmp_path)]) != 0
    assert "does not amplify" in capsys.readouterr().err


def test_zero_density_fails(tmp_path, capsys):
    write_run(tmp_path, current=np.where(FREQUENCY < 1e6, 3e-12, 0.0))
    assert jitter.main(["--dir", str(tmp_path)]) != 0
    assert "not positive" in capsys.readouterr().err
