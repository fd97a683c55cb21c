"""The flow's SPICE subcircuit writer on a synthetic cell: the subcircuit is named after the cell,
its pins are the manifest's in their order, and it carries every size and net of the sizing table."""
import copy

import pytest

import synthcell
from scrim import cells, netlist


@pytest.fixture
def cell(tmp_path, monkeypatch):
    c = synthcell.make(tmp_path)
    monkeypatch.setattr(cells, "_current", c)
    return c


def test_header_is_the_cell_and_its_manifest_pins(cell):
    text = netlist.subckt()
    assert text.splitlines()[0] == f".subckt {synthcell.NAME} a clk y io vp vn"
    assert text.splitlines()[-1] == f".ends {synthcell.NAME}"
    assert netlist.subckt(synthcell.SIZING, name="other", cell=cell).splitlines()[0].split()[1] == "other"


def test_netlist_matches_sizing_table(cell):
    assert netlist.mismatches(synthcell.SIZING, netlist.subckt(synthcell.SIZING)) == []
    assert "ad=0.1218" in netlist.subckt()   # W 0.42 x the design inputs' diff_ext 0.29


def test_planted_resize_and_rewire_are_caught(cell):
    text = netlist.subckt(synthcell.SIZING)
    bad = copy.deepcopy(synthcell.SIZING)
    bad["devices"]["M1"]["w"] = 4.2
    bad["devices"]["M2"]["g"] = "a"
    bad["capacitors"]["C1"]["l"] = 2.0
    assert sorted(m.split(":")[0] for m in netlist.mismatches(bad, text)) == ["C1", "M1", "M2"]
