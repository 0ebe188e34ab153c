#!/usr/bin/env python3
"""Stand-in for make on the flow and for openroad on its reports"""

import os
import shutil
import sys
from pathlib import Path

CASES = Path(__file__).resolve().parent
DESIGN = Path("sky130hd") / "hoiro_cal" / "base"
LIBERTY = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "lib"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}


def variables():
    folder = Path(os.environ["PDK_ROOT"]) / LIBERTY
    found = {"CORNERS": " ".join(CORNERS)}
    for corner, name in CORNERS.items():
        found[f"{corner.upper()}_LIB_FILES"] = str(folder / name)
    return found


def make(arguments):
    printed = [argument[len("print-"):] for argument in arguments if argument.startswith("print-")]
    if printed:
        if os.environ.get("STANDIN_FLOW") == "unreadable":
            print("config.mk:12: *** missing separator.  Stop.", file=sys.stderr)
            return 2
        for name in printed:
            print(f"{name}: {variables().get(name, '')}")
        return 0

    settings = dict(argument.split("=", 1) for argument in arguments if "=" in argument)
    work = Path(settings["WORK_HOME"])
    print("Running floorplan.tcl, stage 2_1_floorplan")
    if os.environ.get("STANDIN_FLOW") == "fail":
        print("[ERROR GPL-0302] Use a higher -density or re-floorplan with a larger core area.")
        return 2

    # Lay out the results and reports that the bench reads
    for folder in ("results", "logs", "reports"):
        (work / folder / DESIGN).mkdir(parents=True, exist_ok=True)
    (work / "results" / DESIGN / "6_final.odb").write_text("odb\n")
    (work / "results" / DESIGN / "6_final.spef").write_text("spef\n")
    shutil.copyfile(CASES / "flow_route_violations.json", work / "logs" / DESIGN / "5_2_route.json")
    shutil.copyfile(CASES / "flow_drc_violations.lyrdb", work / "reports" / DESIGN / "6_drc.lyrdb")
    print("Running final_report.tcl, stage 6_report")
    return 0


def openroad(arguments):
    script = Path(arguments[-1]).name
    if script == "timing.tcl":
        corner = "slow" if "__ss_" in os.environ["HOIRO_LIBERTY"] else "fast"
        print((CASES / f"flow_timing_{corner}.rpt").read_text(), end="")
    elif script == "antenna.tcl":
        Path(os.environ["HOIRO_ANTENNA_DETAILS"]).write_text("")
        print((CASES / "flow_antenna_violations.rpt").read_text(), end="")
    else:
        print(f"unknown script {script}")
        return 1
    return 0


def main():
    tool = Path(sys.argv[0]).name
    if tool == "make":
        return make(sys.argv[1:])
    if tool == "openroad":
        return openroad(sys.argv[1:])
    return 0


if __name__ == "__main__":
    sys.exit(main())
