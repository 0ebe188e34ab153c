import os
import shutil
import subprocess

import pytest

from conftest import CASES, figures
from hoiro import logic
from hoiro.logic import LogicError, parse_bench, parse_reset

CLEAN = (CASES / "logic_bench_clean.log").read_text()
WRONG_SIDE = (CASES / "logic_bench_bit_wrong_side.log").read_text()
RESET_CLEAN = (CASES / "logic_reset_clean.log").read_text()
RESET_TRIM = (CASES / "logic_reset_trim_not_reset.log").read_text()
SWEEP_CLEAN = (CASES / "logic_sweep_clean.log").read_text()
SWEEP_COUNT_NEAREST = (CASES / "logic_sweep_count_nearest.log").read_text()

PASSED_ON_WRONG_SIDE = {"stopped", "stopped_midway"}


def without(text, prefix):
    return "".join(line for line in text.splitlines(keepends=True) if not line.startswith(prefix))


# Logic bench log

def test_clean_log_has_every_case_passed():
    verdict = parse_bench(CLEAN)
    assert verdict.failed == {}
    assert sorted(verdict.passed) == sorted(logic.CASES)


def test_failed_cases_are_counted_and_named():
    verdict = parse_bench(WRONG_SIDE)
    assert len(verdict.failed) == 11
    assert set(verdict.failed) == set(logic.CASES) - PASSED_ON_WRONG_SIDE
    assert verdict.failed["above_range"].startswith("fail at coarse 3, trim 127, range end is coarse 3, trim 0")
    assert verdict.failed["trim_gap"].startswith("code 127 is 45.4262% off, the nearest code 63 0.8795%")
    assert set(verdict.passed) == PASSED_ON_WRONG_SIDE


@pytest.mark.parametrize("case", [logic.CASES[0], logic.CASES[-1]])
def test_one_failure_counts_first_or_last(case):
    text = CLEAN.replace(f"check {case} pass", f"check {case} FAIL code 57 is 0.6865% off 1 MHz")
    text = text.replace("cases failed: 0 of 13", "cases failed: 1 of 13")
    verdict = parse_bench(text)
    assert verdict.failed == {case: "code 57 is 0.6865% off 1 MHz"}
    assert len(verdict.passed) == len(logic.CASES) - 1


def test_missing_case_is_an_error():
    with pytest.raises(LogicError, match="no verdict for reset_midway"):
        parse_bench(without(CLEAN, "check reset_midway "))


def test_missing_bench_done_is_an_error():
    with pytest.raises(LogicError, match="does not end with 'bench done'"):
        parse_bench(without(CLEAN, "bench done"))


def test_time_limit_without_bench_done_is_an_error():
    text = CLEAN.split("check stopped pass")[0] + "check stopped FAIL simulation time limit of 60 ms reached\n"
    with pytest.raises(LogicError, match="bench done"):
        parse_bench(text)


@pytest.mark.parametrize("garbled", ["check coarse0 FAIL", "check coarse0 passed", "check coarse0 fail code 57",
                                     "ERROR: hoiro_cal_tb.sv:120: vvp error", "failures 0"])
def test_garbled_line_is_an_error(garbled):
    text = CLEAN.replace("check coarse0 pass", garbled)
    with pytest.raises(LogicError, match="cannot read"):
        parse_bench(text)


def test_unknown_or_repeated_case_is_an_error():
    with pytest.raises(LogicError, match="unknown case"):
        parse_bench(CLEAN.replace("bench done", "check coarse4 pass\nbench done"))
    with pytest.raises(LogicError, match="reported twice"):
        parse_bench(CLEAN.replace("bench done", "check coarse0 FAIL late\nbench done"))


def test_tally_must_agree_with_the_checks():
    with pytest.raises(LogicError, match="counts 0 of 13 cases failed, its checks say 1 of 13"):
        parse_bench(CLEAN.replace("check coarse0 pass", "check coarse0 FAIL coarse 1"))
    with pytest.raises(LogicError, match="0 lines of 'cases failed'"):
        parse_bench(without(CLEAN, "cases failed"))


# Sweep log

def test_clean_sweep_has_every_part_passed():
    verdict = parse_bench(SWEEP_CLEAN, logic.SWEEP_CASES, "the sweep log")
    assert verdict.failed == {}
    assert verdict.passed == list(logic.SWEEP_CASES)
    assert len(verdict.passed) == 400


def test_sweep_misses_are_counted_and_named():
    """The engine that picks the nearest count and fails every part on the wrong side of a range end."""
    verdict = parse_bench(SWEEP_COUNT_NEAREST, logic.SWEEP_CASES, "the sweep log")
    assert len(verdict.failed) == 42
    assert len(verdict.passed) == 358
    assert verdict.failed["sweep_163"] == "coarse 0 is 7.1339% off at code 64, the nearest coarse 1 6.9627%"
    assert verdict.failed["sweep_384"] == "fail with code 127 at coarse 0 5.14 counts off"
    assert "sweep_000" in verdict.passed and "sweep_400" not in verdict.failed


def test_sweep_and_bench_logs_are_not_swapped():
    with pytest.raises(LogicError, match="unknown case 'sweep_000'"):
        parse_bench(SWEEP_CLEAN)
    with pytest.raises(LogicError, match="unknown case 'coarse1_middle'"):
        parse_bench(CLEAN, logic.SWEEP_CASES, "the sweep log")


def test_missing_sweep_part_is_an_error():
    with pytest.raises(LogicError, match="the sweep log: no verdict for sweep_123$"):
        parse_bench(without(SWEEP_CLEAN, "check sweep_123 "), logic.SWEEP_CASES, "the sweep log")
    with pytest.raises(LogicError, match="counts 0 of 400 cases failed, its checks say 1 of 400"):
        parse_bench(SWEEP_CLEAN.replace("check sweep_123 pass", "check sweep_123 FAIL coarse 2"), logic.SWEEP_CASES)


# Reset test log

def test_reset_known_answers():
    assert parse_reset(RESET_CLEAN) == 0
    assert parse_reset(RESET_TRIM) == 7


@pytest.mark.parametrize("text, message", [
    (without(RESET_CLEAN, "unknown_outputs"), "0 lines of unknown_outputs"),
    (RESET_CLEAN.replace("bench done", "unknown_outputs = 0\nbench done"), "2 lines of unknown_outputs"),
    (RESET_CLEAN.replace("unknown_outputs = 0", "unknown_outputs = -1"), "cannot read"),
    (RESET_CLEAN.replace("unknown_outputs = 0", "unknown_outputs = x"), "cannot read"),
    (without(RESET_CLEAN, "bench done"), "does not end with"),
    ("", "does not end with"),
])
def test_bad_reset_log_is_an_error(text, message):
    with pytest.raises(LogicError, match=message):
        parse_reset(text)


# Command

@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    folder = tmp_path / "run"
    folder.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return folder


def standin_tools(tmp_path, monkeypatch, bench_log, reset_log, vvp_exit=0, sweep_log=SWEEP_CLEAN):
    """Stand-ins for iverilog and vvp that print the given logs."""
    binary = tmp_path / "bin"
    binary.mkdir()
    (tmp_path / "hoiro_cal_tb.txt").write_text(bench_log)
    (tmp_path / "hoiro_cal_reset_tb.txt").write_text(reset_log)
    (tmp_path / "hoiro_cal_sweep+sweep.txt").write_text(sweep_log)
    (binary / "iverilog").write_text('#!/bin/sh\nwhile [ "$1" != "-o" ]; do shift; done\ntouch "$2"\n')
    (binary / "vvp").write_text(f'#!/bin/sh\ncat "{tmp_path}/$(basename "$2" .vvp)$3.txt"\nexit {vvp_exit}\n')
    for name in ("iverilog", "vvp"):
        (binary / name).chmod(0o755)
    monkeypatch.setenv("PATH", f"{binary}{os.pathsep}{os.environ['PATH']}")


def test_command_prints_figures_and_failed_cases(tmp_path, monkeypatch, run_folder, capsys):
    standin_tools(tmp_path, monkeypatch, WRONG_SIDE, RESET_TRIM)
    assert logic.main([]) == 0
    output = capsys.readouterr().out
    assert figures(output) == {"failures": 11, "unknown_outputs": 7}
    assert "failed case above_range: fail at coarse 3, trim 127" in output
    assert "failed case stopped" not in output
    assert (run_folder / "hoiro_cal_tb.log").read_text() == WRONG_SIDE


@pytest.mark.parametrize("bench_log, reset_log, vvp_exit, message", [
    (without(CLEAN, "bench done"), RESET_CLEAN, 0, "logic bench log does not end with 'bench done'"),
    (CLEAN, without(RESET_CLEAN, "unknown_outputs"), 0, "0 lines of unknown_outputs"),
    (CLEAN, RESET_CLEAN, 1, "vvp failed on hoiro_cal_tb"),
])
def test_command_fails_without_figures(tmp_path, monkeypatch, run_folder, capsys, bench_log, reset_log, vvp_exit,
                                       message):
    standin_tools(tmp_path, monkeypatch, bench_log, reset_log, vvp_exit)
    assert logic.main([]) == 1
    captured = capsys.readouterr()
    assert figures(captured.out) == {}
    assert message in captured.err


def test_sweep_command_prints_and_records_misses(tmp_path, monkeypatch, run_folder, capsys):
    standin_tools(tmp_path, monkeypatch, CLEAN, RESET_CLEAN, sweep_log=SWEEP_COUNT_NEAREST)
    assert logic.main(["--sweep"]) == 0
    output = capsys.readouterr().out
    assert figures(output) == {"sweep_parts": 400, "sweep_misses": 42}
    assert "missed part sweep_163: coarse 0 is 7.1339% off at code 64" in output
    assert "missed part sweep_000" not in output
    summary = (run_folder / "sweep_summary.txt").read_text()
    assert summary.count("missed part ") == 42
    assert summary.endswith("sweep_parts = 400\nsweep_misses = 42\n")
    assert (run_folder / "hoiro_cal_sweep.log").read_text() == SWEEP_COUNT_NEAREST
    assert not (run_folder / "hoiro_cal_tb.log").exists()


@pytest.mark.parametrize("sweep_log, vvp_exit, message", [
    (without(SWEEP_CLEAN, "bench done"), 0, "the sweep log does not end with 'bench done'"),
    (SWEEP_CLEAN.replace("check sweep_000 pass", "check sweep_000 passed"), 0, "cannot read"),
    (SWEEP_CLEAN, 1, "vvp failed on hoiro_cal_sweep"),
])
def test_sweep_command_fails_without_figures(tmp_path, monkeypatch, run_folder, capsys, sweep_log, vvp_exit, message):
    standin_tools(tmp_path, monkeypatch, CLEAN, RESET_CLEAN, vvp_exit, sweep_log)
    (run_folder / "sweep_summary.txt").write_text("sweep_misses = 0\n")
    assert logic.main(["--sweep"]) == 1
    captured = capsys.readouterr()
    assert figures(captured.out) == {}
    assert message in captured.err
    assert not (run_folder / "sweep_summary.txt").exists()


def test_command_refuses_bad_input(tmp_path, monkeypatch, run_folder, capsys):
    for arguments in (["--fast"], ["--sweep", "--fast"], ["--sweep", "--sweep"], ["sweep"]):
        assert logic.main(arguments) == 1
        assert "unknown arguments" in capsys.readouterr().err
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main([]) == 1
    assert "iverilog is not installed" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_DIR")
    assert logic.main([]) == 1
    assert "SIGNOFF_DIR not set" in capsys.readouterr().err


# Icarus and Verilator on the RTL, both a few seconds

def test_engine_passes_both_benches(run_folder, capsys):
    assert logic.main([]) == 0
    assert figures(capsys.readouterr().out) == {"failures": 0, "unknown_outputs": 0}


def test_rtl_lint_is_clean():
    verilator = shutil.which("verilator")
    assert verilator, "verilator is not installed"
    linted = subprocess.run([verilator, "--lint-only", "-Wall", str(logic.RTL)], capture_output=True, text=True, timeout=120)
    assert linted.returncode == 0, linted.stdout + linted.stderr
    assert "%Warning" not in linted.stdout + linted.stderr
