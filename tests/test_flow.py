import sys
from pathlib import Path

import pytest

from hoiro import flow
from hoiro.flow import FlowError

CASES = Path(__file__).parent / "cases"
STANDIN = CASES / "standin_flow.py"
SLOW = CASES / "flow_timing_slow.rpt"
FAST = CASES / "flow_timing_fast.rpt"
VIOLATED = CASES / "flow_timing_violated.rpt"
LIBRARIES = ("sky130_fd_sc_hd__ss_n40C_1v60.lib", "sky130_fd_sc_hd__ff_n40C_1v95.lib")


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


# Timing reports

def test_slacks_of_one_corner():
    print("checking the worst setup and hold slack of the slow corner's report")
    assert flow.corner_slacks(SLOW) == pytest.approx((4.0861, 0.6178), abs=1e-6)
    assert flow.corner_slacks(FAST) == pytest.approx((4.7426, 0.1560), abs=1e-6)


def test_negative_slack_stays_negative():
    print("checking that violated setup and hold slacks keep their sign")
    assert flow.corner_slacks(VIOLATED) == pytest.approx((-3.8599, -0.3322), abs=1e-6)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_corners_in_either_order(order):
    print(f"checking the worst slacks with the corners in the order {order}")
    paths = {"slow": SLOW, "fast": FAST}
    _, setup, hold = flow.worst_slacks({corner: paths[corner] for corner in order})
    assert setup == (pytest.approx(4.0861, abs=1e-6), "slow")
    assert hold == (pytest.approx(0.1560, abs=1e-6), "fast")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_one_corner_sets_both_worst_slacks(order):
    print(f"checking a corner that is worst for setup and hold, order {order}")
    paths = {"slow": VIOLATED, "fast": FAST}
    _, setup, hold = flow.worst_slacks({corner: paths[corner] for corner in order})
    assert setup == (pytest.approx(-3.8599, abs=1e-6), "slow")
    assert hold == (pytest.approx(-0.3322, abs=1e-6), "slow")


@pytest.mark.parametrize("case, message", [
    ("flow_timing_garbled.rpt", "is not a number"),
    ("flow_timing_truncated.rpt", "no worst min slack"),
    ("flow_timing_unclocked.rpt", "is not finite"),
    ("flow_timing_unconstrained.rpt", "missing set_input_delay"),
    ("flow_timing_unknown_port.rpt", "port 'nosuch' not found"),
    ("flow_timing_absent.rpt", "no such report"),
])
def test_bad_timing_report_fails(case, message):
    print(f"checking that {case} is refused")
    with pytest.raises(FlowError, match=message):
        flow.corner_slacks(CASES / case)


def test_bad_corner_fails_the_pair():
    with pytest.raises(FlowError, match="is not a number"):
        flow.worst_slacks({"slow": CASES / "flow_timing_garbled.rpt", "fast": FAST})


def test_no_corner_fails():
    with pytest.raises(FlowError, match="no corner"):
        flow.worst_slacks({})


def test_repeated_summary_fails(tmp_path):
    report = tmp_path / "twice.rpt"
    report.write_text(SLOW.read_text() + SLOW.read_text())
    with pytest.raises(FlowError, match="more than one worst max slack"):
        flow.corner_slacks(report)


# Violation counts

def test_antenna_counts():
    print("checking that the antenna count is the nets, not the pins")
    assert flow.antenna_nets(CASES / "flow_antenna_clean.rpt") == 0
    assert flow.antenna_nets(CASES / "flow_antenna_violations.rpt") == 4


@pytest.mark.parametrize("text", ["", "[INFO ANT-0002] Found many net violations.\n", "[INFO ANT-0001] Found 6 pin violations.\n"])
def test_garbled_antenna_report_fails(tmp_path, text):
    report = tmp_path / "antenna.rpt"
    report.write_text(text)
    with pytest.raises(FlowError, match="antenna summaries"):
        flow.antenna_nets(report)


def test_missing_antenna_report_fails(tmp_path):
    with pytest.raises(FlowError, match="no such report"):
        flow.antenna_nets(tmp_path / "antenna.rpt")


def test_route_drc_counts():
    print("checking the detailed router's last count, not an earlier iteration's")
    assert flow.route_drc(CASES / "flow_route_clean.json") == 0
    assert flow.route_drc(CASES / "flow_route_violations.json") == 7


@pytest.mark.parametrize("case, message", [
    ("flow_route_truncated.json", "not JSON"),
    ("flow_route_skipped.json", "no detailedroute__route__drc_errors"),
    ("flow_route_absent.json", "no such report"),
])
def test_bad_route_metrics_fail(case, message):
    with pytest.raises(FlowError, match=message):
        flow.route_drc(CASES / case)


def test_route_count_that_is_not_a_count_fails(tmp_path):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text('{"detailedroute__route__drc_errors": 1.5}\n')
    with pytest.raises(FlowError, match="is not a count"):
        flow.route_drc(metrics)


def test_gds_drc_counts():
    print("checking the markers of KLayout's DRC database")
    assert flow.gds_drc(CASES / "flow_drc_clean.lyrdb") == 0
    assert flow.gds_drc(CASES / "flow_drc_violations.lyrdb") == 4


@pytest.mark.parametrize("case, message", [
    ("flow_drc_truncated.lyrdb", "not a DRC database"),
    ("flow_route_clean.json", "not a DRC database"),
    ("flow_drc_absent.lyrdb", "no such report"),
])
def test_bad_drc_database_fails(case, message):
    with pytest.raises(FlowError, match=message):
        flow.gds_drc(CASES / case)


def test_drc_database_without_items_fails(tmp_path):
    database = tmp_path / "6_drc.lyrdb"
    database.write_text("<?xml version='1.0' encoding='utf-8'?>\n<report-database>\n</report-database>\n")
    with pytest.raises(FlowError, match="no items section"):
        flow.gds_drc(database)


# The whole bench on stand-in tools

@pytest.fixture
def standin(tmp_path, monkeypatch):
    """A flow folder, a kit, the RTL and stand-in tools, with the bench's output in tmp_path."""
    home = tmp_path / "orfs"
    (home / "platforms" / "sky130hd").mkdir(parents=True)
    (home / "Makefile").write_text("")
    (home / "platforms" / "sky130hd" / "config.mk").write_text("")
    kit = tmp_path / "pdk"
    (kit / flow.LIBERTY).mkdir(parents=True)
    for name in LIBRARIES:
        (kit / flow.LIBERTY / name).write_text("library (stand_in) { }\n")
    rtl = tmp_path / "hoiro_cal.sv"
    rtl.write_text("module hoiro_cal; endmodule\n")
    tools = tmp_path / "bin"
    tools.mkdir()
    for tool in flow.TOOLS:
        (tools / tool).symlink_to(STANDIN)
    (tools / "python3").symlink_to(sys.executable)
    for name in ("PDK", "STANDIN_FLOW"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("FLOW_HOME", str(home))
    monkeypatch.setenv("PDK_ROOT", str(kit))
    monkeypatch.setenv("VERILOG_FILES", str(rtl))
    monkeypatch.setenv("NUM_CORES", "1")
    monkeypatch.setenv("PATH", str(tools))
    monkeypatch.setattr(flow, "WORK", tmp_path / "build" / "flow")
    return tmp_path


def test_bench_prints_the_figures(standin, capsys):
    print("running the bench on stand-in tools with known reports")
    assert flow.main([]) == 0
    output = capsys.readouterr().out
    found = figures(output)
    assert found["setup_slack_ns"] == pytest.approx(4.0861, abs=1e-6)
    assert found["hold_slack_ns"] == pytest.approx(0.1560, abs=1e-6)
    assert found["route_drc"] == 7
    assert found["antenna_nets"] == 4
    assert found["gds_drc"] == 4
    assert found["violations"] == 15
    assert "Running floorplan.tcl, stage 2_1_floorplan" in output
    assert "timing the routed design at the fast corner (sky130_fd_sc_hd__ff_n40C_1v95.lib)" in output
    assert figures((flow.WORK / "figures.txt").read_text()) == found
    assert (flow.WORK / "flow.log").is_file()


def test_failed_flow_leaves_no_figures(standin, monkeypatch, capsys):
    print("checking that a failed flow exits non-zero and clears the last figures")
    flow.WORK.mkdir(parents=True)
    (flow.WORK / "figures.txt").write_text("violations = 0\n")
    monkeypatch.setenv("STANDIN_FLOW", "fail")
    assert flow.main([]) == 1
    captured = capsys.readouterr()
    assert "make exited with 2" in captured.err
    assert "violations" not in captured.out
    assert not (flow.WORK / "figures.txt").exists()
    assert "GPL-0302" in (flow.WORK / "flow.log").read_text()


@pytest.mark.parametrize("name, value, message", [
    ("FLOW_HOME", None, "FLOW_HOME is not set"),
    ("FLOW_HOME", "/nonexistent/orfs", "no Makefile"),
    ("PDK", "nokit", "set up for sky130A only"),
    ("PDK_ROOT", "/nonexistent/pdk", "no sky130A kit"),
    ("VERILOG_FILES", "/nonexistent/hoiro_cal.sv", "no RTL"),
    ("NUM_CORES", "two", "not a positive whole number"),
    ("NUM_CORES", "0", "not a positive whole number"),
])
def test_bad_setting_is_refused(standin, monkeypatch, capsys, name, value, message):
    print(f"checking that {name}={value} is refused")
    if value is None:
        monkeypatch.delenv(name)
    else:
        monkeypatch.setenv(name, value)
    assert flow.main([]) == 2
    assert message in capsys.readouterr().err
    assert not flow.WORK.exists()


def test_missing_liberty_view_is_refused(standin, capsys):
    (standin / "pdk" / flow.LIBERTY / LIBRARIES[1]).unlink()
    assert flow.main([]) == 2
    assert f"no Liberty view: missing {standin / 'pdk' / flow.LIBERTY / LIBRARIES[1]}" in capsys.readouterr().err
    assert not flow.WORK.exists()


def test_unreadable_configuration_is_refused(standin, monkeypatch, capsys):
    monkeypatch.setenv("STANDIN_FLOW", "unreadable")
    assert flow.main([]) == 2
    assert "missing separator" in capsys.readouterr().err
    assert not flow.WORK.exists()


def test_missing_tool_is_refused(standin, capsys):
    (standin / "bin" / "klayout").unlink()
    assert flow.main([]) == 2
    assert "not installed: klayout" in capsys.readouterr().err
    assert not flow.WORK.exists()


def test_unknown_option_is_refused(standin):
    with pytest.raises(SystemExit) as stop:
        flow.main(["--corner", "tt"])
    assert stop.value.code == 2
    assert not flow.WORK.exists()
