import re

import pytest

from cpll import spice

CELLS = ["BUFx2_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]


def subckt_ports(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    assert match, f"{name} missing"
    return match.group(1).split()


@pytest.mark.parametrize("schematic", [False, True])
def test_kit_cells_bind_to_the_osdi_model(tmp_path, schematic):
    text = spice.stdcells(CELLS, tmp_path, schematic=schematic).read_text()
    for name in CELLS:
        assert subckt_ports(text, name) == ["VSS", "VDD", "A", "Y"]
    assert not re.search(r"^M", text, re.MULTILINE)
    assert not re.search(r"^N\S+.*\sw=", text, re.MULTILINE | re.IGNORECASE)
    assert re.search(r"^N\S+ .* nmos_rvt .*nfin=", text, re.MULTILINE)


def test_extracted_cells_carry_their_parasitic_subcircuits(tmp_path):
    text = spice.stdcells(CELLS[:1], tmp_path).read_text()
    assert re.search(r"^\.subckt PM_BUFx2_ASAP7_75t_R%Y\b", text, re.MULTILINE)


def test_schematic_cells_hold_transistors_only(tmp_path):
    text = spice.stdcells(CELLS[:1], tmp_path, schematic=True).read_text()
    assert "PM_" not in text
    assert len(re.findall(r"^N", text, re.MULTILINE)) == 4


def test_unknown_cell_fails(tmp_path):
    for schematic in (False, True):
        with pytest.raises(spice.SimulationError):
            spice.stdcells(["NOCELLx1_ASAP7_75t_R"], tmp_path, schematic=schematic)


def test_schematic_cells_carry_wire_load_on_inner_nets_only(tmp_path):
    text = spice.stdcells(CELLS, tmp_path, schematic=True).read_text()
    buffer = re.search(r"^\.subckt BUFx2_ASAP7_75t_R .*?^\.ends", text, re.MULTILINE | re.DOTALL).group(0)
    inverter = re.search(r"^\.subckt INVx2_ASAP7_75t_R .*?^\.ends", text, re.MULTILINE | re.DOTALL).group(0)
    assert re.findall(r"^Cw_(\S+) (\S+) (\S+) \{cwire\*cfactor\}$", buffer, re.MULTILINE) == [("AN", "AN", "VSS")]
    assert not re.search(r"^C", inverter, re.MULTILINE)


def test_inner_wire_load_needs_a_ground_port():
    with pytest.raises(spice.SimulationError):
        spice.inner_wire_load(".subckt x A Y VDD", "N1 Y A VDD VDD pmos_rvt nfin=2\n")
