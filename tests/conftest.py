import os
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

CASES = Path(__file__).parent / "cases"
CELLS = CASES / "mismatch_cells.spice"
STANDIN = CASES / "standin_ngspice.py"


@pytest.fixture
def sample(tmp_path, monkeypatch):
    """A run folder for one mismatch sample, and the stand-in simulator on PATH."""
    folder = tmp_path / "run"
    folder.mkdir()
    binary = tmp_path / "bin"
    binary.mkdir()
    (binary / "ngspice").symlink_to(STANDIN)
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=1\n.option seed=3\n.temp 27\n.param vdd=1.8\n")
    monkeypatch.setenv("PATH", f"{binary}{os.pathsep}{os.environ['PATH']}")
    for name in list(os.environ):
        if name.startswith("STANDIN_"):
            monkeypatch.delenv(name)
    values = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": CELLS, "SIGNOFF_DIR": folder, "SIGNOFF_CORNER": "tt",
              "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": "3"}
    for name, value in values.items():
        monkeypatch.setenv(name, str(value))
    return folder


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}
