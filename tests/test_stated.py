import pytest

from hoiro.stated import COEFFICIENT, WRAPPER, StatedError, with_stated_mismatch

NETLIST = """.subckt hoiro_divider vi vss
XRa0 vi n1 vss sky130_fd_pr__res_generic_nd W=2 L=5.675 mult=8 m=8
XRafix0 n1 vss vss sky130_fd_pr__res_generic_nd W=2 L=87.91 mult=1 m=1
XRrmid0 vi n1 vss sky130_fd_pr__res_high_po_1p41 L=97.91 mult=1 m=1
.ends hoiro_divider
"""


def test_every_diffusion_resistor_takes_the_wrapper():
    text = with_stated_mismatch(NETLIST)
    lines = text.splitlines()
    assert lines[1:9] == [f"XRa0_{unit} vi n1 vss {WRAPPER} W=2 L=5.675" for unit in range(8)]
    assert lines[9] == f"XRafix0 n1 vss vss {WRAPPER} W=2 L=87.91"
    assert lines[10] == "XRrmid0 vi n1 vss sky130_fd_pr__res_high_po_1p41 L=97.91 mult=1 m=1"
    assert f".subckt {WRAPPER} t1 t2 b w=1 l=1\n" in text
    assert text.count("sky130_fd_pr__res_generic_nd") == 1


def test_the_wrapper_scales_with_the_kit_switches_and_the_area():
    text = with_stated_mismatch(NETLIST)
    assert f"{COEFFICIENT}*mismatch_factor*MC_MM_SWITCH*agauss(0, 1, 1)/sqrt(w*l)" in text
    assert COEFFICIENT == pytest.approx(0.0206)


def test_a_netlist_without_diffusion_resistors_fails():
    with pytest.raises(StatedError, match="no sky130_fd_pr__res_generic_nd"):
        with_stated_mismatch(".subckt x a b\nR1 a b 1k\n.ends x\n")


def test_an_instance_without_a_length_or_off_an_x_line_fails():
    with pytest.raises(StatedError, match="without W or L"):
        with_stated_mismatch(NETLIST.replace(" L=87.91", ""))
    with pytest.raises(StatedError, match="not on a four-node X line"):
        with_stated_mismatch(NETLIST + "XRb vi vss sky130_fd_pr__res_generic_nd W=2 L=3 mult=1 m=1\n")


@pytest.mark.parametrize("counts", ["mult=8 m=4", "mult=4 m=8", "mult=x m=x", "mult=0 m=0", ""])
def test_an_instance_without_one_whole_count_fails(counts):
    line = f"XRb vi vss vss sky130_fd_pr__res_generic_nd W=2 L=3 {counts}\n"
    with pytest.raises(StatedError, match="one whole count"):
        with_stated_mismatch(line)
