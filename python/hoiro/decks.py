"""Run plain bench decks on the signoff header and netlist, then the bench's measurement"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from . import cli, post
from .waveform import MeasureError

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|no such vector|Unable to open", re.M)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; run this through signoff")
    return value


def compose(deck, header, netlist):
    """The deck's body with the corner's header and the cells in front, as one runnable deck."""
    lines = Path(deck).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise MeasureError(f"{deck}: the first line must be a title")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *body, ".end", ""])


def simulate(deck, folder, header, netlist):
    """Run one deck in the run folder and fail on any ngspice error."""
    name = Path(deck).stem
    path = folder / f"{name}.sp"
    path.write_text(compose(deck, header, netlist))
    print(f"running {deck}", flush=True)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERROR.search(log):
        found = ERROR.search(log)
        raise MeasureError(f"{deck}: ngspice failed ({found[0].strip() if found else f'exit {done.returncode}'}); see {folder / (name + '.log')}")
    if "Doing analysis at TEMP" not in log:
        raise MeasureError(f"{deck}: ngspice ran no analysis")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(post.BENCHES))
    parser.add_argument("decks", nargs="+")
    args = parser.parse_args(argv)

    def measure():
        folder = Path(environment("SIGNOFF_DIR"))
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        vdd = post.corner_vdd()
        for deck in args.decks:
            simulate(deck, folder, header, netlist)
        post.BENCHES[args.bench](folder, vdd)

    return cli.run(measure, post.FIGURES[args.bench])


if __name__ == "__main__":
    sys.exit(main())
