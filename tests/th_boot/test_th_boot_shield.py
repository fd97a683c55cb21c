"""th_boot's hold node in the shield check: every conductor layer the real layout puts vhold on
is one the synthetic keep-off tests (tests/test_shield_gate.py) put the hold net on, the switch
is found by its instance name, and the check's design is the cell's (manifest and floorplan)."""
from scrim import cells, layout, shieldcheck

CELL = cells.get("th_boot")
# tests/test_shield_gate.py VHOLD_LAYERS
TESTED = ("diff", "li", "met1", "met2", "met3", "met4", "capm")


def test_design_is_the_cells():
    d = shieldcheck.design()
    fp = layout.load()[1]
    assert d["hold"] == CELL.nets("hold") == "vhold" and d["ground"] == "vss"
    assert d["clock_nets"] == tuple(CELL.nets("clock")) and d["keep"] == fp["shield_keep"]
    assert (d["switch"], d["gate_net"], d["cap"]) == ("MS", "gb", "CH")


def test_vhold_layers_of_the_real_layout_are_all_tested(tmp_path):
    """Every conductor layer vhold is on in the generated layout is one the synthetic tests put
    vhold on (via and contact cuts lie inside their metal)."""
    fl = layout.build("ok", out=tmp_path / "ok")
    gds = fl.dir / f"{CELL.name}.gds"
    db, ly, top, l2n, circ, lay, boxes = shieldcheck._extract(gds)
    nets = shieldcheck.nets_named(circ, CELL.nets("hold"))
    assert len(nets) == 1                    # the hold node is one connected piece
    used = {c for c in shieldcheck.CONDUCTORS if not shieldcheck.shapes_of(db, l2n, nets, lay[c]).is_empty()}
    cuts = {"licon", "mcon", "via", "via2", "via3_m3", "via3_cap"}
    assert {"sd" if c == "diff" else c for c in TESTED} >= used - cuts, used
    assert "MS" in boxes                     # the switch is found by its instance name
    assert shieldcheck.check(gds) == (True, [])
