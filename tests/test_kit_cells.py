import re
from pathlib import Path

import pytest

from ilcm.spice import KIT_NETLIST, SimulationError, kit_cells

INV = "INVx1_ASAP7_75t_L"
NAND = "NAND2x1_ASAP7_75t_L"


class FakeCorner:
    def __init__(self, folder, netlist_text):
        self.dir = Path(folder)
        self.netlist = self.dir / "cells.spice"
        self.netlist.write_text(netlist_text)


OWN_CELLS = """* cells
.subckt ring vdd vss p1 p2 p3
Nn1 p2 p1 vss vss nmos_lvt l=20n nfin=2
.ends ring
"""


def subcircuits(text):
    """Each subcircuit's name and its lines, in order."""
    blocks, current = [], None
    for line in text.splitlines():
        low = line.lower()
        if low.startswith(".subckt"):
            current = (line.split()[1], [])
            blocks.append(current)
        elif low.startswith(".ends"):
            current = None
        elif current:
            current[1].append(line)
    return blocks


def kit_devices(name):
    """The kit's own transistor lines of one cell."""
    for block, lines in subcircuits(Path(KIT_NETLIST).read_text()):
        if block == name:
            return [line for line in lines if line[:1] in ("M", "m")]
    raise AssertionError(f"{name} not in the kit")


@pytest.fixture
def corner(tmp_path):
    return FakeCorner(tmp_path, OWN_CELLS)


def test_a_kit_cell_comes_with_its_extracted_nets(corner):
    text = Path(kit_cells(corner, [INV])).read_text()
    names = [name for name, _ in subcircuits(text)]
    assert names == [f"PM_{INV}%A", f"PM_{INV}%Y", INV]
    assert text.count(".ends") == 3


def test_kit_cells_land_in_the_corner_folder(corner):
    path = Path(kit_cells(corner, [INV]))
    assert path.parent == corner.dir
    assert path.is_file()


def test_devices_are_renamed_and_lose_their_width(corner):
    text = Path(kit_cells(corner, [INV])).read_text()
    cell = dict(subcircuits(text))[INV]
    devices = [line for line in cell if line[:1] in ("N", "n", "M", "m")]
    assert [line.split()[0] for line in devices] == ["NM0", "NM1"]
    assert not re.search(r"\sW=", text, re.I)
    kit = kit_devices(INV)
    for ours, theirs in zip(devices, kit):
        expected = re.sub(r"\sW=\S+", "", theirs)
        assert ours == "N" + expected
        assert "nfin=3" in ours


def test_extracted_resistor_widths_are_kept(corner):
    # $w= on a parasitic resistor is a comment, not a device width
    text = Path(kit_cells(corner, [INV])).read_text()
    pm = dict(subcircuits(text))[f"PM_{INV}%A"]
    assert any("$w=" in line for line in pm)


def test_every_transistor_of_two_cells(corner):
    text = Path(kit_cells(corner, [INV, NAND])).read_text()
    cells = dict(subcircuits(text))
    assert set(cells) >= {INV, NAND, f"PM_{NAND}%A", f"PM_{NAND}%B", f"PM_{NAND}%Y"}
    for name in (INV, NAND):
        ours = [line.split()[0] for line in cells[name] if line[:1] in ("N", "n")]
        assert ours == ["N" + line.split()[0] for line in kit_devices(name)]
        assert not any(line[:1] in ("M", "m") for line in cells[name])


def test_a_similar_name_does_not_pull_in_another_cell(corner):
    # INVx1 must not bring INVx11 or INVx13 with it
    text = Path(kit_cells(corner, [INV])).read_text()
    assert "INVx11" not in text and "INVx13" not in text


def test_an_unknown_cell_raises(corner):
    with pytest.raises(SimulationError):
        kit_cells(corner, ["nokit_INVx1"])


def test_an_unknown_cell_among_known_ones_raises(corner):
    with pytest.raises(SimulationError):
        kit_cells(corner, [INV, "nokit_INVx1"])


def test_a_cell_already_in_the_corner_netlist_is_left_out(tmp_path):
    corner = FakeCorner(tmp_path, OWN_CELLS + f".subckt {INV} VSS VDD A Y\nNM0 Y A VSS VSS nmos_lvt nfin=3\n"
                                              f".ends {INV}\n")
    text = Path(kit_cells(corner, [INV, NAND])).read_text()
    names = [name for name, _ in subcircuits(text)]
    assert NAND in names
    assert not any(INV in name for name in names)


def test_nothing_is_pulled_when_every_cell_is_present(tmp_path):
    corner = FakeCorner(tmp_path, OWN_CELLS + f".SUBCKT {INV} VSS VDD A Y\n.ENDS\n")
    text = Path(kit_cells(corner, [INV])).read_text()
    assert subcircuits(text) == []
    assert not any(line[:1] in ("N", "n", "M", "m") for line in text.splitlines())


def test_a_missing_corner_netlist_raises(tmp_path):
    corner = FakeCorner(tmp_path, OWN_CELLS)
    corner.netlist = tmp_path / "absent.spice"
    with pytest.raises(OSError):
        kit_cells(corner, [INV])
