import os
import re
import subprocess
from pathlib import Path

import pytest

from hoiro import fullrange, runner, trimmed, trimrange
from hoiro.runner import ROOT, Setting, SimulationError, check_log, control, deck, simulate
from hoiro.waveform import CircuitError, MeasureError, crossings, read

STANDIN = Path(__file__).parent / "cases" / "standin_ngspice.py"
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_SEED")


def law(code, f0=1e6):
    return f0 * (320 + code) / (447 - code)


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """A run folder, header and netlist as signoff gives them, and the stand-in simulator on PATH."""
    folder = tmp_path / "run"
    folder.mkdir()
    binary = tmp_path / "bin"
    binary.mkdir()
    (binary / "ngspice").symlink_to(STANDIN)
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt hoiro_caps a b\n.ends hoiro_caps\n")
    monkeypatch.setenv("PATH", f"{binary}{os.pathsep}{os.environ['PATH']}")
    for name in list(os.environ):
        if name.startswith("STANDIN_"):
            monkeypatch.delenv(name)
    values = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": folder, "SIGNOFF_CORNER": "tt",
              "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": ""}
    for name, value in values.items():
        monkeypatch.setenv(name, str(value))
    return folder


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def test_setting_reads_the_environment(bench):
    setting = Setting.from_environment()
    assert (setting.corner, setting.vdd, setting.temp) == ("tt", 1.8, 27.0)
    assert setting.folder == bench.resolve()


@pytest.mark.parametrize("name", ENVIRONMENT[:6])
def test_setting_needs_every_variable(bench, monkeypatch, name):
    monkeypatch.delenv(name)
    with pytest.raises(SimulationError, match=name):
        Setting.from_environment()


def test_setting_refuses_a_missing_header_or_a_garbled_supply(bench, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8V")
    with pytest.raises(SimulationError, match="SIGNOFF_VDD"):
        Setting.from_environment()
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    with pytest.raises(SimulationError, match="no such file"):
        Setting.from_environment()


def test_deck_includes_header_netlist_and_testbench(tmp_path):
    text = deck(tmp_path / "h.spice", tmp_path / "c.spice", control(5, 1.62, -40, tmp_path / "w.txt"))
    lines = text.split("\n")
    assert lines[1:3] == [f'.include "{tmp_path / "h.spice"}"', f'.include "{tmp_path / "c.spice"}"']
    assert f'.include "{ROOT / "spice" / "hoiro.spice"}"' in lines
    assert "xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 trim6 coarse0 coarse1 clk hoiro" in lines
    assert ".options reltol=1e-4 trtol=1 num_threads=1" in lines
    body = lines[lines.index(".control") + 1:lines.index(".endc")]
    assert body == ["alter vcode dc = 5", "alter vcoarse dc = 1", "alter vdd dc = 1.62", "option temp = -40",
                    *runner.settled_transient(0.81), "wrdata w.txt v(clk) v(xdut.rst1) v(xdut.rst2)"]
    assert "set level = 0.81" in body and "tran 5n 32u" in body
    body = control(5, 1.62, -40, tmp_path / "w.txt", coarse=3)
    assert body[1] == "alter vcoarse dc = 3"


def test_control_keeps_the_corner_temperature_and_refuses_a_bad_code(tmp_path):
    assert not any("temp" in line for line in control(64, 1.8, None, tmp_path / "w.txt"))
    for code in (-1, 128):
        with pytest.raises(ValueError):
            control(code, 1.8, None, tmp_path / "w.txt")
    for coarse in (-1, 4):
        with pytest.raises(ValueError, match="coarse"):
            control(64, 1.8, None, tmp_path / "w.txt", coarse=coarse)


def test_check_log():
    check_log("Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n", 125, "run.log")
    with pytest.raises(SimulationError, match="125 C, not -40 C"):
        check_log("Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n", -40, "run.log")
    with pytest.raises(SimulationError, match="no analysis"):
        check_log("Circuit: * deck\n", 27, "run.log")
    for line in ("Error: no such vector clk", "doAnalyses: TRAN:  Timestep too small", "simulation(s) aborted"):
        with pytest.raises(SimulationError):
            check_log(f"Doing analysis at TEMP = 27.000000\n{line}\n", 27, "run.log")


def test_simulate_reads_the_standin_frequency(bench):
    run = simulate(Setting.from_environment(), "step", 100, vdd=1.62, temp=-40)
    assert run.frequency == pytest.approx(law(100), rel=1e-6)
    assert (run.vdd, run.temp) == (1.62, -40)
    assert "option temp = -40" in (bench / "step.sp").read_text()


def test_simulate_fails_with_ngspice(bench, monkeypatch):
    setting = Setting.from_environment()
    monkeypatch.setenv("STANDIN_FAIL_CODE", "64")
    with pytest.raises(SimulationError, match="exited with 1"):
        simulate(setting, "step", 64)
    monkeypatch.delenv("STANDIN_FAIL_CODE")
    monkeypatch.setenv("STANDIN_LOG_ERROR", "1")
    with pytest.raises(SimulationError, match="Timestep too small|timestep too small"):
        simulate(setting, "step", 64)


def test_simulate_refuses_a_clock_that_stops(bench, monkeypatch):
    monkeypatch.setenv("STANDIN_STOP", "4e-6")
    with pytest.raises(CircuitError, match="stopped"):
        simulate(Setting.from_environment(), "step", 64)


def test_trim_searches_fail_on_a_clock_that_stops(bench, monkeypatch, capsys):
    monkeypatch.setenv("STANDIN_STOP", "4e-6")
    assert trimmed.main() == 1
    captured = capsys.readouterr()
    assert "stopped" in captured.err and not figures(captured.out)
    assert trimrange.main() == 0
    found = figures(capsys.readouterr().out)
    assert found and all(value != value for value in found.values())


def test_simulate_fails_without_a_waveform(bench, monkeypatch):
    setting = Setting.from_environment()
    (bench / "step.txt").write_text("stale\n")
    monkeypatch.setattr(runner, "control", lambda *args: ["alter vcode dc = 64", "alter vdd dc = 1.8", "wrdata elsewhere.txt"])
    with pytest.raises(MeasureError, match="no such waveform"):
        simulate(setting, "step", 64)


def test_simulate_fails_without_ngspice(bench, monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(SimulationError, match="not installed"):
        simulate(Setting.from_environment(), "step", 64)


def test_trimmed_prints_the_nearest_code(bench, monkeypatch, capsys):
    f0 = 1.001e6 * 1e6 / law(70)
    monkeypatch.setenv("STANDIN_F0", str(f0))
    assert trimmed.main() == 0
    found = figures(capsys.readouterr().out)
    assert found["code"] == 70
    assert found["coarse"] == 1
    assert found["f_code64_mhz"] == pytest.approx(law(64, f0) / 1e6, abs=2e-6)
    assert found["f_trimmed_mhz"] == pytest.approx(1.001, abs=2e-6)
    assert found["error_pct"] == pytest.approx(0.1, abs=1e-3)


def test_trimmed_fails_without_a_figure(bench, monkeypatch, capsys):
    monkeypatch.setenv("STANDIN_F0", str(1e6 / law(70) * 1e6))
    monkeypatch.setenv("STANDIN_FAIL_CODE", "69")
    assert trimmed.main() == 1
    captured = capsys.readouterr()
    assert not figures(captured.out)
    assert "exited with 1" in captured.err


@pytest.mark.parametrize("f0, end", [(0.6e6, "above the trim range: code 127"), (1.8e6, "below the trim range: code 0")])
def test_trimmed_refuses_a_target_out_of_range(bench, monkeypatch, capsys, f0, end):
    monkeypatch.setenv("STANDIN_F0", str(f0))
    assert trimmed.main() == 1
    captured = capsys.readouterr()
    assert end in captured.err and not figures(captured.out)


def test_trimmed_refuses_a_reversed_trim(bench, monkeypatch, capsys):
    monkeypatch.setenv("STANDIN_REVERSED", "1")
    assert trimmed.main() == 1
    assert "does not rise" in capsys.readouterr().err


def test_fullrange_runs_at_tt_only(bench, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    assert fullrange.main() == 1
    captured = capsys.readouterr()
    assert "ss_cold" in captured.err and not figures(captured.out)


@pytest.mark.parametrize("slope, worst", [(1e-4, "1v98_125c"), (-1e-4, "1v62_125c")])
def test_fullrange_prints_the_largest_error(bench, monkeypatch, capsys, slope, worst):
    monkeypatch.setenv("STANDIN_F0", str(1e6 / law(60) * 1e6))
    monkeypatch.setenv("STANDIN_SUPPLY", "0.02")
    monkeypatch.setenv("STANDIN_TEMPERATURE", str(slope))
    assert fullrange.main() == 0
    found = figures(capsys.readouterr().out)
    assert found["code"] == 60
    assert found["f_1v80_27c_mhz"] == pytest.approx(1.0, abs=2e-6)
    expected = {"1v62_m40c": (1 - 0.0036) * (1 - 67 * slope), "1v62_125c": (1 - 0.0036) * (1 + 98 * slope),
                "1v98_m40c": (1 + 0.0036) * (1 - 67 * slope), "1v98_125c": (1 + 0.0036) * (1 + 98 * slope)}
    for name, ratio in expected.items():
        assert found[f"f_{name}_mhz"] == pytest.approx(ratio, abs=2e-6)
        assert found[f"error_{name}_pct"] == pytest.approx(abs(ratio - 1) * 100, abs=1e-3)
    assert found["max_error_pct"] == pytest.approx(abs(expected[worst] - 1) * 100, abs=1e-3)
    command = (bench / f"range_{worst}.sp").read_text()
    assert "alter vcode dc = 60" in command


def test_fullrange_fails_when_an_extreme_fails(bench, monkeypatch, capsys):
    monkeypatch.setenv("STANDIN_F0", str(1e6 / law(60) * 1e6))
    monkeypatch.setenv("STANDIN_FAIL_TEMP", "125")
    assert fullrange.main() == 1
    captured = capsys.readouterr()
    assert "exited with 1" in captured.err
    assert "max_error_pct" not in captured.out


def test_trimmed_picks_the_coarse_code_first(bench, monkeypatch, capsys):
    # 1 MHz at code 64 needs the 8.6 pF setting when the part runs 13% fast at 7.6 pF
    monkeypatch.setenv("STANDIN_F0", str(8.6 / 7.6 * 1e6 * 1e6 / law(64)))
    assert trimmed.main() == 0
    found = figures(capsys.readouterr().out)
    assert found["coarse"] == 2
    assert found["f_code64_mhz"] == pytest.approx(1.0, abs=2e-6)
    assert "alter vcoarse dc = 2" in (bench / "coarse2_code064.sp").read_text()


def test_trim_range_prints_the_ends_and_steps_at_the_picked_coarse_code(bench, monkeypatch, capsys):
    from hoiro import trimrange

    # A part 12% fast at 7.6 pF takes coarse code 2
    f0 = 1.12e6 * 1e6 / law(64)
    monkeypatch.setenv("STANDIN_F0", str(f0))
    assert trimrange.main() == 0
    found = figures(capsys.readouterr().out)
    scale = 7.6 / 8.6
    assert found["coarse"] == 2
    assert found["f_code0_mhz"] == pytest.approx(law(0, f0) * scale / 1e6, abs=2e-6)
    assert found["f_code127_mhz"] == pytest.approx(law(127, f0) * scale / 1e6, abs=2e-6)
    largest = max(law(code + 1) / law(code) - 1 for code in range(127)) * 100
    assert found["max_step_pct"] == pytest.approx(largest, abs=2e-3)
    assert "alter vcoarse dc = 2" in (bench / "osc_code127.sp").read_text()


def test_trim_range_fails_when_a_run_fails(bench, monkeypatch, capsys):
    from hoiro import trimrange

    monkeypatch.setenv("STANDIN_FAIL_CODE", "127")
    assert trimrange.main() == 1
    captured = capsys.readouterr()
    assert "exited with 1" in captured.err and not figures(captured.out)


CLOCK_DECK = """* settled transient on a known clock
vclk clk 0 pulse(0 1.8 0.2u 1n 1n {width} {period} {pulses})
rload clk 0 1k
.options num_threads=1
.control
{control}
wrdata clock.txt v(clk)
.endc
.end
"""


def clock_run(folder, control, period="1u", width="499n", pulses=""):
    (folder / "clock.sp").write_text(CLOCK_DECK.format(period=period, width=width, pulses=pulses, control="\n".join(control)))
    done = subprocess.run(["ngspice", "-b", "clock.sp"], cwd=folder, capture_output=True, text=True, check=True)
    assert "Error" not in done.stdout + done.stderr
    time, (clock,) = read(folder / "clock.txt", 1)
    return time, crossings(time, clock, 0.9, "rise")


@pytest.mark.parametrize("least, last", [(3, 2.2e-6), (5, 4.2e-6)])
def test_settled_transient_halts_at_the_least_rising_edge_of_a_steady_clock(tmp_path, least, last):
    # the clock rises at 0.2 us and every 1 us after
    time, rises = clock_run(tmp_path, runner.settled_transient(0.9, least, 8, 1e-4, "20u"))
    assert time[-1] == pytest.approx(last, abs=2e-9)
    assert len(rises) == least


def test_settled_transient_waits_for_the_periods_to_agree(tmp_path):
    # a source whose periods are 1, 0.9 and then 0.8 us
    control = runner.settled_transient(0.9, 3, 10, 1e-4, "20u")
    deck = CLOCK_DECK.replace("vclk clk 0 pulse(0 1.8 0.2u 1n 1n {width} {period} {pulses})",
                              "vclk clk 0 pwl(0 0 {points})")
    points = []
    edges = [0.2e-6, 1.2e-6] + [2.1e-6 + 0.8e-6 * count for count in range(12)]
    for edge in edges:
        points += [edge, 0.0, edge + 1e-9, 1.8, edge + 0.4e-6, 1.8, edge + 0.4e-6 + 1e-9, 0.0]
    (tmp_path / "clock.sp").write_text(deck.format(points=" ".join(f"{value:.6g}" for value in points),
                                                   control="\n".join(control)))
    subprocess.run(["ngspice", "-b", "clock.sp"], cwd=tmp_path, capture_output=True, check=True)
    time, (clock,) = read(tmp_path / "clock.txt", 1)
    rises = crossings(time, clock, 0.9, "rise")
    # three rises would do for a steady clock; here the run waits for two equal periods of 0.8 us
    assert len(rises) == 5
    assert rises[-1] - rises[-2] == pytest.approx(0.8e-6, rel=1e-4)


def test_settled_transient_runs_to_its_limit_when_the_clock_stops(tmp_path):
    time, rises = clock_run(tmp_path, runner.settled_transient(0.9, 5, 8, 1e-4, "20u"), pulses=2)
    assert time[-1] == pytest.approx(20e-6, abs=1e-9)
    assert len(rises) == 2


def test_settled_transient_stops_after_its_most_rising_edges(tmp_path):
    # a period that keeps growing never settles, so the run halts at the eighth rising edge
    control = runner.settled_transient(0.9, 3, 8, 1e-6, "40u")
    deck = CLOCK_DECK.replace("vclk clk 0 pulse(0 1.8 0.2u 1n 1n {width} {period} {pulses})", "vclk clk 0 pwl(0 0 {points})")
    points, edge = [], 0.2e-6
    for count in range(12):
        points += [edge, 0.0, edge + 1e-9, 1.8, edge + 0.3e-6, 1.8, edge + 0.3e-6 + 1e-9, 0.0]
        edge += 1e-6 * (1 + 0.01 * count)
    (tmp_path / "clock.sp").write_text(deck.format(points=" ".join(f"{value:.6g}" for value in points),
                                                   control="\n".join(control)))
    subprocess.run(["ngspice", "-b", "clock.sp"], cwd=tmp_path, capture_output=True, check=True)
    time, (clock,) = read(tmp_path / "clock.txt", 1)
    assert len(crossings(time, clock, 0.9, "rise")) == 8


@pytest.mark.parametrize("least, most", [(2, 8), (6, 5)])
def test_settled_transient_needs_sensible_counts(least, most):
    with pytest.raises(ValueError):
        runner.settled_transient(0.9, least, most)
