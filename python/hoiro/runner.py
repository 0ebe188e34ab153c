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

# Each run halts at the clock's fifth rising edge, which leaves three settled periods after the
# first, and runs to LIMIT only when the clock stops, which the measurement then refuses.
RISES = 5
LIMIT = "16u"

# ngspice takes the print step as its largest time step when none is given. 5 ns lets the ramps
# run in long steps while the edges set their own, and the frequencies agree with 1 ns steps
# within 5e-5.
STEP = "5n"

CODES = range(128)
COARSE_CODES = range(4)

# Coarse code 1 gives 7.6 pF timing capacitors, the setting of the fixed-code benches.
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


def counted_transient(level, rises=RISES, limit=LIMIT):
    """Control lines of a transient that halts once v(clk) has risen `rises` times, or runs on to `limit`.

    Each halt is an ngspice breakpoint on the clock's level, so the run resumes exactly where it
    paused and the waveform is the one an uninterrupted run would give.
    """
    if rises < 1:
        raise ValueError(f"a transient must wait for at least one rising edge, not {rises}")
    return ["set rises = 1", f"stop when v(clk) > {level:g}", f"tran {STEP} {limit}",
            f"while $rises < {rises}",
            "  delete all", f"  stop when v(clk) < {level:g}", "  resume",
            "  delete all", f"  stop when v(clk) > {level:g}", "  resume",
            "  let rises = $rises + 1", '  set rises = "$&rises"',
            "end", "delete all"]


def control(code, vdd, temp, waveform, coarse=NOMINAL_COARSE, rises=RISES):
    """Run one transient at a trim code, coarse code, supply and temperature, and write the clock and both resets."""
    if code not in CODES:
        raise ValueError(f"trim code {code} is outside 0 to 127")
    if coarse not in COARSE_CODES:
        raise ValueError(f"coarse code {coarse} is outside 0 to 3")
    lines = [f"alter vcode dc = {code}", f"alter vcoarse dc = {coarse}", f"alter vdd dc = {vdd:g}"]
    if temp is not None:
        lines.append(f"option temp = {temp:g}")
    lines += counted_transient(vdd / 2, rises)
    lines.append(f"wrdata {waveform.name} v(clk) v(xdut.rst1) v(xdut.rst2)")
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


def simulate(setting, name, code, vdd=None, temp=None, netlist=None, coarse=NOMINAL_COARSE, rises=RISES):
    """Settled frequency of one transient, by default at the corner's own supply and temperature.

    A temperature other than the corner's is set by `option temp` in the control section, because
    the header holds its own `.temp`.
    """
    vdd = setting.vdd if vdd is None else vdd
    celsius = setting.temp if temp is None else temp
    waveform, source, log = (setting.folder / f"{name}{suffix}" for suffix in (".txt", ".sp", ".log"))
    waveform.unlink(missing_ok=True)
    source.write_text(deck(setting.header, netlist or setting.netlist, control(code, vdd, temp, waveform, coarse, rises)))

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
    return Run(oscillator(waveform, vdd / 2), waveform, vdd, celsius)
