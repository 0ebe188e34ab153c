# Trim ladder schematics and netlists

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCHEMATICS = ROOT / "xschem"
NETLISTS = ROOT / "build" / "xschem"
SPEC = importlib.util.spec_from_file_location("ladders", SCHEMATICS / "ladders.py")
ladders = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ladders)

HIGH_PO_5P73 = "sky130_fd_pr__res_high_po_5p73"
HIGH_PO_1P41 = "sky130_fd_pr__res_high_po_1p41"
GENERIC_ND = "sky130_fd_pr__res_generic_nd"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"

PINS = {
    "hoiro_trimres": ["top", "vss", *(f"t{bit}" for bit in range(7))],
    "hoiro_divider": ["vdd", "vss", "en_b", *(f"t{bit}" for bit in range(7)), *(f"tb{bit}" for bit in range(7)),
                      "vth", "vi"],
}
LEAVES = list(PINS)


def string(names, nodes, model, **sizes):
    """Resistors in series from the first node down to the last, bodies on vss."""
    # A kit resistor lists its lower pin, its upper pin, then its body
    return {name: (model, (lower, upper, "vss"), sizes) for name, upper, lower in zip(names, nodes, nodes[1:])}


def switch(name, drain, gate, source, width, fingers):
    return {name: (NFET, (drain, gate, source, "vss"), {"L": 0.15, "W": width, "nf": fingers, "mult": 1})}


def units(prefix, letters):
    return [f"{prefix}{letter}" for letter in letters]


def parallel(name, count, upper, lower, model, **sizes):
    """Units side by side, netlisted one device each from a vector instance."""
    return {f"{name}[{index}]": (model, (lower, upper, "vss"), sizes) for index in range(count)}


def trimres():
    unit = {"L": 8.44}
    return {
        **string(units("XRs6", "abcd"), ["top", *units("s6", "abc"), "r1"], HIGH_PO_5P73, **unit, mult=1),
        **switch("XMw6", "top", "t6", "r1", 11.69, 1),
        **string(units("XRs5", "ab"), ["r1", "s5a", "r2"], HIGH_PO_5P73, **unit, mult=1),
        **switch("XMw5", "r1", "t5", "r2", 23.38, 2),
        **string(["XRs4"], ["r2", "r3"], HIGH_PO_5P73, **unit, mult=1),
        **switch("XMw4", "r2", "t4", "r3", 46.76, 4),
        **parallel("XRs3", 2, "r3", "r4", HIGH_PO_5P73, **unit, mult=1),
        **switch("XMw3", "r3", "t3", "r4", 93.52, 8),
        **parallel("XRs2", 4, "r4", "r5", HIGH_PO_5P73, **unit, mult=1),
        **switch("XMw2", "r4", "t2", "r5", 187, 16),
        **parallel("XRs1", 8, "r5", "r6", HIGH_PO_5P73, **unit, mult=1),
        **switch("XMw1", "r5", "t1", "r6", 374.1, 32),
        **parallel("XRs0", 16, "r6", "r7", HIGH_PO_5P73, **unit, mult=1),
        **switch("XMw0", "r6", "t0", "r7", 748.2, 64),
        **string(units("XRfix", "01234567"), ["r7", *units("f", "1234567"), "vss"], HIGH_PO_5P73, L=36.4, mult=1),
    }


def divider():
    unit = {"W": 2, "L": 5.675}
    capacitor = {"W": 15.5, "L": 15.5, "MF": 1}
    return {
        "XMhdr": (PFET, ("top", "en_b", "vdd", "vdd"), {"L": 0.5, "W": 4, "nf": 1, "mult": 1}),
        **string(units("XRrtop", "01234567"), ["top", *units("rt", "1234567"), "vth"], HIGH_PO_1P41, L=203.64, mult=1),
        **string(units("XRrmid", "01"), ["vth", "rm1", "m0"], HIGH_PO_1P41, L=97.91, mult=1),

        **string(units("XRb6", "abcdefgh"), ["m0", *units("b6", "abcdefg"), "m1"], GENERIC_ND, **unit, mult=1),
        **switch("XMsb6", "m0", "t6", "m1", 4.9, 1),
        **string(units("XRb5", "abcd"), ["m1", *units("b5", "abc"), "m2"], GENERIC_ND, **unit, mult=1),
        **switch("XMsb5", "m1", "t5", "m2", 9.8, 2),
        **string(units("XRb4", "ab"), ["m2", "b4a", "m3"], GENERIC_ND, **unit, mult=1),
        **switch("XMsb4", "m2", "t4", "m3", 19.6, 4),
        **string(["XRb3"], ["m3", "m4"], GENERIC_ND, **unit, mult=1),
        **switch("XMsb3", "m3", "t3", "m4", 39.2, 8),
        **string(["XRb2"], ["m4", "m5"], GENERIC_ND, **unit, mult=2),
        **switch("XMsb2", "m4", "t2", "m5", 78.4, 16),
        **string(["XRb1"], ["m5", "m6"], GENERIC_ND, **unit, mult=4),
        **switch("XMsb1", "m5", "t1", "m6", 156.8, 32),
        **string(["XRb0"], ["m6", "vi"], GENERIC_ND, **unit, mult=8),
        **switch("XMsb0", "m6", "t0", "vi", 313.6, 64),

        **string(units("XRa6", "abcdefgh"), ["vi", *units("a6", "abcdefg"), "n1"], GENERIC_ND, **unit, mult=1),
        **switch("XMsa6", "vi", "tb6", "n1", 4.9, 1),
        **string(units("XRa5", "abcd"), ["n1", *units("a5", "abc"), "n2"], GENERIC_ND, **unit, mult=1),
        **switch("XMsa5", "n1", "tb5", "n2", 9.8, 2),
        **string(units("XRa4", "ab"), ["n2", "a4a", "n3"], GENERIC_ND, **unit, mult=1),
        **switch("XMsa4", "n2", "tb4", "n3", 19.6, 4),
        **string(["XRa3"], ["n3", "n4"], GENERIC_ND, **unit, mult=1),
        **switch("XMsa3", "n3", "tb3", "n4", 39.2, 8),
        **string(["XRa2"], ["n4", "n5"], GENERIC_ND, **unit, mult=2),
        **switch("XMsa2", "n4", "tb2", "n5", 78.4, 16),
        **string(["XRa1"], ["n5", "n6"], GENERIC_ND, **unit, mult=4),
        **switch("XMsa1", "n5", "tb1", "n6", 156.8, 32),
        **string(["XRa0"], ["n6", "n7"], GENERIC_ND, **unit, mult=8),
        **switch("XMsa0", "n6", "tb0", "n7", 313.6, 64),
        **string(units("XRafix", "0123"), ["n7", *units("af", "123"), "vss"], GENERIC_ND, W=2, L=87.91, mult=1),

        "XCcth": (MIM, ("vth", "vss"), capacitor),
        "XCcvi": (MIM, ("vi", "vss"), capacitor),
    }


EXPECTED = {"hoiro_trimres": trimres(), "hoiro_divider": divider()}


def read_netlist(leaf):
    """The subcircuit pins and the devices of one netlisted leaf."""
    path = NETLISTS / f"{leaf}.spice"
    schematic = SCHEMATICS / f"{leaf}.sch"
    if not path.exists():
        pytest.fail(f"{path.relative_to(ROOT)} is missing; run make netlist")
    if path.stat().st_mtime < schematic.stat().st_mtime:
        pytest.fail(f"{path.relative_to(ROOT)} is older than {schematic.relative_to(ROOT)}; run make netlist")

    # Join continuation lines
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    pins = None
    devices = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == "**.subckt":
            pins = fields[2:]
        elif fields and fields[0].startswith("X"):
            model = next(index for index, field in enumerate(fields) if field.startswith("sky130_fd_pr__"))
            sizes = dict(field.split("=", 1) for field in fields[model + 1:])
            devices[fields[0]] = (fields[model], tuple(fields[1:model]), sizes)
    assert pins is not None, f"{path.relative_to(ROOT)} has no .subckt line"
    return pins, devices


def differences(name, expected, found):
    model, nodes, sizes = expected
    found_model, found_nodes, found_sizes = found
    problems = []
    if found_model != model:
        problems.append(f"{name}: model {found_model}, expected {model}")
    if found_nodes != nodes:
        problems.append(f"{name}: nodes {' '.join(found_nodes)}, expected {' '.join(nodes)}")
    for key, value in sizes.items():
        if key not in found_sizes:
            problems.append(f"{name}: no {key}")
        elif float(found_sizes[key]) != value:
            problems.append(f"{name}: {key}={found_sizes[key]}, expected {value:g}")
    return problems


@pytest.mark.parametrize("leaf", LEAVES)
def test_schematic_is_the_generator_output(leaf):
    print(f"regenerating {leaf}.sch")
    written = {path.name: text for path, text in ladders.schematics().items()}
    assert (SCHEMATICS / f"{leaf}.sch").read_text() == written[f"{leaf}.sch"], \
        f"xschem/{leaf}.sch differs from its generator; run python3 xschem/ladders.py"


@pytest.mark.parametrize("leaf", LEAVES)
def test_pins_keep_their_names_and_order(leaf):
    print(f"reading the pins of {leaf}.sch")
    text = (SCHEMATICS / f"{leaf}.sch").read_text()
    pins = re.findall(r"^C \{[io]+pin\.sym\} .*\{name=p\d+ lab=(\S+) sim_pinnumber=(\d+)\}$", text, re.MULTILINE)
    assert [lab for lab, _ in sorted(pins, key=lambda pin: int(pin[1]))] == PINS[leaf]
    assert sorted(int(number) for _, number in pins) == list(range(1, len(PINS[leaf]) + 1))


@pytest.mark.parametrize("leaf", LEAVES)
def test_netlist_holds_the_drawn_devices(leaf):
    print(f"checking the devices of {leaf}")
    _, devices = read_netlist(leaf)
    expected = EXPECTED[leaf]
    assert sorted(devices) == sorted(expected)
    problems = [problem for name in expected for problem in differences(name, expected[name], devices[name])]
    assert problems == []
    print(f"{len(devices)} devices as drawn")


@pytest.mark.parametrize("leaf", LEAVES)
def test_netlist_has_no_stray_or_floating_nodes(leaf):
    print(f"checking the nodes of {leaf}")
    pins, devices = read_netlist(leaf)
    found = {node for _, nodes, _ in devices.values() for node in nodes}
    expected = {node for _, nodes, _ in EXPECTED[leaf].values() for node in nodes}
    assert sorted(node for node in found if re.fullmatch(r"net\d+", node)) == []
    assert sorted(pins) == sorted(PINS[leaf])
    assert sorted(pin for pin in pins if pin not in found) == []
    assert sorted(found) == sorted(expected)
    print(f"{len(found)} nodes, {len(pins)} pins, all connected")
