"""th_boot's xschem schematic is its sizing table, drawn: the committed files are what the flow
writes now (with the cell's grouping hook) and xschem's own netlists of them carry every device
with its nets, W and L."""
import copy
import re

import pytest
import yaml

from cells.th_boot import schematic as th_schematic
from scrim import cells, netlist, schematic

CELL = cells.get("th_boot")


@pytest.fixture(scope="module")
def sizing():
    return yaml.safe_load(CELL.sizing_table.read_text())


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    """(simulation, LVS) netlist text of the committed schematic, netlisted by xschem."""
    out = tmp_path_factory.mktemp("xschem")
    return tuple(schematic.netlist(CELL.schematic, out, lvs=lvs).read_text() for lvs in (False, True))


def test_committed_files_are_current(sizing):
    assert CELL.schematic.read_text() == schematic.schematic_text(sizing, CELL)
    assert CELL.symbol.read_text() == schematic.symbol_text(CELL)


def test_write_reproduces_committed_files(sizing, tmp_path):
    sch, sym = schematic.write(sizing, tmp_path)
    assert (sch.name, sym.name) == ("th_boot.sch", "th_boot.sym")
    assert sch.read_bytes() == CELL.schematic.read_bytes() and sym.read_bytes() == CELL.symbol.read_bytes()


def test_groups_come_from_the_cell_hook(sizing):
    g = schematic.groups(sizing, CELL)
    assert list(g) == ["switch and hold capacitor", "bootstrap", "logic"]
    placed = [n for members in th_schematic.groups(sizing).values() for n in members]
    assert sorted(placed) == sorted([*sizing["devices"], *sizing["capacitors"]])
    assert [n for n, _ in g["switch and hold capacitor"]] == ["MS", "CH"]


def test_symbol_pin_order():
    pins = re.findall(r"^B 5 .*\{name=(\w+) dir=(\w+)\}", schematic.symbol_text(CELL), re.M)
    assert pins == [("vin", "in"), ("trk", "in"), ("slp", "in"), ("vhold", "out"),
                    ("vdd", "inout"), ("vss", "inout")]


def test_simulation_netlist_matches_sizing_table(sizing, netlists):
    sim = netlists[0]
    assert netlist.mismatches(sizing, sim) == []
    names = {ln.split()[0] for ln in sim.splitlines() if ln.startswith("X")}
    assert names == {"X" + n for n in [*sizing["devices"], *sizing["capacitors"]]}
    assert "\n+ " in sim  # the continuation lines really were exercised


def test_lvs_netlist_subckt_header(sizing, netlists):
    lvs = netlists[1]
    assert ".subckt th_boot vin trk slp vhold vdd vss" in lvs.splitlines()
    assert netlist.mismatches(sizing, lvs) == []
    assert netlists[0].splitlines()[1] == ".subckt th_boot vin trk slp vhold vdd vss"


def test_planted_resize_is_caught(sizing, tmp_path):
    bad = copy.deepcopy(sizing)
    bad["devices"]["MS"]["w"] = sizing["devices"]["MS"]["w"] * 20
    sch, _ = schematic.write(bad, tmp_path)
    text = schematic.netlist(sch, tmp_path / "out").read_text()
    assert [m.split(":")[0] for m in netlist.mismatches(sizing, text)] == ["MS"]
    assert netlist.mismatches(bad, text) == []
