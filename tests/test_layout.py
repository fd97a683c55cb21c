"""Layout sign-off: the generated layout is clean on both DRC decks, matches the schematic in
LVS with no property error, has its guard ring and hold-node shield, and its area (CACE's
magic_area) is under the spec limit; every planted layout fault is caught by the check that
must catch it. About a minute on 2 cores."""
import pytest

from scrim import cace_run, drc, layout, router, signoff, spec


@pytest.fixture(scope="module")
def design():
    return signoff.design("ok")


def test_drc_clean_on_both_decks(design):
    assert drc.count(design["magic"]) == 0, drc.report("magic", design["magic"])
    assert drc.count(design["klayout"]) == 0, drc.report("klayout", design["klayout"])


def test_lvs_matches_uniquely_without_property_errors(design):
    assert design["lvs_ok"], design["lvs_reasons"]
    rep = design["lvs_report"]
    assert "Circuits match uniquely" in rep and "Property errors" not in rep
    for pin in layout.PORTS:       # every pin of the schematic is a pin of the layout
        assert any(ln.split()[:1] == [pin] for ln in rep.splitlines()), pin


def test_guard_ring_and_shield(design):
    assert design["shield_ok"], design["shield"]


def test_area_from_cace_magic_area_is_under_the_limit(design):
    fl = design["fl"]
    a, cond = cace_run.area()["area"]
    assert a == pytest.approx(fl.W * fl.H / 1e6, rel=1e-4), cond
    assert spec.passes(spec.load(), "area", a)


@pytest.mark.parametrize("key", sorted(signoff.FAULT_CHECK))
def test_planted_layout_fault_is_caught(key):
    ok, said = signoff.fault(key)
    assert ok, (key, said)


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
