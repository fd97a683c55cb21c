"""The layout flow (scrim.layout, scrim.router, the kit module) on synthetic inputs: the router
never stacks vias on vertically adjacent nodes; the geometry functions; the drawing's vias carry
the kit's pads and the notch fill follows the kit's spacing; a floorplan drawn with
layout.Plan for a synthetic cell (tests/synthcell.py) is routed, written as Magic Tcl, drawn by
Magic with its ports in the manifest's order and clean on Magic's full deck; a cell without a
floorplan has no layout (one error naming it). th_boot's layout: tests/th_boot/."""
import pytest

from scrim import cells, drc, env, layout, magic, router
from scrim.kit import sky130 as kit

import synthcell


def test_router_never_stacks_vias_vertically():
    """Two nets whose straight routes would put vias on vertically adjacent nodes: the router
    must keep them apart (the pads would sit 0.12 um apart, under met1.2/met2.2)."""
    g = router.Grid(0, 0, 6, 6, 440)
    g.pins = {"a": [[(router.M1, 1, 2)], [(router.M2, 1, 4)]], "b": [[(router.M1, 0, 3)], [(router.M2, 3, 3)]]}
    paths = router.route(g, ["a", "b"])
    vias = {}
    for net, ps in paths.items():
        for p in ps:
            for u, v in zip(p, p[1:]):
                if u[0] != v[0]:
                    vias[(u[1], u[2])] = net
    assert all((i, j + 1) not in vias for i, j in vias), vias


def test_geometry_helpers():
    r = (0, 0, 100, 100)
    assert layout.minus(r, (200, 200, 300, 300)) == [r]
    parts = layout.minus(r, (40, 40, 60, 60))
    assert sum((q[2] - q[0]) * (q[3] - q[1]) for q in parts) == 100 * 100 - 20 * 20
    assert layout.frame((10, 10, 90, 90), r) == layout.minus(r, (10, 10, 90, 90))
    assert layout.grow(r, 5) == (-5, -5, 105, 105) and layout.grow(r, 5, 0) == (-5, 0, 105, 100)
    assert layout.shift(r, 3, -4) == (3, -4, 103, 96)
    assert layout.bbox([(0, 5, 1, 6), (-2, 1, 0, 2)]) == (-2, 1, 1, 6)
    assert layout.nm(0.4427) == 445 and layout.nm(1.0) == 1000 and kit.STEP == 5


def test_vias_carry_the_kits_pads_and_notches_follow_its_spacing():
    d = layout.Drawing()
    d.via("via1", 0, 0, "n")
    assert d.shapes == [("via1", (-130, -130, 130, 130), "n"), ("metal1", (-130, -160, 130, 160), "n"),
                        ("metal2", (-130, -160, 130, 160), "n")]
    d = layout.Drawing()
    d.via("via2", 0, 0, "n", pad=kit.STACK_M3)
    assert [s[1] for s in d.shapes] == [(-140, -140, 140, 140), (-250, -250, 250, 250), (-250, -250, 250, 250)]
    sp = kit.NOTCH["metal1"]
    near = [("metal1", (0, 0, 500, 200), "n"), ("metal1", (0, 200 + sp - 5, 500, 600), "n")]
    assert layout.fill_notches(near) == [("metal1", (0, 200, 500, 200 + sp - 5), "n")]
    assert layout.fill_notches([near[0], ("metal1", (0, 200 + sp, 500, 600), "n")]) == []
    assert layout.fill_notches([near[0], (near[1][0], near[1][1], "m")]) == []


class TwoPins(layout.Plan):
    """A synthetic floorplan: pin a enters on met2 at the left edge, y at the right edge, a pin
    via of a in the middle; the router joins each net's terminals."""

    def build(self):
        P = self.P
        self.W, self.H = 20 * P, 10 * P
        for net, x_edge, x_node, y in (("a", 0, P, 3 * P), ("y", self.W - P, self.W - P, 7 * P)):
            self.d.add("metal2", (x_edge, y - 70, x_edge + P, y + 70), net)
            self.d.labels.append((net, "metal2", (x_edge, y - 70, x_edge + 140, y + 70), self.port(net)))
            self.term(net, [(router.M2, x_node, y)])
        self.pin_via("a", 10 * P, 6 * P)
        self.pin_via("y", 4 * P, 8 * P)
        self.net_labels()
        return self


@pytest.fixture
def synth(tmp_path, monkeypatch):
    cell = synthcell.make(tmp_path / "cells")
    monkeypatch.setattr(cells, "_current", cell)
    return cell


def test_a_plan_of_a_synthetic_cell_is_routed_drawn_and_clean(synth, tmp_path):
    fl = TwoPins({"devices": {}}, {"grid": 0.44}, {}, "ok").build().route()
    assert fl.pins == synth.pins and fl.port("a") == 1 and fl.port("y") == 3
    assert set(fl.paths) == {"a", "y"}
    folder = tmp_path / "draw"
    script = layout.tcl(fl, synth.name)
    assert f"load {synth.name} -force" in script and f"gds write {synth.name}.gds" in script
    magic.run(script, folder, "draw")
    lines = (folder / f"{synth.name}.mag").read_text().splitlines()
    ports = {int(b.split()[1]): a.split()[-1] for a, b in zip(lines, lines[1:])
             if a.startswith(("rlabel", "flabel")) and b.startswith("port ")}
    assert ports == {1: "a", 3: "y"}
    assert (folder / f"{synth.name}.gds").is_file()
    assert drc.count(drc.magic_drc(folder, synth.name)) == 0


def test_a_cell_without_a_floorplan_has_no_layout(synth):
    assert layout.out_dir("ok") == synth.build / "layout" / "ok"
    with pytest.raises(env.EnvError, match=f"cell {synth.name} has no floorplan.py"):
        layout.variants()
    assert layout.main(["--variant", "ok"]) == 2


def test_the_kits_files_and_generators():
    for f in (kit.magicrc(), kit.klayout_drc_deck(), kit.klayout_lyp(), kit.netgen_setup()):
        assert f.is_file(), f
    assert magic.rcfile() == kit.magicrc() and drc.deck() == kit.klayout_drc_deck()
    assert kit.gencell("nfet_01v8") == "sky130::sky130_fd_pr__nfet_01v8"
    assert kit.KIT_DEVICE.fullmatch("sky130_fd_pr__cap_mim_m3_1")
    assert not kit.KIT_DEVICE.fullmatch("sky130_fd_pr__nfet_01v8_Q6PBMQ")      # Magic's wrapper: our own
    assert kit.gencell_params("cap", {"w": 10, "l": 8}) == "w 10 l 8"
    assert kit.gencell_params("fet", {"w": 1, "l": 0.15, "nf": 1, "mult": 2}, "up") == \
        "w 1 l 0.15 nf 1 m 2 topc 1 botc 0 viagb 100 viagt 0"
