"""Logic benches of the calibration engine in Icarus Verilog"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "hoiro_cal.sv"
BENCH = ROOT / "benches" / "hoiro_cal_tb.sv"
RESET_BENCH = ROOT / "benches" / "hoiro_cal_reset_tb.sv"
COMPILE = ("-g2012", "-Wall", "-Wno-timescale")

# The benches end within seconds and the sweep within about a minute, each with its own limit in simulated time.
WALL_SECONDS = 600

CASES = ("coarse1_middle", "coarse0", "coarse3", "range_end_code0", "range_end_code127", "above_range",
         "below_range", "trim_gap", "stopped", "stopped_midway", "reset_midway", "start_while_busy", "second_calibration")
SWEEP_PARTS = 400
SWEEP_CASES = tuple(f"sweep_{number:03d}" for number in range(SWEEP_PARTS))
SWEEP = "hoiro_cal_sweep"
SWEEP_SUMMARY = "sweep_summary.txt"
USAGE = "usage: python3 -m hoiro.logic [--sweep]"

DONE = "bench done"
CHECK = re.compile(r"check (\w+) (?:(pass)|FAIL (\S.*))")
PROGRESS = re.compile(r"case \w+: .+")
TALLY = re.compile(r"cases failed: (\d+) of (\d+)")
UNKNOWN = re.compile(r"unknown_outputs = (\d+)")
RESET_PROGRESS = re.compile(r"(reset taken|reset released|calibration started) at \d+\.\d+ ns"
                            r"|output bit \d+ unknown at \d+\.\d+ ns|cycles checked: \d+")


class LogicError(Exception):
    """A logic bench did not run, or its log cannot be read."""


class Verdict(NamedTuple):
    failed: dict
    passed: list


def lines_of(text, name):
    lines = [line.rstrip() for line in text.splitlines()]
    while lines and not lines[-1]:
        lines.pop()
    if not lines or lines[-1] != DONE:
        raise LogicError(f"{name} does not end with '{DONE}'")
    return lines[:-1]


def parse_bench(text, cases=CASES, name="the logic bench log"):
    """Failed cases with their findings, and passed cases, from the logic bench's log."""
    failed, passed, tallies = {}, [], []
    for number, line in enumerate(lines_of(text, name), 1):
        if not line or PROGRESS.fullmatch(line):
            continue
        tally = TALLY.fullmatch(line)
        if tally:
            tallies.append(tuple(int(value) for value in tally.groups()))
            continue
        match = CHECK.fullmatch(line)
        if not match:
            raise LogicError(f"{name}, line {number}: cannot read {line!r}")
        case, ok, detail = match.groups()
        if case not in cases:
            raise LogicError(f"{name}, line {number}: unknown case {case!r}")
        if case in failed or case in passed:
            raise LogicError(f"{name}, line {number}: case {case} reported twice")
        if ok:
            passed.append(case)
        else:
            failed[case] = detail
    missing = [case for case in cases if case not in failed and case not in passed]
    if missing:
        raise LogicError(f"{name}: no verdict for {', '.join(missing)}")

    # Hold the verdicts against the bench's own count
    if len(tallies) != 1:
        raise LogicError(f"{name}: {len(tallies)} lines of 'cases failed', expected one")
    if tallies[0] != (len(failed), len(cases)):
        raise LogicError(f"{name}: the bench counts {tallies[0][0]} of {tallies[0][1]} cases failed, "
                         f"its checks say {len(failed)} of {len(cases)}")
    return Verdict(failed, passed)


def parse_reset(text, name="the reset test log"):
    """The count of output bits seen unknown after reset, from the reset test's log."""
    counts = []
    for number, line in enumerate(lines_of(text, name), 1):
        if not line or RESET_PROGRESS.fullmatch(line):
            continue
        match = UNKNOWN.fullmatch(line)
        if not match:
            raise LogicError(f"{name}, line {number}: cannot read {line!r}")
        counts.append(int(match.group(1)))
    if len(counts) != 1:
        raise LogicError(f"{name}: {len(counts)} lines of unknown_outputs, expected one")
    return counts[0]


def tool(name):
    path = shutil.which(name)
    if not path:
        raise LogicError(f"{name} is not installed (Icarus Verilog)")
    return path


def simulate(bench, folder, plusargs=(), stem=None):
    """Compile one bench with the RTL, run it, and return its log."""
    for source in (RTL, bench):
        if not source.is_file():
            raise LogicError(f"{source}: no such file")
    stem = stem or bench.stem
    program = folder / f"{stem}.vvp"
    log = folder / f"{stem}.log"
    compile_log = folder / f"{stem}.compile.log"
    for path in (program, log, compile_log):
        path.unlink(missing_ok=True)

    # Compile
    print(f"compiling {bench.relative_to(ROOT)}", flush=True)
    compiled = subprocess.run([tool("iverilog"), *COMPILE, "-o", str(program), str(RTL), str(bench)],
                              capture_output=True, text=True, timeout=WALL_SECONDS)
    compile_log.write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not program.is_file():
        raise LogicError(f"iverilog failed on {bench.name} (exit {compiled.returncode}); see {compile_log}")

    # Run, then write the log whole
    print(f"running {stem}", flush=True)
    try:
        ran = subprocess.run([tool("vvp"), "-n", str(program), *plusargs], capture_output=True, text=True,
                             timeout=WALL_SECONDS)
    except subprocess.TimeoutExpired:
        raise LogicError(f"vvp ran {stem} for more than {WALL_SECONDS} s") from None
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LogicError(f"vvp failed on {stem} (exit {ran.returncode}); see {log}")
    if ran.stderr.strip():
        raise LogicError(f"vvp wrote to stderr on {stem}; see {log}")
    return ran.stdout


def run_benches(folder):
    """Figure lines of the logic bench and the reset test."""
    verdict = parse_bench(simulate(BENCH, folder))
    print(f"logic bench: {len(verdict.passed)} cases passed, {len(verdict.failed)} failed", flush=True)
    unknown = parse_reset(simulate(RESET_BENCH, folder))
    lines = [f"failed case {case}: {detail}" for case, detail in verdict.failed.items()]
    return lines + [f"failures = {len(verdict.failed)}", f"unknown_outputs = {unknown}"]


def run_sweep(folder):
    """Figure lines of the sweep of parts over the oscillator law, also written to the summary file."""
    summary = folder / SWEEP_SUMMARY
    summary.unlink(missing_ok=True)
    verdict = parse_bench(simulate(BENCH, folder, ("+sweep",), SWEEP), SWEEP_CASES, "the sweep log")
    lines = [f"missed part {case}: {detail}" for case, detail in verdict.failed.items()]
    lines += [f"sweep_parts = {SWEEP_PARTS}", f"sweep_misses = {len(verdict.failed)}"]
    summary.write_text("".join(f"{line}\n" for line in lines))
    return lines


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        sweep = arguments == ["--sweep"]
        if arguments and not sweep:
            raise LogicError(f"unknown arguments {' '.join(arguments)!r}; {USAGE}")
        if not os.environ.get("SIGNOFF_DIR"):
            raise LogicError("SIGNOFF_DIR not set; run this bench through signoff or make")
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        if not folder.is_dir():
            raise LogicError(f"{folder}: no such folder")
        lines = run_sweep(folder) if sweep else run_benches(folder)
    except (LogicError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
