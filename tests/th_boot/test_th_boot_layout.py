"""th_boot's layout sign-off: the generated layout is clean on both DRC decks, matches the
schematic in LVS with no property error, has its guard ring and hold-node shield, and its area
(CACE's magic_area) is under the spec limit; every layout fault its floorplan plants is caught by
the check that must catch it; the MIM spacing faults are pure cuts (KLayout XOR against the
design with CB moved). About a minute and a half on 2 cores."""
import pytest

from scrim import cace_run, cells, drc, layout, signoff, spec

CELL = cells.get("th_boot")
FLOORPLAN = CELL.module("floorplan")


@pytest.fixture(scope="module")
def design():
    with pytest.MonkeyPatch.context() as mp:      # module scope: before the autouse fixture
        mp.setattr(cells, "_current", CELL)
        return signoff.design("ok")


def test_drc_clean_on_both_decks(design):
    assert drc.count(design["magic"]) == 0, drc.report("magic", design["magic"])
    assert drc.count(design["klayout"]) == 0, drc.report("klayout", design["klayout"])


def test_lvs_matches_uniquely_without_property_errors(design):
    assert design["lvs_ok"], design["lvs_reasons"]
    rep = design["lvs_report"]
    assert "Circuits match uniquely" in rep and "Property errors" not in rep
    for pin in CELL.pins:       # every pin of the manifest is a pin of the layout
        assert any(ln.split()[:1] == [pin] for ln in rep.splitlines()), pin


def test_guard_ring_and_shield(design):
    assert design["shield_ok"], design["shield"]


def test_area_from_cace_magic_area_is_under_the_limit(design):
    fl = design["fl"]
    a, cond = cace_run.area()["area"]
    assert a == pytest.approx(fl.W * fl.H / 1e6, rel=1e-4), cond
    assert spec.passes(spec.load(), "area", a)


def test_layout_is_built_where_the_flow_says():
    assert layout.out_dir("ok") == CELL.build / "layout" / "ok"
    assert layout.variants() == FLOORPLAN.VARIANTS
    assert set(FLOORPLAN.FAULT_CHECK) == set(FLOORPLAN.VARIANTS) - {"ok"}
    assert set(FLOORPLAN.FAULT_CHECK.values()) <= set(signoff.CHECK_NAMES)


@pytest.mark.parametrize("key", sorted(FLOORPLAN.FAULT_CHECK))
def test_planted_layout_fault_is_caught(key):
    ok, said = signoff.fault(key)
    assert ok, (key, said)


@pytest.fixture(scope="module")
def ok_gds(tmp_path_factory):
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(cells, "_current", CELL)
        return layout.build("ok", out=tmp_path_factory.mktemp("ok") / "ok").dir / f"{CELL.name}.gds"


def _flat(gds, move=None):
    """({(layer, datatype): merged Region}, {(layer, datatype, text, x, y)}, {layer of the
    instance `move` names}) of a GDS flattened; `move` = (instance name, dx nm, dy nm) shifts
    that instance first."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    own = set()
    if move:
        name, dx, dy = move
        insts = [i for i in top.each_inst() if i.property(61) == name]
        assert len(insts) == 1, name
        own = {(ly.get_info(li).layer, ly.get_info(li).datatype) for li in ly.layer_indexes()
               if not insts[0].cell.shapes(li).is_empty()}
        insts[0].transform(db.DTrans(db.DVector(dx / 1000, dy / 1000)))
    top.flatten(-1, True)
    regions, texts = {}, set()
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        regions[(info.layer, info.datatype)] = db.Region(top.shapes(li)).merged()
        for sh in top.shapes(li).each():
            if sh.is_text():
                texts.add((info.layer, info.datatype, sh.text.string, sh.text.x, sh.text.y))
    return regions, texts, own


@pytest.mark.parametrize("key, magic_rules, klayout_rules", [
    ("mimspace", {"MiM cap spacing to unrelated metal3 < 1.34um (capm.11)"}, set()),
    ("mimstack", {"MiM cap spacing to unrelated metal3 < 1.34um (capm.11)"}, {"capm.2b_a"}),
])
def test_mim_spacing_faults_move_one_capacitor_one_grid_step_too_close(ok_gds, tmp_path, key, magic_rules,
                                                                       klayout_rules):
    """The MIM spacing faults are pure cuts: the GDS, layer by layer (KLayout XOR of the
    flattened cells), is the design's with CB moved 0.105 um and nothing else; CB's top plate
    then stands 1.335 um from the nearest unrelated met3, 5 nm inside the rule; the decks flag
    that MIM spacing rule and nothing else. mimspace: CB towards CH, under Magic's capm.11
    (1.34 um from a MIM top plate to another capacitor's bottom plate, the capacitor spacing that
    binds here); KLayout's deck has no such rule and its own capacitor spacings hold (capm.2a,
    0.84 um between top plates: 3.0 um; capm.2b, 1.2 um between bottom plates: 2.7 um).
    mimstack: CB down towards the bt via stack's met3 pad, under Magic's capm.11 and, 1.195 um
    from CB's bottom plate, KLayout's capm.2b_a (1.2 um)."""
    import klayout.db as db
    from scrim.kit import sky130 as kit
    fl = layout.build(key, out=tmp_path / key)
    dx, dy = fl.cb_move
    assert (abs(dx), abs(dy)) in ((105, 0), (0, 105)), fl.cb_move
    bad = fl.dir / f"{CELL.name}.gds"
    moved, t_moved, cb_layers = _flat(ok_gds, ("CB", dx, dy))
    b, tb, _ = _flat(bad)
    assert set(moved) == set(b) and t_moved == tb
    for lyr in moved:
        assert (moved[lyr] ^ b[lyr]).is_empty(), (key, lyr)      # = the design with CB moved
    o, to, _ = _flat(ok_gds)
    changed = {lyr for lyr in o if not (o[lyr] ^ b[lyr]).is_empty()}
    assert changed and changed <= cb_layers and to == tb, (changed, cb_layers)
    # the spacing that is cut, measured on the fault's GDS: CB's top plate is the smaller one
    cb = db.Region(min(b[kit.GDS["capm"]].each(), key=lambda q: q.area()))
    m3 = b[kit.GDS["met3"]]
    near = cb.separation_check(m3 - m3.interacting(cb), 1400, False, db.Metrics.Euclidian)
    assert min(e.distance() for e in near.each()) * 0.001 == pytest.approx(1.335, abs=1e-9)
    m, k = drc.magic_drc(fl.dir), drc.klayout_drc(fl.dir)
    assert set(m) == magic_rules and set(k) == klayout_rules, (m, k)
    assert signoff.caught(key, {"magic": m, "klayout": k})[0]


def test_layout_report_is_the_cells():
    """The sign-off report lives with the cell; its picture beside it."""
    text = signoff.doc_path().read_text()
    assert signoff.doc_path() == CELL.docs / "layout.md" and signoff.png_path().is_file()
    assert text.startswith("# th_boot layout report") and "![layout](plots/layout.png)" in text
    assert "## Floorplan" in text and "## Planted faults" in text
    for key in FLOORPLAN.FAULT_CHECK:
        assert f"| {key} | {FLOORPLAN.VARIANTS[key]} | " in text and "| NO |" not in text
