"""Calibration engine through the stock OpenROAD flow on sky130hd"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "flow" / "hoiro_cal"
CONFIG = DESIGN / "config.mk"
SDC = DESIGN / "constraint.sdc"
TIMING = DESIGN / "timing.tcl"
ANTENNA = DESIGN / "antenna.tcl"
RTL = ROOT / "rtl" / "hoiro_cal.sv"
WORK = ROOT / "build" / "flow"

KIT = "sky130A"
PLATFORM = "sky130hd"
LIBERTY = Path(KIT) / "libs.ref" / "sky130_fd_sc_hd" / "lib"
TOOLS = ("make", "yosys", "openroad", "klayout")
TARGETS = ("finish", "drc")

WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)$", re.MULTILINE)
WARNING = re.compile(r"^(?:Warning: |Error: |\[WARNING |\[ERROR ).*$", re.MULTILINE)
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", re.MULTILINE)
ROUTE_DRC = "detailedroute__route__drc_errors"
PROGRESS = [
    (re.compile(r"^(Running \S+, stage \S+|\[ERROR .*)$"), "{0}"),
    (re.compile(r"scripts/synth\.sh \S*/(\w+)\.tcl"), "Running yosys, {1}"),
    (re.compile(r"klayout\.sh -zz -rd design_name="), "Running KLayout, GDS"),
    (re.compile(r"klayout\.sh -zz -rd in_gds="), "Running KLayout, DRC of the GDS"),
]


class FlowError(Exception):
    """A tool is missing, the flow failed, or a report is missing or garbled."""


class SetupError(FlowError):
    """The environment or the project cannot run the flow."""


# Report parsing

def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such report")
    return path.read_text(errors="replace")


def slack_value(text, path):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{path}: slack {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{path}: slack {text!r} is not finite, so no path was timed")
    return value


def corner_slacks(path):
    """Worst setup and hold slack of one corner's timing report, in ns."""
    text = read_report(path)
    warning = WARNING.search(text)
    if warning:
        raise FlowError(f"{path}: the timing session warns: {warning[0]}")
    found = {}
    for check, value in WORST_SLACK.findall(text):
        if check in found:
            raise FlowError(f"{path}: more than one worst {check} slack")
        found[check] = slack_value(value, path)
    for check in ("max", "min"):
        if check not in found:
            raise FlowError(f"{path}: no worst {check} slack")
    return found["max"], found["min"]


def worst_slacks(reports):
    """Worst setup and hold slack over {corner: report path}, each with the corner that sets it."""
    if not reports:
        raise FlowError("no corner was timed")
    slacks = {corner: corner_slacks(path) for corner, path in reports.items()}
    setup = min(slacks, key=lambda corner: slacks[corner][0])
    hold = min(slacks, key=lambda corner: slacks[corner][1])
    return slacks, (slacks[setup][0], setup), (slacks[hold][1], hold)


def antenna_nets(path):
    """Nets that break the antenna rule, from check_antennas."""
    found = ANTENNA_NETS.findall(read_report(path))
    if len(found) != 1:
        raise FlowError(f"{path}: {len(found)} antenna summaries, expected one")
    return int(found[0])


def route_drc(path):
    """Violations left by the detailed router, from the flow's metrics of the routing step."""
    text = read_report(path)
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict) or ROUTE_DRC not in metrics:
        raise FlowError(f"{path}: no {ROUTE_DRC}")
    value = metrics[ROUTE_DRC]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{path}: {ROUTE_DRC} {value!r} is not a count")
    return value


def gds_drc(path):
    """Markers in KLayout's DRC database of the final GDS."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such report")
    try:
        database = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise FlowError(f"{path}: not a DRC database ({error})") from None
    items = database.find("items")
    if database.tag != "report-database" or items is None:
        raise FlowError(f"{path}: no items section")
    return len(items.findall("item"))


# Environment

def flow_home(environment):
    text = environment.get("FLOW_HOME")
    if not text:
        raise SetupError("FLOW_HOME is not set; point it at the flow folder of OpenROAD-flow-scripts")
    home = Path(text)
    if not (home / "Makefile").is_file():
        raise SetupError(f"FLOW_HOME={home}: no Makefile of OpenROAD-flow-scripts there")
    if not (home / "platforms" / PLATFORM / "config.mk").is_file():
        raise SetupError(f"FLOW_HOME={home}: no {PLATFORM} platform")
    return home


def kit_root(environment):
    kit = environment.get("PDK", KIT)
    if kit != KIT:
        raise SetupError(f"PDK={kit}: the flow is set up for {KIT} only")
    root = Path(environment.get("PDK_ROOT") or "/opt/pdk")
    if not (root / LIBERTY).is_dir():
        raise SetupError(f"no {KIT} kit under {root}: missing {root / LIBERTY}")
    return root


def flow_settings(home, environment, names):
    """Values of the flow's variables for this configuration, as the flow's Makefile sets them."""
    command = ["make", "-s", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"FLOW_HOME={home}",
               f"WORK_HOME={WORK}", *(f"print-{name}" for name in names)]
    done = subprocess.run(command, cwd=ROOT, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if done.returncode != 0:
        lines = (done.stderr or done.stdout).strip().splitlines() or ["no output"]
        raise SetupError(f"the flow cannot read {CONFIG}: {lines[-1]}")
    values = {}
    for line in done.stdout.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.split()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise SetupError(f"{CONFIG} sets no {', '.join(missing)}")
    return values


def libraries(home, environment):
    """Liberty files of each corner that the flow repairs, from the configuration."""
    corners = flow_settings(home, environment, ["CORNERS"])["CORNERS"]
    keys = {corner: f"{corner.upper()}_LIB_FILES" for corner in corners}
    settings = flow_settings(home, environment, list(keys.values()))
    found = {corner: [Path(word) for word in settings[key]] for corner, key in keys.items()}
    missing = [str(path) for paths in found.values() for path in paths if not path.is_file()]
    if missing:
        raise SetupError(f"no Liberty view: missing {', '.join(missing)}")
    return found


def sources(environment):
    """The RTL that the configuration reads: VERILOG_FILES if set, else the engine."""
    given = environment.get("VERILOG_FILES")
    files = [Path(word) for word in given.split()] if given else [RTL]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise SetupError(f"no RTL: missing {', '.join(missing)}")
    return files


def cores(environment):
    text = environment.get("NUM_CORES") or "2"
    if not text.isdigit() or int(text) < 1:
        raise SetupError(f"NUM_CORES={text!r} is not a positive whole number")
    return int(text)


def check_project():
    for path in (CONFIG, SDC, TIMING, ANTENNA, DESIGN / "post_cts.tcl"):
        if not path.is_file():
            raise SetupError(f"{path}: no such file")
    for name in re.findall(r"(?m)^\s*source\s+(\S+)", SDC.read_text()):
        if not Path(name).is_file():
            raise SetupError(f"{SDC} sources {name}, which is missing")


def check_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise SetupError(f"not installed: {', '.join(missing)}")


# Runs

def progress(line):
    """A progress message for a line of the flow's output, or None."""
    for pattern, message in PROGRESS:
        found = pattern.search(line)
        if found:
            return message.format(found[0].strip(), *found.groups())
    return None


def run_logged(command, log, cwd, environment, echo=None):
    """Run a command with its output in `log`, printing what `echo` makes of each line."""
    with open(log, "w") as stream:
        try:
            process = subprocess.Popen(command, cwd=cwd, env=environment, stdin=subprocess.DEVNULL,
                                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
        except FileNotFoundError:
            raise SetupError(f"{command[0]} is not installed") from None
        for line in process.stdout:
            stream.write(line)
            message = echo(line) if echo else None
            if message:
                print(message, flush=True)
        process.wait()
    if process.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"{command[0]} exited with {process.returncode}; see {log}")


def run_flow(home, environment):
    command = ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"FLOW_HOME={home}",
               f"WORK_HOME={WORK}", *TARGETS]
    print(f"running the flow in {WORK}", flush=True)
    run_logged(command, WORK / "flow.log", WORK, environment, progress)


def openroad(script, log, environment):
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(script)]
    run_logged(command, log, WORK, environment)


def results(name):
    return WORK / name / PLATFORM / "hoiro_cal" / "base"


def time_corners(found, environment):
    """Time the final layout at each corner in a session of its own."""
    folder = WORK / "timing"
    folder.mkdir()
    final = results("results")
    reports = {}
    for corner, liberty in found.items():
        print(f"timing the routed design at the {corner} corner ({', '.join(path.name for path in liberty)})", flush=True)
        report = folder / f"{corner}.rpt"
        openroad(TIMING, report, environment | {
            "HOIRO_LIBERTY": " ".join(map(str, liberty)), "HOIRO_ODB": str(final / "6_final.odb"),
            "HOIRO_SPEF": str(final / "6_final.spef"), "HOIRO_SDC": str(SDC)})
        reports[corner] = report
    return reports


def check_antennas(environment):
    print("checking antennas on the final layout", flush=True)
    report = WORK / "timing" / "antenna.rpt"
    openroad(ANTENNA, report, environment | {"HOIRO_ODB": str(results("results") / "6_final.odb"),
                                             "HOIRO_ANTENNA_DETAILS": str(WORK / "timing" / "antenna_nets.rpt")})
    return report


def figures(reports, antenna_report):
    """Every figure of the run, in print order."""
    slacks, setup, hold = worst_slacks(reports)
    lines = []
    for corner, (corner_setup, corner_hold) in slacks.items():
        lines.append(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        lines.append(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    routing = route_drc(results("logs") / "5_2_route.json")
    antennas = antenna_nets(antenna_report)
    layout = gds_drc(results("reports") / "6_drc.lyrdb")
    lines += [f"route_drc = {routing}", f"antenna_nets = {antennas}", f"gds_drc = {layout}",
              f"setup_slack_ns = {setup[0]:.4f}", f"hold_slack_ns = {hold[0]:.4f}",
              f"violations = {routing + antennas + layout}"]
    print(f"worst setup at the {setup[1]} corner, worst hold at the {hold[1]} corner", flush=True)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    environment = dict(os.environ)
    try:
        home = flow_home(environment)
        kit = kit_root(environment)
        rtl = sources(environment)
        threads = cores(environment)
        check_project()
        check_tools()
        environment |= {"FLOW_HOME": str(home), "PDK_ROOT": str(kit), "NUM_CORES": str(threads)}
        found = libraries(home, environment)
    except SetupError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"flow of {', '.join(str(path) for path in rtl)} on {PLATFORM}, {threads} cores", flush=True)

    try:
        # Clear the last result, so that a failed run leaves no figures behind
        shutil.rmtree(WORK, ignore_errors=True)
        WORK.mkdir(parents=True)

        run_flow(home, environment)
        reports = time_corners(found, environment)
        antenna_report = check_antennas(environment)
        lines = figures(reports, antenna_report)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Write the figures beside the flow, then print them
    partial = WORK / "figures.txt.tmp"
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(WORK / "figures.txt")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
