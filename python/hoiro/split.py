"""Trim range, drift and supply with the poly and diffusion resistors at opposite corners"""

import dataclasses
import re
import sys
from pathlib import Path

from .post import worst_deviation
from .runner import NOMINAL_COARSE, Setting, SimulationError, simulate
from .search import MIDDLE, SearchError, pick_coarse
from .waveform import CircuitError, MeasureError

# Diffusion resistors take their sheet resistance from these parameters, every poly resistor
# from the rest of the kit's resistor parameter file.
DIFFUSION = ("sw_rdn", "sw_rdp")
RESISTOR_PARAMETERS = re.compile(r'^(\.include\s+"?)(\S*?)parameters_res_(nom|high|low)\.spice("?)\s*$', re.MULTILINE)

# Each corner runs the split that pushes its own resistor corner further from the middle of
# the trim range, and the typical corner runs both.
SPLITS = {"tt": (("high", "low"), ("low", "high")), "ss_cold": (("high", "low"),), "ff_hot": (("low", "high"),)}
TEMPERATURES = (-40, 27, 125)
SUPPLIES = (1.62, 1.8, 1.98)


def split_parameters(folder, poly, diffusion):
    """The kit's resistor parameters with poly at one corner and diffusion at another."""
    folder = Path(folder)
    texts = {}
    for corner in (poly, diffusion):
        path = folder / f"parameters_res_{corner}.spice"
        if not path.is_file():
            raise SimulationError(f"{path}: no such file")
        texts[corner] = path.read_text()
    lines = []
    for line in texts[poly].splitlines():
        name = line.split()[1] if line.startswith(".param") and len(line.split()) > 1 else None
        if name in DIFFUSION:
            found = re.search(rf"^\.param\s+{name}\s*=.*$", texts[diffusion], re.MULTILINE)
            if found is None:
                raise SimulationError(f"parameters_res_{diffusion}.spice has no {name}")
            line = found[0]
        lines.append(line)
    missing = [name for name in DIFFUSION if not re.search(rf"^\.param\s+{name}\s*=", "\n".join(lines), re.MULTILINE)]
    if missing:
        raise SimulationError(f"parameters_res_{poly}.spice has no {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def split_header(header, poly, diffusion, folder):
    """A copy of the corner's header that reads the split resistor parameters."""
    text = Path(header).read_text()
    found = list(RESISTOR_PARAMETERS.finditer(text))
    if len(found) != 1:
        raise SimulationError(f"{header}: {len(found)} resistor parameter includes, 1 expected")
    kit = Path(found[0][2])
    name = f"parameters_res_poly_{poly}_diffusion_{diffusion}.spice"
    (Path(folder) / name).write_text(split_parameters(kit, poly, diffusion))
    copy = Path(folder) / f"header_poly_{poly}_diffusion_{diffusion}.spice"
    copy.write_text(text[:found[0].start()] + f'.include "{Path(folder).resolve() / name}"' + text[found[0].end():])
    return copy


def run_split(setting, poly, diffusion):
    """Coarse pick and the ends of the trim range, then drift and supply at code 64."""
    label = f"poly_{poly}_diffusion_{diffusion}"
    split = dataclasses.replace(setting, header=split_header(setting.header, poly, diffusion, setting.folder))

    def run(name, code, coarse=NOMINAL_COARSE, vdd=None, temp=None):
        frequency = simulate(split, f"{label}_{name}", code, vdd, temp, coarse=coarse).frequency
        print(f"{label}, {name}: {frequency / 1e6:.6f} MHz", flush=True)
        return frequency

    picked = pick_coarse(lambda coarse: run(f"coarse{coarse}_code{MIDDLE}", MIDDLE, coarse))
    code0 = run(f"coarse{picked.code}_code0", 0, picked.code)
    code127 = run(f"coarse{picked.code}_code127", 127, picked.code)

    # Drift at the corner's supply and supply at the corner's temperature, coarse code 1
    known = dict(picked.tried)
    corner = known[NOMINAL_COARSE]
    temperatures = {celsius: corner if celsius == setting.temp else run(f"t{celsius:g}", MIDDLE, temp=celsius)
                    for celsius in TEMPERATURES}
    supplies = {volts: corner if volts == setting.vdd else run(f"v{volts:g}", MIDDLE, vdd=volts) for volts in SUPPLIES}
    drift = worst_deviation(temperatures.values(), temperatures[27])
    supply = worst_deviation(supplies.values(), supplies[1.8])
    return label, picked.code, code0, code127, drift, supply


def main():
    try:
        setting = Setting.from_environment()
        if setting.corner not in SPLITS:
            raise SimulationError(f"no split resistor case is set for the corner {setting.corner}")
        results = [run_split(setting, poly, diffusion) for poly, diffusion in SPLITS[setting.corner]]
    except CircuitError as error:
        print(f"note: the circuit failed: {error}")
        for name in ("f_code0_mhz", "f_code127_mhz", "drift_pct", "supply_pct"):
            print(f"{name} = nan")
        return 0
    except (SimulationError, MeasureError, SearchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for label, coarse, code0, code127, drift, supply in results:
        print(f"{label}_coarse = {coarse}")
        print(f"{label}_f_code0_mhz = {code0 / 1e6:.6f}")
        print(f"{label}_f_code127_mhz = {code127 / 1e6:.6f}")
        print(f"{label}_drift_pct = {drift:.4f}")
        print(f"{label}_supply_pct = {supply:.4f}")
    print(f"f_code0_mhz = {max(result[2] for result in results) / 1e6:.6f}")
    print(f"f_code127_mhz = {min(result[3] for result in results) / 1e6:.6f}")
    print(f"drift_pct = {max(result[4] for result in results):.4f}")
    print(f"supply_pct = {max(result[5] for result in results):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
