import pytest

from hoiro.runner import SimulationError
from hoiro.split import split_header, split_parameters

KIT = {
    "nom": ".param sw_sky130_fd_pr__res_high_po_rs = {325.0+corner_factor*0.0}\n.param sw_rdn = {120.0+corner_factor*0.0}\n"
           ".param sw_rdp = {197.0+corner_factor*0.0}\n.param sw_rp1 = {48.2+corner_factor*0.0}\n",
    "high": ".param sw_sky130_fd_pr__res_high_po_rs = {325.0+corner_factor*45.0}\n.param sw_rdn = {120.0+corner_factor*12.0}\n"
            ".param sw_rdp = {197.0+corner_factor*31.0}\n.param sw_rp1 = {48.2+corner_factor*7.4}\n",
    "low": ".param sw_sky130_fd_pr__res_high_po_rs = {325.0+corner_factor*-48.0}\n.param sw_rdn = {120.0+corner_factor*-12.0}\n"
           ".param sw_rdp = {197.0+corner_factor*-31.0}\n.param sw_rp1 = {48.2+corner_factor*-6.1}\n",
}


@pytest.fixture
def kit(tmp_path):
    folder = tmp_path / "kit"
    folder.mkdir()
    for corner, text in KIT.items():
        (folder / f"parameters_res_{corner}.spice").write_text(text)
    return folder


@pytest.mark.parametrize("poly, diffusion", [("high", "low"), ("low", "high")])
def test_split_takes_poly_from_one_corner_and_diffusion_from_the_other(kit, poly, diffusion):
    text = split_parameters(kit, poly, diffusion)
    lines = text.splitlines()
    assert lines[0] == KIT[poly].splitlines()[0]
    assert lines[3] == KIT[poly].splitlines()[3]
    assert lines[1] == KIT[diffusion].splitlines()[1]
    assert lines[2] == KIT[diffusion].splitlines()[2]
    assert len(lines) == 4


def test_split_fails_without_a_corner_or_a_parameter(kit):
    (kit / "parameters_res_low.spice").unlink()
    with pytest.raises(SimulationError, match="no such file"):
        split_parameters(kit, "high", "low")
    (kit / "parameters_res_low.spice").write_text(KIT["low"].replace("sw_rdn", "sw_rdx"))
    with pytest.raises(SimulationError, match="has no sw_rdn"):
        split_parameters(kit, "high", "low")


def test_split_header_replaces_the_one_resistor_include(kit, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.include {kit}/parameters_fet_tt.spice\n.include {kit}/parameters_res_nom.spice\n.temp 27\n")
    run = tmp_path / "run"
    run.mkdir()
    copy = split_header(header, "high", "low", run)
    lines = copy.read_text().splitlines()
    assert lines[1] == f".include {kit}/parameters_fet_tt.spice"
    assert lines[2] == f'.include "{run / "parameters_res_poly_high_diffusion_low.spice"}"'
    assert lines[3] == ".temp 27"
    assert (run / "parameters_res_poly_high_diffusion_low.spice").read_text() == split_parameters(kit, "high", "low")
    header.write_text("* tt\n.temp 27\n")
    with pytest.raises(SimulationError, match="0 resistor parameter includes"):
        split_header(header, "high", "low", run)
