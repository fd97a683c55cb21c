"""The DRC readers (scrim.drc) on layouts made here with exactly one rule violation: each deck
reports exactly 1 and the gate fails; the same shape at legal size reads 0 and passes. A Magic
run in another style than drc(full), and a KLayout run that did not finish (no report, a report
without the deck's rule categories, a truncated report), give no verdict (DrcRunError) instead of
reading as zero errors. The gate fails when only one deck finds one error: a li resistor
(rlocali) one grid step narrower than Magic's li.7 (0.29 um; the KLayout deck has no such rule),
and a met3 hole one grid step short of KLayout's m3.7 area (0.2 um2; Magic's deck checks no met3
hole), each in a layout where the other stands exactly at its limit; both at their limits pass.
About 60 s (every KLayout run is a few seconds)."""
import shutil
from pathlib import Path

import pytest

from scrim import drc, magic

FIXTURES = Path(__file__).parent / "fixtures" / "drc"
STEP = 0.005          # um, the manufacturing grid
M1_MIN = 0.14         # um, met1.1 (Magic) / m1.1 (KLayout)
CELL = "one"


def magic_wire(folder, width):
    """A single met1 wire `width` x 2 um drawn by Magic: the .mag and its GDS in `folder`."""
    tcl = "\n".join(["drc off", "snap internal", f"load {CELL} -force",
                     f"box 0 0 {width:.3f}um 2um", "paint metal1", f"save {CELL}", f"gds write {CELL}.gds"])
    magic.run(tcl, folder, "draw")
    return folder


def klayout_cell(folder, layer, polygon, dbu=0.001):
    """A single polygon (points in um) on GDS `layer` written by klayout.db into `folder`."""
    import klayout.db as db
    folder.mkdir(parents=True, exist_ok=True)
    ly = db.Layout()
    ly.dbu = dbu
    ly.create_cell(CELL).shapes(ly.layer(*layer)).insert(db.DPolygon([db.DPoint(*p) for p in polygon]))
    ly.write(str(folder / f"{CELL}.gds"))
    return folder


def box(x0, y0, x1, y1):
    return [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]


@pytest.fixture(scope="module")
def narrow(tmp_path_factory):
    return magic_wire(tmp_path_factory.mktemp("narrow"), M1_MIN - STEP)


@pytest.fixture(scope="module")
def legal(tmp_path_factory):
    return magic_wire(tmp_path_factory.mktemp("legal"), M1_MIN)


def test_met1_one_step_under_width_is_one_error_on_each_deck(narrow):
    m = drc.magic_drc(narrow, CELL)
    assert drc.count(m) == 1 and "met1.1" in next(iter(m)), m
    k = drc.klayout_drc(narrow, CELL)
    assert drc.count(k) == 1 and list(k) == ["m1.1"], k
    passed, text = drc.gate(narrow, CELL)
    assert not passed and "Magic drc(full): 1 errors" in text and "feol beol offgrid): 1 errors" in text, text


def test_met1_at_its_width_is_clean_on_both_decks(legal):
    assert drc.count(drc.magic_drc(legal, CELL)) == 0
    assert drc.count(drc.klayout_drc(legal, CELL)) == 0
    passed, text = drc.gate(legal, CELL)
    assert passed, text


@pytest.mark.parametrize("rule, layer, bad, good, dbu", [
    # FEOL: poly one grid step under poly.1a (0.15 um)
    ("poly.1a", (66, 20), box(0, 0, 0.15 - STEP, 2), box(0, 0, 0.15, 2), 0.001),
    # OFFGRID: one met1 vertex 2.5 nm off the 5 nm grid (a 45-degree notch on the top edge,
    # so that no other vertex leaves the grid); the good shape has the notch's tip on the grid
    ("m1_OFFGRID", (68, 20),
     [(0, 0), (2, 0), (2, 2), (1.005, 2), (1.0025, 2.0025), (1, 2), (0, 2)],
     [(0, 0), (2, 0), (2, 2), (1.01, 2), (1.005, 2.005), (1, 2), (0, 2)], 0.0005),
])
def test_klayout_feol_and_offgrid_sections_report_one_error(tmp_path, rule, layer, bad, good, dbu):
    k = drc.klayout_drc(klayout_cell(tmp_path / "bad", layer, bad, dbu), CELL)
    assert drc.count(k) == 1 and list(k) == [rule], k
    assert drc.count(drc.klayout_drc(klayout_cell(tmp_path / "good", layer, good, dbu), CELL)) == 0


@pytest.mark.parametrize("style", ["drc(fast)", "drc(routing)"])
def test_magic_run_in_another_style_gives_no_verdict(narrow, style):
    with pytest.raises(drc.DrcRunError, match="not drc\\(full\\)"):
        drc.magic_drc(narrow, CELL, style=style)


def test_magic_log_cut_before_its_count_gives_no_verdict(narrow):
    drc.magic_drc(narrow, CELL)
    log = (narrow / "drc_magic.log").read_text()
    assert drc.count(drc.read_magic_log(log)) == 1
    cut = log[:log.index("DRCCOUNT")]
    with pytest.raises(drc.DrcRunError, match="count"):
        drc.read_magic_log(cut)
    with pytest.raises(drc.DrcRunError, match="not printed"):
        drc.read_magic_log(log.replace("DRCSTYLE drc(full)", ""))
    with pytest.raises(drc.DrcRunError, match="euclidean"):
        drc.read_magic_log(log.replace("DRC measurements are Euclidean.", "DRC measurements are Manhattan."))


def test_klayout_run_without_a_section_gives_no_verdict(narrow, tmp_path):
    shutil.copy(narrow / f"{CELL}.gds", tmp_path)
    # the run ends normally and writes a report, but without the offgrid rules
    with pytest.raises(drc.DrcRunError, match="lacks .* rule categories"):
        drc.klayout_drc(tmp_path, CELL, sections=("feol", "beol"))
    # none of the three sections: the deck checks almost nothing and still writes a report
    with pytest.raises(drc.DrcRunError, match="lacks .* rule categories"):
        drc.klayout_drc(tmp_path, CELL, sections=())


def test_klayout_run_without_report_gives_no_verdict(tmp_path):
    with pytest.raises(drc.DrcRunError, match="no verdict"):
        drc.klayout_drc(tmp_path, CELL)          # no GDS: KLayout stops, writes no report
    assert not (tmp_path / "drc_klayout.lyrdb").exists()


def test_report_files_that_are_no_verdict(narrow, tmp_path):
    # tool output kept as a fixture: a run with none of feol/beol/offgrid, exit 0, no categories
    with pytest.raises(drc.DrcRunError, match="lacks"):
        drc.read_lyrdb(FIXTURES / "no_sections.lyrdb")
    drc.klayout_drc(narrow, CELL)
    full = (narrow / "drc_klayout.lyrdb").read_text()
    assert drc.count(drc.read_lyrdb(narrow / "drc_klayout.lyrdb")) == 1
    cut = tmp_path / "cut.lyrdb"
    cut.write_text(full[:len(full) // 2])
    with pytest.raises(drc.DrcRunError, match="unreadable"):
        drc.read_lyrdb(cut)
    with pytest.raises(drc.DrcRunError, match="unreadable"):
        drc.read_lyrdb(tmp_path / "absent.lyrdb")


def test_deck_categories_come_from_the_deck():
    feol, beol, off = (set(drc.deck_categories((s,))) for s in drc.SECTIONS)
    assert {"poly.1a", "capm.1", "capm.2a", "nwell.1"} <= feol
    assert {"m1.1", "via.1a", "m4.1"} <= beol and "m1_OFFGRID" in off
    assert not (feol & beol or feol & off or beol & off)
    assert drc.deck_categories(()) == [] and set(drc.deck_categories()) == feol | beol | off


# --- one deck alone ----------------------------------------------------------------------
RLI_MIN = 0.29        # um, Magic's li.7: width of the li resistor (rlocali); no KLayout rule
M3_HOLE_MIN = 0.2     # um2, KLayout's m3.7: area of a hole in met3; no Magic rule
HOLE_W = 0.4          # um, the met3 hole's width (over the met3 spacing, 0.3 um)
GATE_LINES = ("Magic drc(full): {} errors", "KLayout sky130A_mr.drc (feol beol offgrid): {} errors")


def one_deck_cell(folder, rli_width, hole_height):
    """Drawn by Magic: a rlocali bar `rli_width` x 2 um, and 3 um right of it a met3 ring
    0.5 um wide round a hole HOLE_W x `hole_height` um."""
    x, w = 3.0, 0.5
    paints = [("rlocali", (0, 0, rli_width, 2)),
              ("metal3", (x - w, -w, x + HOLE_W + w, 0)), ("metal3", (x - w, hole_height, x + HOLE_W + w, hole_height + w)),
              ("metal3", (x - w, 0, x, hole_height)), ("metal3", (x + HOLE_W, 0, x + HOLE_W + w, hole_height))]
    tcl = ["drc off", "snap internal", f"load {CELL} -force"]
    for layer, (x0, y0, x1, y1) in paints:
        tcl += [f"box {x0:.3f}um {y0:.3f}um {x1:.3f}um {y1:.3f}um", f"paint {layer}"]
    magic.run("\n".join(tcl + [f"save {CELL}", f"gds write {CELL}.gds"]), folder, "draw")
    return folder


@pytest.mark.parametrize("rli_width, hole_height, magic_errors, klayout_errors, rule", [
    (RLI_MIN, M3_HOLE_MIN / HOLE_W, 0, 0, None),                    # both at their limits
    (RLI_MIN - STEP, M3_HOLE_MIN / HOLE_W, 1, 0, "(li.7)"),         # Magic's deck alone
    (RLI_MIN, M3_HOLE_MIN / HOLE_W - STEP, 0, 1, "m3.7"),           # KLayout's deck alone
])
def test_the_gate_fails_on_one_error_of_either_deck_alone(tmp_path, rli_width, hole_height, magic_errors,
                                                          klayout_errors, rule):
    passed, text = drc.gate(one_deck_cell(tmp_path, rli_width, hole_height), CELL)
    assert passed == (magic_errors + klayout_errors == 0), text
    for line, n in zip(GATE_LINES, (magic_errors, klayout_errors)):
        assert line.format(n) in text.splitlines(), text
    rules = [ln.split(None, 1) for ln in text.splitlines()[1:] if not ln.startswith(("Magic", "KLayout"))]
    assert [(int(n), r.split(" first at ")[0].endswith(rule)) for n, r in rules] == ([(1, True)] if rule else []), text

