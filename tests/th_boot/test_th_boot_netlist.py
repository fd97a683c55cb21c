"""The SPICE subcircuit written from th_boot's sizing table carries every size and net of it,
pins in the manifest's order."""
import copy

import yaml

from scrim import cells, netlist

CELL = cells.get("th_boot")


def sizing():
    return yaml.safe_load(CELL.sizing_table.read_text())


def test_netlist_matches_sizing_table():
    s = sizing()
    assert netlist.mismatches(s, netlist.subckt(s)) == []
    assert netlist.subckt(s).splitlines()[0] == ".subckt th_boot vin trk slp vhold vdd vss"


def test_planted_resize_is_caught():
    s = sizing()
    text = netlist.subckt(s)
    bad = copy.deepcopy(s)
    bad["devices"]["MS"]["w"] = s["devices"]["MS"]["w"] * 20
    bad["capacitors"]["CB"]["w"] = s["capacitors"]["CB"]["w"] / 10
    assert sorted(m.split(":")[0] for m in netlist.mismatches(bad, text)) == ["CB", "MS"]
