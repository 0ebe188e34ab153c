import importlib.util
import math
import struct
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES
from waves import clock, toggles, write

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)

CONFIG = CASES / "datasheet.toml"
RUN_NAME = "CI run of 1234567, 2026-12-24"


def loaded(config=CONFIG):
    return datasheet.load_config(config, ROOT)


def row_named(rows, name):
    return next(row for row in rows if row.name == name)


def values_of(name, unit, **found):
    return {name: {where.replace("_sample_", " sample "): datasheet.Value(value, unit) for where, value in found.items()}}


# Configuration and kinds

def test_kinds_of_the_test_rows():
    _, rows = loaded()
    kinds = {row.name: datasheet.kind(row, rows) for row in rows}
    assert kinds == {
        "trim_code0": datasheet.TRANSISTORS, "loop_phase_margin": datasheet.TRANSISTORS,
        "loop_phase_margin_stretch": datasheet.TRANSISTORS, "comparator_mismatch": datasheet.TRANSISTORS,
        "period_jitter": ".noise estimate", "supply_current": datasheet.TRANSISTORS, "model_agreement": "model",
        "logic_bench": "RTL", "flow_setup_slack": "routed layout", "tail_margin": datasheet.TRANSISTORS}


def test_kinds_of_every_row_of_the_sign_off_configuration():
    _, rows = datasheet.load_config(ROOT / "signoff" / "hoiro.toml", ROOT)
    kinds = {row.name: datasheet.kind(row, rows) for row in rows}
    assert kinds["trim_step"] == datasheet.TRANSISTORS
    assert kinds["temperature_drift_stretch"] == datasheet.TRANSISTORS
    assert kinds["period_jitter"] == kinds["period_jitter_stretch"] == ".noise estimate"
    assert kinds["model_agreement"] == kinds["calibration"] == kinds["model_trim_step"] == "model"
    assert kinds["logic_bench"] == kinds["logic_reset"] == "RTL"
    assert kinds["flow_setup_slack"] == kinds["flow_hold_slack"] == kinds["flow_violations"] == "routed layout"


def test_a_row_of_unknown_kind_fails():
    _, rows = loaded(CASES / "datasheet_unknown_kind.toml")
    with pytest.raises(datasheet.DatasheetError, match="settling"):
        datasheet.kind(row_named(rows, "settling"), rows)


def test_a_missing_configuration_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such configuration"):
        datasheet.load_config(tmp_path / "nothing.toml", ROOT)


# values.csv and table.md

def test_values_of_a_known_run():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    assert values["trim_code0"]["ss_cold"] == datasheet.Value(0.622928, "MHz")
    assert values["comparator_mismatch"]["tt sample 2"].value == pytest.approx(0.05078)
    assert values["logic_bench"]["tt"] == datasheet.Value(0.0, "")
    assert len(values["comparator_mismatch"]) == 3


def test_a_garbled_value_fails():
    with pytest.raises(datasheet.DatasheetError, match=r"datasheet_values_garbled.csv:3: value '0.62x928'"):
        datasheet.read_values(CASES / "datasheet_values_garbled.csv")


@pytest.mark.parametrize("text, message", [
    ("row,where,value,unit\ntrim_code0,tt,0.7,MHz\n", "first line"),
    ("row,where,value,unit,netlist\ntrim_code0,tt,0.7,MHz\n", "not a line of 5 fields"),
    ("row,where,value,unit,netlist\ntrim_code0,tt,0.7,MHz,schematic\ntrim_code0,tt,0.8,MHz,schematic\n", "twice"),
    ("row,where,value,unit,netlist\ntrim_code0,tt,inf,MHz,schematic\n", "not finite"),
])
def test_a_bad_values_file_fails(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_values(path)


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.read_values(tmp_path / "values.csv")


def test_table_of_a_known_run():
    table = datasheet.read_table(CASES / "datasheet_table.md")
    line = table["frequency at trim code 0 (transistors, extracted core)"]
    assert line["Least"] == "0.62293" and line["Where"] == "ff_hot"
    assert table["real-number model against the transistors"]["Status"] == "not measured"


def test_a_garbled_table_fails(tmp_path):
    path = tmp_path / "table.md"
    lines = (CASES / "datasheet_table.md").read_text().splitlines()
    path.write_text("\n".join(lines[:4] + ["| converter loop phase margin | at least 45 | 56.809 |"] + lines[4:]) + "\n")
    with pytest.raises(datasheet.DatasheetError, match=r"table.md:5: 3 cells"):
        datasheet.read_table(path)


# Minimum, typical and maximum

@pytest.mark.parametrize("low, high", [("ss_cold", "ff_hot"), ("ff_hot", "ss_cold")])
def test_least_and_greatest_in_both_orders(low, high):
    corners, rows = loaded()
    values = values_of("trim_code0", "MHz", **{"tt": 0.7231, low: 0.6229, high: 0.7888})
    cells = datasheet.summarise(row_named(rows, "trim_code0"), values, corners)
    assert cells == datasheet.Cells(f"0.6229 ({low})", "0.7231", f"0.7888 ({high})")


def test_the_typical_figure_can_be_the_least():
    corners, rows = loaded()
    values = values_of("trim_code0", "MHz", tt=0.5, ss_cold=0.6229, ff_hot=0.7888)
    assert datasheet.summarise(row_named(rows, "trim_code0"), values, corners) == datasheet.Cells(
        "0.5000 (tt)", "0.5000", "0.7888 (ff_hot)")


@pytest.mark.parametrize("order", [(0.05078, 0.00207), (0.00207, 0.05078)])
def test_the_worst_sample_of_an_upper_limit_in_both_orders(order):
    corners, rows = loaded()
    values = values_of("comparator_mismatch", "%", tt_sample_1=0.00646, tt_sample_2=order[0], tt_sample_3=order[1])
    worst = 2 if order[0] > order[1] else 3
    assert datasheet.summarise(row_named(rows, "comparator_mismatch"), values, corners) == datasheet.Cells(
        "", "", f"0.05078 (sample {worst})")


def test_the_worst_sample_of_a_lower_limit_is_the_least():
    corners, rows = loaded()
    row = row_named(rows, "comparator_mismatch")._replace(minimum=0.0, maximum=None)
    values = values_of("comparator_mismatch", "%", tt_sample_1=0.00646, tt_sample_2=0.05078, tt_sample_3=0.00207)
    assert datasheet.summarise(row, values, corners) == datasheet.Cells("0.002070 (sample 3)", "", "")


def test_a_missing_sample_is_not_measured():
    corners, rows = loaded()
    values = values_of("comparator_mismatch", "%", tt_sample_1=0.00646, tt_sample_3=0.00207)
    cells = datasheet.summarise(row_named(rows, "comparator_mismatch"), values, corners)
    assert cells.maximum == "not measured (2 of 3 samples)"


def test_a_missing_corner_is_not_measured():
    corners, rows = loaded()
    values = datasheet.read_values(CASES / "datasheet_values_missing_corner.csv")
    cells = datasheet.summarise(row_named(rows, "trim_code0"), values, corners)
    assert cells == datasheet.Cells("not measured at ss_cold", "0.7231", "not measured at ss_cold")


def test_a_row_without_figures_is_not_measured():
    corners, rows = loaded()
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    assert datasheet.summarise(row_named(rows, "model_agreement"), values, corners) == datasheet.Cells(
        "", "not measured", "")


def test_a_failed_corner_gives_no_figure():
    corners, rows = loaded()
    values = values_of("trim_code0", "MHz", tt=0.7231, ss_cold=math.nan, ff_hot=0.7888)
    assert datasheet.summarise(row_named(rows, "trim_code0"), values, corners) == datasheet.Cells(
        "failed at ss_cold", "0.7231", "failed at ss_cold")


def test_a_row_at_the_typical_corner_alone():
    corners, rows = loaded()
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    assert datasheet.summarise(row_named(rows, "supply_current"), values, corners) == datasheet.Cells("", "52.25", "")
    assert datasheet.summarise(row_named(rows, "logic_bench"), values, corners) == datasheet.Cells("", "0", "")


def test_a_figure_at_an_unknown_corner_fails():
    corners, rows = loaded()
    values = values_of("supply_current", "uA", tt=52.2, ss_cold=50.1)
    with pytest.raises(datasheet.DatasheetError, match="ss_cold"):
        datasheet.summarise(row_named(rows, "supply_current"), values, corners)


def test_a_unit_that_differs_from_the_row_fails():
    corners, rows = loaded()
    values = values_of("trim_code0", "kHz", tt=723.1, ss_cold=622.9, ff_hot=788.8)
    with pytest.raises(datasheet.DatasheetError, match="kHz"):
        datasheet.summarise(row_named(rows, "trim_code0"), values, corners)


# The generated table

def test_characteristics_of_a_known_run():
    corners, rows = loaded()
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    table = datasheet.read_table(CASES / "datasheet_table.md")
    text = datasheet.characteristics(RUN_NAME, values, table, "table.md", corners, rows)
    lines = text.splitlines()
    assert lines[0].startswith(f".. Generated by doc/datasheet.py from the {RUN_NAME}.")
    assert f".. list-table:: Electrical characteristics, {RUN_NAME}" in lines
    start = lines.index("   * - Frequency at trim code 0 (``trim_code0``)")
    assert lines[start + 1:start + 7] == ["     - 0.6229 (ss_cold)", "     - 0.7231", "     - 0.7888 (ff_hot)",
                                          "     - MHz", "     - at most 0.95 MHz", f"     - {datasheet.TRANSISTORS}"]
    start = lines.index("   * - Converter loop phase margin (``loop_phase_margin``)")
    assert lines[start + 1:start + 4] == ["     - 56.81 (ff_hot)", "     - 62.23", "     - 67.32 (ss_cold)"]
    start = lines.index("   * - Stretch goal for the phase margin (``loop_phase_margin_stretch``)")
    assert lines[start + 5] == "     - at least 60 deg (stretch goal)"
    start = lines.index("   * - Real-number model against the transistors (``model_agreement``)")
    assert lines[start + 2] == "     - not measured" and lines[start + 6] == "     - model"
    assert "     - .noise estimate" in lines and "     - routed layout" in lines and "     - RTL" in lines
    start = lines.index("   * - Frequency error from comparator mismatch (``comparator_mismatch``)")
    assert lines[start + 4] == "     - \\%"


def test_a_table_that_disagrees_with_the_values_fails(tmp_path):
    corners, rows = loaded()
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    path = tmp_path / "table.md"
    path.write_text((CASES / "datasheet_table.md").read_text().replace("| 0.62293 | 0.78876 |", "| 0.31146 | 0.78876 |"))
    with pytest.raises(datasheet.DatasheetError, match="trim_code0: Least"):
        datasheet.characteristics(RUN_NAME, values, datasheet.read_table(path), path, corners, rows)


def test_a_row_that_the_configuration_does_not_define_fails(tmp_path):
    corners, rows = loaded()
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    values["settling"] = {"tt": datasheet.Value(1.0, "us")}
    with pytest.raises(datasheet.DatasheetError, match="settling"):
        datasheet.characteristics(RUN_NAME, values, datasheet.read_table(CASES / "datasheet_table.md"), "table.md",
                                  corners, rows)


# Model bench

def law(code, coarse):
    return 1e6 * (285 + code) / (412 - code) / ((285 + 64) / (412 - 64)) / (1 + 0.12 * (coarse - 1))


TT = datasheet.Corner("tt", 1.8, 27.0)
HOLD = [(vdd, temp, law(59, 1) * (1 + 0.01 * (vdd - 1.8) - 1e-6 * (temp - 27) ** 2))
        for vdd in (1.62, 1.71, 1.8, 1.89, 1.98) for temp in (-40.0, 0.0, 27.0, 85.0, 125.0)]


def model_log(scale=1.0, coarse=1, code=59, hold=HOLD):
    lines = ["model at 1.800 V, 27.0 C"]
    for setting in range(4):
        for trial in range(128):
            lines.append(f"model coarse {setting} code {trial} frequency_hz {law(trial, setting) * scale:.6f}")
    lines.append(f"calibration coarse {coarse} code {code} fail 0 frequency_hz {law(code, coarse) * scale:.6f} at 4901174 ns")
    lines += [f"hold vdd {vdd:.3f} temperature {temp:.1f} frequency_hz {value:.6f}" for vdd, temp, value in hold]
    lines += ["bench done", "benches/hoiro_model_tb.sv:91: $finish called at 4901173532810 (1fs)"]
    return "\n".join(lines) + "\n"


def command_log(codes=(0, 59, 64, 127), coarse=1, shift=1.001, far=(59, 125.0), vdd=1.8):
    lines = ["model at tt, 1.8 V, 27 C", "running 14 ramp runs (ramps_pass1)"]
    for code in codes:
        lines.append(f"transistors at coarse {coarse}, code {code}: {law(code, coarse) * shift / 1e6:.6f} MHz, "
                     f"model {law(code, coarse) / 1e6:.6f} MHz")
    held = next(value for supply, temp, value in HOLD if supply == vdd and temp == far[1])
    lines.append(f"transistors at coarse {coarse}, code {far[0]}, {far[1]:g} C: {held * shift / 1e6:.6f} MHz, "
                 f"model {held / 1e6:.6f} MHz")
    return "\n".join(lines + ["cal_code = 59", "agreement_pct = 0.1000"]) + "\n"


def model_folder(folder, log=None, command=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "hoiro_model_tb.log").write_text(model_log() if log is None else log)
    (folder / "command.log").write_text(command_log() if command is None else command)
    return folder


def test_model_corner_of_a_known_run(tmp_path):
    found = datasheet.model_corner(model_folder(tmp_path / "tt"), TT)
    assert (found.coarse, found.code) == (1, 59)
    assert found.frequencies[64] == pytest.approx(1e6, rel=1e-9)
    assert found.transistors[64] == pytest.approx(1.001, abs=1e-6)
    assert sorted(found.transistors) == [0, 59, 64, 127]


def test_a_transistor_line_that_is_garbled_fails(tmp_path):
    command = command_log().replace("code 64: 1.001000 MHz", "code 64: 1.0O1000 MHz")
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.model_corner(model_folder(tmp_path / "tt", command=command), TT)


def test_a_transistor_line_whose_model_figure_differs_fails(tmp_path):
    command = command_log().replace("model 1.000000 MHz", "model 1.100000 MHz")
    with pytest.raises(datasheet.DatasheetError, match="code 64 is not the model bench's 1.000000 MHz"):
        datasheet.model_corner(model_folder(tmp_path / "tt", command=command), TT)


def test_a_transistor_run_at_another_temperature_is_checked_and_left_out(tmp_path):
    found = datasheet.model_corner(model_folder(tmp_path / "tt"), TT)
    assert found.transistors[59] == pytest.approx(law(59, 1) * 1.001 / 1e6, abs=1e-6)
    assert len(found.held) == len(HOLD)
    with pytest.raises(datasheet.DatasheetError, match="code 60, 125 C does not match"):
        datasheet.model_corner(model_folder(tmp_path / "other", command=command_log(far=(60, 125.0))), TT)


def test_a_model_bench_that_has_not_finished_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no transistor run at code 127"):
        datasheet.model_corner(model_folder(tmp_path / "tt", command=command_log(codes=(0, 59, 64))), TT)
    log = model_log().replace("bench done\n", "")
    with pytest.raises(datasheet.DatasheetError, match="bench done"):
        datasheet.model_corner(model_folder(tmp_path / "ss", log=log), TT)


def test_held_curve_is_normalised_to_the_trim_point():
    held = {(1.8, -40.0): 0.985e6, (1.8, 27.0): 1.0e6, (1.8, 125.0): 1.01e6, (1.62, 27.0): 0.997e6, (1.98, 27.0): 1.002e6}
    curve = datasheet.held_curve(held, "temperature", 1.8, 27.0, "log")
    assert curve == pytest.approx({-40.0: -1.5, 27.0: 0.0, 125.0: 1.0})
    curve = datasheet.held_curve(held, "supply", 27.0, 1.8, "log")
    assert curve == pytest.approx({1.62: -0.3, 1.8: 0.0, 1.98: 0.2})
    with pytest.raises(datasheet.DatasheetError, match="hold lines"):
        datasheet.held_curve(held, "supply", -40.0, 1.8, "log")


# Transistor benches

def oscillator_file(path, period, high=1.8):
    halves = [period / 2] * 12
    time, value = clock(toggles(halves), period * 6.5, high=high, rise=period / 250, step=period / 1000)
    on = value > high / 2
    return write(path, time, value, np.where(on, high, 0.0), np.where(on, 0.0, high))


def test_drift_points_of_known_frequencies(tmp_path):
    for celsius, frequency in ((-40, 0.98e6), (27, 1.0e6), (125, 1.01e6)):
        oscillator_file(tmp_path / f"osc_t{celsius}.txt", 1 / frequency, high=1.62)
    found = datasheet.drift_points(tmp_path, datasheet.Corner("ss_cold", 1.62, -40))
    assert found == pytest.approx({-40: -2.0, 27: 0.0, 125: 1.0}, abs=1e-3)


def test_supply_points_of_known_frequencies(tmp_path):
    for label, frequency in (("162", 0.997e6), ("180", 1.0e6), ("198", 1.002e6)):
        oscillator_file(tmp_path / f"osc_v{label}.txt", 1 / frequency, high=int(label) / 100)
    found = datasheet.supply_points(tmp_path)
    assert found == pytest.approx({1.62: -0.3, 1.8: 0.0, 1.98: 0.2}, abs=1e-3)


def test_a_missing_waveform_fails(tmp_path):
    oscillator_file(tmp_path / "osc_t27.txt", 1e-6)
    with pytest.raises(datasheet.DatasheetError, match="osc_t-40.txt: no such waveform"):
        datasheet.drift_points(tmp_path, datasheet.Corner("tt", 1.8, 27))


def test_a_figure_that_the_run_does_not_share_fails():
    _, rows = loaded()
    values = values_of("loop_phase_margin", "deg", tt=62.233)
    datasheet.check_figure(values, rows, "loop.phase_margin_deg", "tt", 62.2334, "the loop bench")
    with pytest.raises(datasheet.DatasheetError, match="not of one run"):
        datasheet.check_figure(values, rows, "loop.phase_margin_deg", "tt", 31.12, "the loop bench")


START_DECK = """* HOIRO start-up
ben en_src 0 v = v(vdd) * min(1, max(0, (time - 20n) / 1n))
ren en_src en 1k
.control
tran 1n 10u
wrdata osc_start.txt v(clk) v(xdut.rst1) v(xdut.rst2)
.endc
.end
"""


def startup_folder(folder, deck=START_DECK):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "osc_start.sp").write_text(deck)
    halves = [1.2e-6] + [0.5e-6] * 13
    time, value = clock(toggles(halves), 8e-6, step=1e-9)
    on = value > 0.9
    write(folder / "osc_start.txt", time, value, np.where(on, 1.8, 0.0), np.where(on, 0.0, 1.8))
    return folder


def test_startup_rebuilds_en_from_the_deck(tmp_path):
    time, clk, enable, written, ramps = datasheet.startup_wave(startup_folder(tmp_path), datasheet.Corner("tt", 1.8, 27))
    assert not written and ramps == []
    assert enable[time < 20e-9].max() == 0.0
    assert enable[time > 21e-9].min() == pytest.approx(1.8)
    assert np.interp(20.5e-9, time, enable) == pytest.approx(0.9, abs=1e-3)
    assert clk.max() == pytest.approx(1.8)


def test_startup_without_a_wrdata_line_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="0 wrdata lines"):
        datasheet.startup_wave(startup_folder(tmp_path, START_DECK.replace("wrdata", "* wrdata")),
                               datasheet.Corner("tt", 1.8, 27))


def test_spice_numbers():
    assert datasheet.spice_number("20n") == pytest.approx(20e-9)
    assert datasheet.spice_number("1.5u") == pytest.approx(1.5e-6)
    assert datasheet.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.spice_number("n20")


# Whole runs

def run_folder(root):
    spec = root / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text((CASES / "datasheet_values.csv").read_text())
    (spec / "table.md").write_text((CASES / "datasheet_table.md").read_text())
    for corner, high in (("tt", 1.8), ("ss_cold", 1.62), ("ff_hot", 1.98)):
        model_folder(spec / "model" / corner, command=command_log(vdd=high))
        (spec / "drift" / corner).mkdir(parents=True)
        (spec / "supply" / corner).mkdir(parents=True)
        for celsius, frequency in ((-40, 0.985e6), (27, 1.0e6), (125, 0.99e6)):
            oscillator_file(spec / "drift" / corner / f"osc_t{celsius}.txt", 1 / frequency, high=high)
        for label, frequency in (("162", 0.997e6), ("180", 1.0e6), ("198", 1.002e6)):
            oscillator_file(spec / "supply" / corner / f"osc_v{label}.txt", 1 / frequency, high=int(label) / 100)
    startup_folder(spec / "startup" / "tt")
    return root


def png_size(path):
    data = Path(path).read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def test_a_whole_run(tmp_path, capsys):
    run, output = run_folder(tmp_path / "run"), tmp_path / "doc"
    output.mkdir()
    assert datasheet.main([str(run), "--run", RUN_NAME, "--config", str(CONFIG), "--out", str(output)]) == 0
    for name in ("frequency_code.png", "frequency_temperature.png", "frequency_supply.png", "startup.png"):
        assert png_size(output / name) == (640, 400)
    assert (output / "characteristics.rst").read_text().startswith(f".. Generated by doc/datasheet.py from the {RUN_NAME}.")
    assert sorted(path.name for path in output.iterdir()) == ["characteristics.rst", "frequency_code.png",
                                                              "frequency_supply.png", "frequency_temperature.png",
                                                              "startup.png"]
    assert f"wrote {output / 'startup.png'}" in capsys.readouterr().out


def test_a_failed_run_leaves_the_old_outputs(tmp_path, capsys):
    run, output = run_folder(tmp_path / "run"), tmp_path / "doc"
    output.mkdir()
    (output / "characteristics.rst").write_text("old\n")
    (output / "startup.png").write_bytes(b"old")
    (run / "spec" / "drift" / "ff_hot" / "osc_t125.txt").write_text("0 1.8 0 0 0 1.8\n1e-9 garbled 1e-9 0 1e-9 1.8\n")
    assert datasheet.main([str(run), "--run", RUN_NAME, "--config", str(CONFIG), "--out", str(output)]) == 1
    assert "osc_t125.txt:2: not a row of numbers" in capsys.readouterr().err
    assert (output / "characteristics.rst").read_text() == "old\n"
    assert (output / "startup.png").read_bytes() == b"old"
    assert sorted(path.name for path in output.iterdir()) == ["characteristics.rst", "startup.png"]


def test_a_run_without_a_name_is_refused(tmp_path):
    with pytest.raises(SystemExit) as stop:
        datasheet.main([str(tmp_path), "--run", "  ", "--config", str(CONFIG), "--out", str(tmp_path)])
    assert stop.value.code == 2


def test_a_missing_run_folder_is_refused(tmp_path, capsys):
    assert datasheet.main([str(tmp_path / "nothing"), "--run", RUN_NAME, "--out", str(tmp_path)]) == 1
    assert "no such run folder" in capsys.readouterr().err


def test_an_unknown_option_is_refused(tmp_path):
    with pytest.raises(SystemExit) as stop:
        datasheet.main([str(tmp_path), "--run", RUN_NAME, "--colour", "red"])
    assert stop.value.code == 2
