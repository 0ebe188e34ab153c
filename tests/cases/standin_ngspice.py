#!/usr/bin/env python3
"""Stand-in for ngspice -b on a whole-oscillator deck"""

import os
import re
import sys
from pathlib import Path


def setting(text, pattern, default=None):
    found = re.search(pattern, text, re.MULTILINE)
    if found is None:
        if default is None:
            sys.exit(f"no match for {pattern}")
        return default
    return float(found[1])


def main():
    deck = Path(sys.argv[-1]).read_text()
    includes = re.findall(r'^\.include "([^"]+)"', deck, re.MULTILINE)
    for path in includes:
        if not Path(path).is_file():
            print(f"Error: Could not find include file {path}")
            return 1
    # Reference sweep over every code: current follows the trim law, the threshold is fixed
    if re.search(r"^dc vcode_ref 0 127 ", deck, re.MULTILINE):
        f0 = float(os.environ.get("STANDIN_F0", "1e6"))
        with open("sweep.txt", "w") as stream:
            for code in range(128):
                current = 4.6e-6 * f0 / 1e6 * (320 + code) / (447 - code)
                stream.write(f" {code:.12e} {current:.6e} {code:.12e} {0.29:.6e} {code:.12e} {0.07:.6e}\n")
        print("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000")
        return 0

    code = int(setting(deck, r"^alter vcode dc = (\S+)"))
    coarse = int(setting(deck, r"^alter vcoarse dc = (\S+)", 1))
    vdd = setting(deck, r"^alter vdd dc = (\S+)")
    temp = setting(deck, r"^option temp = (\S+)", setting(Path(includes[0]).read_text(), r"^\.temp (\S+)"))
    waveform = re.search(r"^wrdata (\S+)", deck, re.MULTILINE)[1]

    # Fail where asked
    if os.environ.get("STANDIN_FAIL_CODE") == str(code) or os.environ.get("STANDIN_FAIL_TEMP") == f"{temp:g}":
        print("Error: the stand-in fails here")
        return 1
    if os.environ.get("STANDIN_LOG_ERROR"):
        print("Error: timestep too small")
        return 0

    # Frequency law and half-period skew
    netlist = Path(includes[1]).read_text()
    held = netlist.count(".param mismatch_factor=0")
    frequency = float(os.environ.get("STANDIN_F0", "1e6")) * (320 + code) / (447 - code)
    frequency *= 1 + float(os.environ.get("STANDIN_SUPPLY", "0")) * (vdd - 1.8)
    frequency *= 1 + float(os.environ.get("STANDIN_TEMPERATURE", "0")) * (temp - 27)
    if os.environ.get("STANDIN_REVERSED"):
        frequency = float(os.environ.get("STANDIN_F0", "1e6")) * (320 + 127 - code) / (447 - 127 + code)
    frequency *= 7.6 / (6.6 + 1.0 * coarse)
    skew = float(os.environ.get("STANDIN_MATCHED_SKEW", "0"))
    if held < 7:
        frequency *= 1 + float(os.environ.get("STANDIN_OFFSET", "0"))
        skew += float(os.environ.get("STANDIN_SKEW", "0"))

    # Clock and resets, phase B (clock high) first
    period = 1 / frequency
    high, low = (period - skew) / 2, (period + skew) / 2
    edges, time, rising = [], 20e-9, True
    stop = float(os.environ.get("STANDIN_STOP", "5.99e-6"))
    while time < stop:
        edges.append((time, rising))
        time += high if rising else low
        rising = not rising
    rows = [(0.0, 0.0)]
    for time, rising in edges:
        rows += [(time - 0.5e-9, 0.0 if rising else vdd), (time + 0.5e-9, vdd if rising else 0.0)]
    rows.append((6e-6, rows[-1][1]))
    with open(waveform, "w") as stream:
        for time, clock in rows:
            reset1 = vdd if clock > vdd / 2 else 0.0
            stream.write(f" {time:.12e} {clock:.6e} {time:.12e} {reset1:.6e} {time:.12e} {vdd - reset1:.6e}\n")
    print(f"Doing analysis at TEMP = {temp:.6f} and TNOM = 27.000000")
    return 0


if __name__ == "__main__":
    sys.exit(main())
