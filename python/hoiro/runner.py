"""Whole-oscillator transients for the command benches"""

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .post import oscillator

ROOT = Path(__file__).resolve().parents[2]
TESTBENCH = ROOT / "benches" / "oscillator.inc"
OPTIONS = "reltol=1e-4 trtol=1 num_threads=1"

# Each run halts once the clock has risen LEAST times and its last two periods agree within
# SETTLING, or after MOST rising edges. It runs on to LIMIT only when the clock stops, which
# the measurement then refuses.
LEAST = 4
MOST = 16
SETTLING = 5e-5
LIMIT = "32u"

# ngspice takes the print step as its largest time step when none is given. 5 ns lets the ramps
# run in long steps while the edges set their own, and the frequencies agree with 1 ns steps
# within 5e-5.
STEP = "5n"

CODES = range(128)
COARSE_CODES = range(4)

# Coarse code 1 gives 7.4 pF timing capacitors, the setting of the fixed-code benches.
NOMINAL_COARSE = 1

LOG_ERRORS = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|no such command"
    r"|unable to open input file|^\s*undefined parameter|too (few|many) parameters for subcircuit|is not a valid .* line, ignored",
    re.IGNORECASE | re.MULTILINE)
ANALYSIS_TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")


class SimulationError(Exception):
    """ngspice did not run, or its log shows that a result is not to be trusted."""


@dataclass(frozen=True)
class Setting:
    header: Path
    netlist: Path
    folder: Path
    corner: str
    vdd: float
    temp: float
    seed: str = ""

    @classmethod
    def from_environment(cls, environment=None):
        environment = os.environ if environment is None else environment
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not environment.get(name)]
        if missing:
            raise SimulationError(f"{', '.join(missing)} not set; run this bench through signoff")
        setting = cls(Path(environment["SIGNOFF_HEADER"]).resolve(), Path(environment["SIGNOFF_NETLIST"]).resolve(),
                      Path(environment["SIGNOFF_DIR"]).resolve(), environment["SIGNOFF_CORNER"],
                      number(environment["SIGNOFF_VDD"], "SIGNOFF_VDD"), number(environment["SIGNOFF_TEMP"], "SIGNOFF_TEMP"),
                      environment.get("SIGNOFF_SEED", ""))
        for path in (setting.header, setting.netlist):
            if not path.is_file():
                raise SimulationError(f"{path}: no such file")
        if not setting.folder.is_dir():
            raise SimulationError(f"{setting.folder}: no such folder")
        return setting


@dataclass(frozen=True)
class Run:
    frequency: float
    waveform: Path
    vdd: float
    temp: float


def number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise SimulationError(f"{name} is not finite: {text!r}")
    return value


def testbench():
    """The testbench core, with its includes made absolute so that the deck can run in any folder."""
    if not TESTBENCH.is_file():
        raise SimulationError(f"{TESTBENCH}: no such file")

    def absolute(match):
        path = Path(match[2].strip("\"'"))
        return f'{match[1]}"{path if path.is_absolute() else ROOT / path}"'

    return re.sub(r"(?im)^(\.include\s+)(\S+)\s*$", absolute, TESTBENCH.read_text())


def deck(header, netlist, control):
    return "\n".join([
        "* HOIRO whole-oscillator transient",
        f'.include "{header}"',
        f'.include "{netlist}"',
        testbench(),
        f".options {OPTIONS}",
        ".control",
        *control,
        ".endc",
        ".end",
        ""])


def settled_transient(level, least=LEAST, most=MOST, settling=SETTLING, limit=LIMIT):
    """Control lines of a transient that halts once the clock has settled, or runs on to `limit`.

    Each halt is an ngspice breakpoint on v(clk) crossing `level`, so the run resumes exactly where
    it paused and the waveform is the one an uninterrupted run would give. After `least` rising
    edges the run halts as soon as the last two periods agree within `settling`, and after `most`
    edges in any case.
    """
    if not 2 < least <= most:
        raise ValueError(f"a settled transient needs 2 < least <= most, not {least} and {most}")
    return ["set level = " + f"{level:g}", "stop when v(clk) > $level", f"tran {STEP} {limit}",
            "let rises = 1", "let last = time[length(time) - 1]", "let period = 1", "let change = 1",
            f"while (rises < {least}) or ((change > {settling:g}) and (rises < {most}))",
            "  delete all", "  stop when v(clk) < $level", "  resume",
            "  delete all", "  stop when v(clk) > $level", "  resume",
            "  let now = time[length(time) - 1]", "  let change = abs((now - last) / (period + 1e-18) - 1)",
            "  let period = now - last", "  let last = now", "  let rises = rises + 1",
            "end", "delete all"]


def control(code, vdd, temp, waveform, coarse=NOMINAL_COARSE, vectors=()):
    """Run one transient at a trim code, coarse code, supply and temperature, and write the clock, both resets
    and any further vectors."""
    if code not in CODES:
        raise ValueError(f"trim code {code} is outside 0 to 127")
    if coarse not in COARSE_CODES:
        raise ValueError(f"coarse code {coarse} is outside 0 to 3")
    lines = [f"alter vcode dc = {code}", f"alter vcoarse dc = {coarse}", f"alter vdd dc = {vdd:g}"]
    if temp is not None:
        lines.append(f"option temp = {temp:g}")
    lines += settled_transient(vdd / 2)
    lines.append(" ".join([f"wrdata {waveform.name} v(clk) v(xdut.rst1) v(xdut.rst2)", *vectors]))
    return lines


def check_log(text, temp, log):
    found = LOG_ERRORS.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0].strip()
        raise SimulationError(f"{log}: {line}")
    temperatures = [float(value) for value in ANALYSIS_TEMPERATURE.findall(text)]
    if not temperatures:
        raise SimulationError(f"{log}: no analysis ran")
    if any(abs(value - temp) > 0.01 for value in temperatures):
        raise SimulationError(f"{log}: the analysis ran at {temperatures[-1]:g} C, not {temp:g} C")


def simulate(setting, name, code, vdd=None, temp=None, netlist=None, coarse=NOMINAL_COARSE):
    """Settled frequency of one transient, by default at the corner's own supply and temperature."""
    found = transient(setting, name, code, vdd, temp, netlist, coarse)
    return Run(oscillator(found.waveform, found.vdd / 2), found.waveform, found.vdd, found.temp)


def transient(setting, name, code, vdd=None, temp=None, netlist=None, coarse=NOMINAL_COARSE, vectors=()):
    """Run one transient and check its log. The Run holds no frequency.

    A temperature other than the corner's is set by `option temp` in the control section, because
    the header holds its own `.temp`.
    """
    vdd = setting.vdd if vdd is None else vdd
    celsius = setting.temp if temp is None else temp
    waveform, source, log = (setting.folder / f"{name}{suffix}" for suffix in (".txt", ".sp", ".log"))
    waveform.unlink(missing_ok=True)
    source.write_text(deck(setting.header, netlist or setting.netlist, control(code, vdd, temp, waveform, coarse, vectors)))

    # Write no .spiceinit in the run folder. ngspice would read it in place of the one that
    # SPICE_USERINIT_DIR names, which selects the kit's compatibility mode.
    try:
        with open(log, "wb") as stream:
            done = subprocess.run(["ngspice", "-b", source.name], cwd=setting.folder, stdin=subprocess.DEVNULL, stdout=stream,
                                  stderr=subprocess.STDOUT, env=os.environ | {"OMP_NUM_THREADS": "1"})
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    if done.returncode != 0:
        raise SimulationError(f"{log}: ngspice exited with {done.returncode}")
    check_log(log.read_text(errors="replace"), celsius, log)
    return Run(math.nan, waveform, vdd, celsius)
