from pathlib import Path

import pytest

from hoiro import passives
from hoiro.passives import Device, PassiveError

from conftest import figures

CASES = Path(__file__).parent / "cases"
CELL = CASES / "passives_cell.spice"
TABLE = CASES / "passives.toml"


def edited(text, old, new):
    assert old in text
    return text.replace(old, new)


def cell_with(old, new):
    return edited(CELL.read_text(), old, new)


def table_with(tmp_path, old, new):
    path = tmp_path / "passives.toml"
    path.write_text(edited(TABLE.read_text(), old, new))
    return passives.load_table(path)


def one_device(line):
    (device,) = passives.parse(f"**.subckt probe a b vss\n{line}\n**.ends\n.end\n")
    return device


# Known answers

def test_devices_of_the_case_netlist():
    print(f"reading {CELL.name}")
    assert passives.parse(CELL) == [
        Device("passives_cell", "XRtop", "sky130_fd_pr__res_high_po_2p85", 2.85, 8.6, 1, 1),
        Device("passives_cell", "XRbot", "sky130_fd_pr__res_generic_nd", 0.42, 2.1, 2, 2),
        Device("passives_cell", "XCload", "sky130_fd_pr__cap_mim_m3_1", 24.5, 24.5, 2, 2),
    ]


def test_text_reads_like_the_file():
    print("reading the case netlist as text")
    assert passives.parse(CELL.read_text()) == passives.parse(CELL)


def test_case_netlist_is_on_the_grid():
    print("checking the case netlist against the generators' grid")
    for device in passives.parse(CELL):
        assert passives.on_grid(device) == []


def test_case_netlist_matches_its_table():
    print("checking the case netlist against its table")
    table = passives.load_table(TABLE)
    assert sorted(table) == [("passives_cell", "XCload"), ("passives_cell", "XRbot"), ("passives_cell", "XRtop")]
    assert passives.compare(passives.parse(CELL), table) == []


@pytest.mark.parametrize("line", [
    "XR1 a b vss sky130_fd_pr__res_high_po_0p35 L=0.5 mult=1 m=1",
    "XR1 a b vss sky130_fd_pr__res_high_po_5p73 L=1000 mult=1 m=1",
    "XR1 a b vss sky130_fd_pr__res_generic_nd W=0.42 L=2.1 mult=1 m=1",
    "XC1 a b sky130_fd_pr__cap_mim_m3_1 W=2 L=30 MF=1 m=1",
    "XC1 a b sky130_fd_pr__cap_mim_m3_1 W=30 L=2 MF=4 m=4",
])
def test_generator_limits_are_on_the_grid(line):
    print(f"checking a device at the generator's limits: {line}")
    assert passives.on_grid(one_device(line)) == []


# Grid rules

@pytest.mark.parametrize("line, problem", [
    ("XR1 a b vss sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1",
     "probe XR1: the scalable sky130_fd_pr__res_high_po is off the generators' grid; draw it as sky130_fd_pr__res_high_po_0p35"),
    ("XR1 a b vss sky130_fd_pr__res_high_po W=2 L=10 mult=1 m=1",
     "probe XR1: the scalable sky130_fd_pr__res_high_po with W=2 is off the generators' grid, "
     "which draws res_high_po only at widths 0.35, 0.69, 1.41, 2.85, 5.73 um"),
    ("XR1 a b vss sky130_fd_pr__res_high_po_2p85 L=0.45 mult=1 m=1",
     "probe XR1: L=0.45 is below the minimum 0.5 um of sky130_fd_pr__res_high_po_2p85"),
    ("XR1 a b vss sky130_fd_pr__res_generic_nd W=0.42 L=2.05 mult=1 m=1",
     "probe XR1: L=2.05 is below the minimum 2.1 um of sky130_fd_pr__res_generic_nd"),
    ("XR1 a b vss sky130_fd_pr__res_generic_nd W=0.4 L=2.1 mult=1 m=1",
     "probe XR1: W=0.4 is below the minimum 0.42 um of sky130_fd_pr__res_generic_nd"),
    ("XC1 a b sky130_fd_pr__cap_mim_m3_1 W=30.5 L=20 MF=1 m=1",
     "probe XC1: W=30.5 is outside 2 to 30 um of sky130_fd_pr__cap_mim_m3_1"),
    ("XC1 a b sky130_fd_pr__cap_mim_m3_1 W=20 L=30.5 MF=1 m=1",
     "probe XC1: L=30.5 is outside 2 to 30 um of sky130_fd_pr__cap_mim_m3_1"),
    ("XC1 a b sky130_fd_pr__cap_mim_m3_1 W=20 L=1.5 MF=1 m=1",
     "probe XC1: L=1.5 is outside 2 to 30 um of sky130_fd_pr__cap_mim_m3_1"),
    ("XR1 a b vss sky130_fd_pr__res_high_po_2p85 L=8.6012 mult=1 m=1",
     "probe XR1: L=8.6012 is off the 0.005 um manufacturing grid"),
    ("XR1 a b vss sky130_fd_pr__res_generic_nd W=0.4213 L=2.1 mult=1 m=1",
     "probe XR1: W=0.4213 is off the 0.005 um manufacturing grid"),
    ("XC1 a b sky130_fd_pr__cap_mim_m3_1 W=20.002 L=20 MF=1 m=1",
     "probe XC1: W=20.002 is off the 0.005 um manufacturing grid"),
    ("XR1 a b vss sky130_fd_pr__res_high_po_2p85 L=8.6 mult=2 m=1",
     "probe XR1: m=1 differs from mult=2"),
    ("XC1 a b sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=2 m=4",
     "probe XC1: m=4 differs from MF=2"),
])
def test_each_grid_rule_fails_on_its_own(line, problem):
    print(f"checking {line}")
    assert passives.on_grid(one_device(line)) == [problem]


@pytest.mark.parametrize("line, model", [
    ("XR1 a b vss sky130_fd_pr__res_xhigh_po W=0.35 L=10 mult=1 m=1", "sky130_fd_pr__res_xhigh_po"),
    ("XR1 a b vss sky130_fd_pr__res_xhigh_po_0p35 L=10 mult=1 m=1", "sky130_fd_pr__res_xhigh_po_0p35"),
    ("XR1 a b vss sky130_fd_pr__res_generic_po W=0.33 L=1.65 m=1", "sky130_fd_pr__res_generic_po"),
    ("XR1 a b vss sky130_fd_pr__res_generic_pd W=0.42 L=2.1 mult=1 m=1", "sky130_fd_pr__res_generic_pd"),
    ("XC1 a b sky130_fd_pr__cap_mim_m3_2 W=20 L=20 MF=1 m=1", "sky130_fd_pr__cap_mim_m3_2"),
    ("XC1 a b vss sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2m3m4_shieldm5 mult=1 m=1",
     "sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2m3m4_shieldm5"),
    ("R1 a b sky130_fd_pr__res_generic_m1 W=1 L=2 m=1", "sky130_fd_pr__res_generic_m1"),
    ("R1 a b 10k", "resistor element"),
    ("C1 a b 1p m=2", "capacitor element"),
])
def test_unknown_models_are_reported(line, model):
    print(f"checking that {model} is reported as unknown")
    device = one_device(line)
    assert device.model == model
    assert passives.on_grid(device) == [f"probe {device.name}: unknown model {model}, which has no entry among the drawn devices"]


def test_other_instances_are_no_passives():
    print("checking that transistors and standard cells are left out")
    names = [device.name for device in passives.parse(CELL)]
    assert "XMsw" not in names and "x1" not in names


# Table comparisons

def test_device_missing_from_the_table():
    print("checking a netlist device that the table lacks")
    text = cell_with("XMsw", "XRnew a c vss sky130_fd_pr__res_high_po_0p69 L=4 mult=1 m=1\nXMsw")
    problems = passives.compare(passives.parse(text), passives.load_table(TABLE))
    assert problems == ["passives_cell XRnew: sky130_fd_pr__res_high_po_0p69 is not in the table"]


def test_table_entry_missing_from_the_netlist():
    print("checking a table entry that no netlist holds")
    text = cell_with("XRbot b c vss sky130_fd_pr__res_generic_nd W=0.42 L=2.1 mult=2 m=2\n", "")
    problems = passives.compare(passives.parse(text), passives.load_table(TABLE))
    assert problems == ["passives_cell XRbot: sky130_fd_pr__res_generic_nd is in the table but in no netlist"]


def test_count_two_in_the_netlist_four_in_the_table(tmp_path):
    print("checking mult=2 in the netlist against count 4 in the table")
    table = table_with(tmp_path, "l = 2.1\ncount = 2", "l = 2.1\ncount = 4")
    assert passives.compare(passives.parse(CELL), table) == ["passives_cell XRbot: count 2 in the netlist, 4 in the table"]


def test_count_four_in_the_netlist_two_in_the_table():
    print("checking mult=4 in the netlist against count 2 in the table")
    text = cell_with("mult=2 m=2", "mult=4 m=4")
    problems = passives.compare(passives.parse(text), passives.load_table(TABLE))
    assert problems == ["passives_cell XRbot: count 4 in the netlist, 2 in the table"]


def test_length_in_the_netlist_shorter_than_the_table(tmp_path):
    print("checking L=8.6 in the netlist against 8.65 in the table")
    table = table_with(tmp_path, "l = 8.6", "l = 8.65")
    assert passives.compare(passives.parse(CELL), table) == ["passives_cell XRtop: L 8.6 in the netlist, 8.65 in the table"]


def test_length_in_the_netlist_longer_than_the_table():
    print("checking L=8.65 in the netlist against 8.6 in the table")
    text = cell_with("L=8.6 ", "L=8.65 ")
    problems = passives.compare(passives.parse(text), passives.load_table(TABLE))
    assert problems == ["passives_cell XRtop: L 8.65 in the netlist, 8.6 in the table"]


def test_netlist_length_off_the_grid_matches_no_table_length():
    print("checking L=8.6012, which rounds to the table's 8.6, against the table")
    text = cell_with("L=8.6 ", "L=8.6012 ")
    problems = passives.compare(passives.parse(text), passives.load_table(TABLE))
    assert problems == ["passives_cell XRtop: L 8.6012 in the netlist, 8.6 in the table"]


def test_netlist_length_written_otherwise_matches():
    print("checking L=8.600 against the table's 8.6")
    text = cell_with("L=8.6 ", "L=8.600 ")
    assert passives.compare(passives.parse(text), passives.load_table(TABLE)) == []


def test_different_model_and_width():
    print("checking a 1.41 um wide resistor against a 2.85 um one in the table")
    text = cell_with("res_high_po_2p85", "res_high_po_1p41")
    problems = passives.compare(passives.parse(text), passives.load_table(TABLE))
    assert problems == [
        "passives_cell XRtop: model sky130_fd_pr__res_high_po_1p41 in the netlist, sky130_fd_pr__res_high_po_2p85 in the table",
        "passives_cell XRtop: W 1.41 in the netlist, 2.85 in the table",
    ]


def test_width_of_a_capacitor(tmp_path):
    print("checking a MIM capacitor's width against the table")
    table = table_with(tmp_path, "w = 24.5", "w = 24.0")
    assert passives.compare(passives.parse(CELL), table) == ["passives_cell XCload: W 24.5 in the netlist, 24 in the table"]


def test_netlist_read_twice():
    print("checking a netlist given twice")
    devices = passives.parse(CELL)
    problems = passives.compare(devices + devices[:1], passives.load_table(TABLE))
    assert problems == ["passives_cell XRtop: appears twice in the netlists"]


# Garbled and missing inputs

@pytest.mark.parametrize("line, message", [
    ("XC1 a b sky130_fd_pr__cap_mim_m3_1 L=20 MF=1 m=1", "XC1 has no w"),
    ("XR1 a b vss sky130_fd_pr__res_generic_nd W=1 mult=1 m=1", "XR1 has no l"),
    ("XR1 a b vss sky130_fd_pr__res_high_po L=10 mult=1 m=1", "XR1 has no w"),
    ("XR1 a b vss sky130_fd_pr__res_high_po_2p85 L=8.6 m=1", "XR1 has no mult"),
    ("XC1 a b sky130_fd_pr__cap_mim_m3_1 W=20 L=20 m=1", "XC1 has no mf"),
    ("XR1 a b vss sky130_fd_pr__res_high_po_2p85 L=8.6u mult=1 m=1", "l=8.6u is not a number"),
    ("XR1 a b vss sky130_fd_pr__res_high_po_2p85 L={len} mult=1 m=1", "l={len} is not a number"),
    ("XR1 a b vss sky130_fd_pr__res_high_po_2p85 L=nan mult=1 m=1", "l=nan is not a positive number"),
    ("XR1 a b vss sky130_fd_pr__res_high_po_2p85 L=8.6 mult=1.5 m=1.5", "mult=1.5 is not a whole number"),
    ("XR1 a b sky130_fd_pr__res_high_po_2p85 L=8.6 mult=1 m=1", "XR1 has 2 nodes, sky130_fd_pr__res_high_po_2p85 has 3"),
    ("XC1 a b vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1", "XC1 has 3 nodes, sky130_fd_pr__cap_mim_m3_1 has 2"),
    ("XR1 a b vss sky130_fd_pr__res_high_po_2p85 W=2 L=8.6 mult=1 m=1", "but sky130_fd_pr__res_high_po_2p85 is 2.85 um wide"),
    ("XR1 a b vss sky130_fd_pr__res_high_po_2p85 L=8.6 L=9 mult=1 m=1", "parameter l is given twice"),
    ("XR1 a b vss sky130_fd_pr__res_high_po_2p85 L= mult=1 m=1", "has no name or no value"),
    ("XR1 a b vss sky130_fd_pr__res_high_po_2p85 L=8.6 mult=1 m=1 extra", "'extra' follows the parameters"),
])
def test_garbled_line_raises(line, message):
    print(f"checking that a garbled line raises: {line}")
    with pytest.raises(PassiveError, match=message.replace("{", r"\{").replace("(", r"\(")):
        one_device(line)


def test_continued_garbled_line_raises():
    print("checking that a garbled continuation line raises")
    with pytest.raises(PassiveError, match="XCload has no l"):
        passives.parse(cell_with("+ W=24.5 L=24.5", "+ W=24.5"))


@pytest.mark.parametrize("text, message", [
    ("+ W=2\n**.subckt probe a b\n", "a continuation line with no line to continue"),
    ("XR1 a b vss sky130_fd_pr__res_high_po_2p85 L=8.6 mult=1 m=1\n", "lies outside any subcircuit"),
    ("**.subckt probe a b vss\n**.ends\nXR1 a b vss sky130_fd_pr__res_high_po_2p85 L=8.6 mult=1 m=1\n", "lies outside any subcircuit"),
    ("**.subckt probe a b vss\nXR1 a b vss sky130_fd_pr__res_high_po_2p85 L=8.6 mult=1 m=1\n"
     "XR1 a b vss sky130_fd_pr__res_high_po_2p85 L=8.6 mult=1 m=1\n", "XR1 appears twice in probe"),
    ("", "names no subcircuit"),
    ("* nothing here\n.end\n", "names no subcircuit"),
])
def test_garbled_netlist_raises(text, message):
    print(f"checking that a garbled netlist raises: {message}")
    with pytest.raises(PassiveError, match=message):
        passives.parse(text)


def test_missing_netlist_raises(tmp_path):
    print("checking that a missing netlist raises")
    with pytest.raises(PassiveError, match="run make netlist"):
        passives.parse(tmp_path / "hoiro_caps.spice")


@pytest.mark.parametrize("old, new, message", [
    ("count = 1", "count = 0", "count = 0 is not a whole number of at least 1"),
    ("count = 1", "count = true", "count = True is not a whole number of at least 1"),
    ("count = 1", "count = 1.0", "count = 1.0 is not a whole number of at least 1"),
    ("l = 8.6", "l = 8.6012", "l = 8.6012 is off the 0.005 um manufacturing grid"),
    ("l = 8.6", "l = \"8.6\"", "l = '8.6' is not a positive number"),
    ("l = 8.6\n", "", r"missing keys \['l'\]"),
    ("count = 1", "count = 1\nwhy = \"trim\"", r"unknown keys \['why'\]"),
    ("name = \"XRbot\"", "name = \"XRtop\"", "passives_cell XRtop is in the table twice"),
    ("[[device]]", "[[devices]]", r"unknown keys \['devices'\]"),
    ("l = 8.6", "l = ", "Invalid value"),
])
def test_garbled_table_raises(tmp_path, old, new, message):
    print(f"checking that a garbled table raises: {message}")
    with pytest.raises(PassiveError, match=message):
        table_with(tmp_path, old, new)


def test_empty_table_raises(tmp_path):
    print("checking that a table without devices raises")
    path = tmp_path / "passives.toml"
    path.write_text("# Drawn sizes of the resistors and capacitors\n")
    with pytest.raises(PassiveError, match="no \\[\\[device\\]\\] entries"):
        passives.load_table(path)


def test_missing_table_raises(tmp_path):
    print("checking that a missing table raises")
    with pytest.raises(PassiveError, match="no table"):
        passives.load_table(tmp_path / "passives.toml")


# Command line

def test_main_passes_the_case(capsys):
    print("running the check on the case netlist")
    assert passives.main([str(TABLE), str(CELL)]) == 0
    output = capsys.readouterr().out
    assert figures(output) == {"passives": 3, "problems": 0}
    assert "device passives_cell XCload sky130_fd_pr__cap_mim_m3_1 W=24.5 L=24.5 count=2" in output
    assert f"read 3 passives from {CELL}" in output


def test_main_fails_on_a_problem(tmp_path, capsys):
    print("running the check on a netlist with a scalable resistor")
    netlist = tmp_path / "passives_cell.spice"
    netlist.write_text(cell_with("sky130_fd_pr__res_high_po_2p85 L=8.6", "sky130_fd_pr__res_high_po W=2.85 L=8.6"))
    assert passives.main([str(TABLE), str(netlist)]) == 1
    output = capsys.readouterr().out
    assert figures(output) == {"passives": 3, "problems": 2}
    assert "problem passives_cell XRtop: model sky130_fd_pr__res_high_po in the netlist, sky130_fd_pr__res_high_po_2p85 in the table" in output


@pytest.mark.parametrize("inputs", ["missing netlist", "empty table"])
def test_main_fails_on_an_error(tmp_path, capsys, inputs):
    print(f"running the check with a {inputs}")
    table, netlist = TABLE, CELL
    if inputs == "missing netlist":
        netlist = tmp_path / "hoiro_caps.spice"
    else:
        table = tmp_path / "passives.toml"
        table.write_text("# Drawn sizes\n")
    assert passives.main([str(table), str(netlist)]) == 1
    captured = capsys.readouterr()
    assert captured.err.startswith("error: ")
    assert "problems = " not in captured.out


# Leaf netlists

def test_leaf_netlists_match_the_table():
    print("checking every passive of the leaf netlists against the grid and the table")
    paths = [passives.NETLISTS / f"{leaf}.spice" for leaf in passives.LEAVES]
    missing = [str(path) for path in paths if not path.is_file()]
    assert not missing, f"no netlist {', '.join(missing)}: run make netlist"
    devices, problems = passives.check(passives.TABLE, paths)
    assert devices, "the leaf netlists hold no passives"
    assert not problems, "\n".join(problems)
