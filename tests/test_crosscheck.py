"""The cross-check engine (scrim.crosscheck) on a synthetic cell, tests/cases/crosscheck/: its
measure() is pure Python (truth(figure, point), no ngspice), and the datasheet's records are
written from the same function, so agreement is under the test's control.

Contract:
- Point.lib_lines names build/lib/combined/<fet>.lib.spice (section <fet>) at nominal capacitors
  and build/lib/corners/<fet>_<cap>.lib.spice otherwise, the Monte Carlo too (mc, mc_<cap>): the
  section names scrim.corners gives the flow's corner library.
- records() reads finished CACE run folders of the extracted datasheet (nominal, every corner
  pair, the Monte Carlo at a pair): FET corner, capacitor corner, RC style, vdd, temperature and
  only the conditions that vary within a parameter (CACE's keys never); the short form's split
  parameters map back to their parameter. No nominal run: one line naming the command.
- For every sense (max, min, absmax) a datasheet value just inside the tolerance passes and just
  past it fails, on each side, at the tt and at the worst point; the scan is one-sided: at any one
  scan point (every other fine) an independent value just worse than the reported worst by more
  than the tolerance fails naming that point, just inside passes, a better one never fails.
- The tolerance guard: a row whose tolerance is not under half the datasheet's figure there
  fails (tol_abs and tol_rel alike), just under passes, and there half or twice the figure fails.
- A figure the independent side did not measure (or measured as NaN), a figure the datasheet
  lacks (at all or at the tt point), a crashed deck and a scan point not measured or NaN: FAIL
  naming the point, never skipped, never an exception. A figure declared not compared at tt has
  no tt row and no tt run, and the report says why; one declared absent from the short form has
  no row there and the short report says why.
- The unplanted datasheet passes; each planted error (factor2, swap, sign, and best_for_worst on
  a max, a min and an absmax figure, each on its own copy) fails on a real disagreement with the
  same independent figures, on the planted figure only; a reported best point passes its tt and
  worst rows and is caught by the scan, in the full and in the short form.
- records() reads the layout's figures (CACE's magic_area output) at the typical point; the
  short form, whose run has none, takes the flow's own area run.
- main(): measures every point the real and the planted copies need once (progress line per deck
  run, each in its own wiped folder, on the DUT of its RC style), writes the report, exit 0 on a
  clean datasheet, 1 on a disagreement or a crashed deck, 2 with one line when there is no
  datasheet run or the cell has no crosscheck.py.
"""
import copy
import dataclasses
import shutil

import pytest
import yaml

from scrim import benches, cells, corners, crosscheck as xc, env, extract, paths
from scrim.crosscheck import Point, Record

CASE = paths.ROOT / "tests" / "cases" / "crosscheck" / "cells"
NAME = "xcheck_cell"
FETS = ("tt", "ss", "ff", "sf", "fs")
VDD, TEMP = (1.62, 1.8, 1.98), (-20.0, 27.0, 85.0)
PAIRS = {"caplow_hrhc": ("cap_low", "hrhc"), "caphigh_lrlc": ("cap_high", "lrlc")}
MC_PAIR = "caplow_hrhc"
BY_SENSE = {"min": "gain", "max": "offset", "absmax": "pedestal_vin0p3"}


@pytest.fixture(scope="module")
def shelf(tmp_path_factory):
    """A temporary shelf holding a copy of the synthetic cell (its report is written into it),
    importable as cells.<name> like a cell of the real shelf."""
    root = tmp_path_factory.mktemp("shelf")
    shutil.copytree(CASE / NAME, root / "cells" / NAME)
    with pytest.MonkeyPatch.context() as mp:
        mp.syspath_prepend(str(root))
        mp.setattr(cells, "CELLS", root / "cells")
        yield root / "cells"


@pytest.fixture
def cell(shelf, tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "BUILD", tmp_path / "build")
    monkeypatch.setattr(cells, "_current", cells._current)      # records() and main() set it
    monkeypatch.delenv("XCHECK_BROKEN_DECK", raising=False)
    return cells.get(NAME)


@pytest.fixture
def mod(cell):
    return cell.module("crosscheck")


# ---------------------------------------------------------------- synthetic datasheet
def _grid():
    pts = [Point(f, "cap_nom", "nom", v, t) for f in FETS for v in VDD for t in TEMP]
    for cap, rc in PAIRS.values():
        pts += [Point(f, cap, rc, v, t) for f in FETS for v in (VDD[0], VDD[-1]) for t in (TEMP[0], TEMP[-1])]
    return pts


def datasheet(mod):
    """The datasheet's records as a correct datasheet holds them (values from truth())."""
    recs = []
    for p in _grid():
        recs.append(Record("amp", p, {"gain": mod.truth("gain", p), "offset": mod.truth("offset", p)}))
        for level in (0.3, 1.5):
            recs.append(Record("step", dataclasses.replace(p, cond=(("vin_from", level),)),
                               {"ped": mod.truth(f"pedestal_vin{str(level).replace('.', 'p')}", p)}))
    for cap, rc in (("cap_nom", "nom"), PAIRS[MC_PAIR]):
        p = Point("mc", cap, rc)
        mean, sigma = mod.truth("mc_mean", p), mod.truth("mc_sigma", p)
        recs += [Record("mc", dataclasses.replace(p, cond=(("seed", float(s)),)), {"ped": mean + sigma * z})
                 for s, z in zip(mod.MC_SEEDS, mod.MC_Z)]
    return recs


def measured_at(mod, todo):
    """What the synthetic independent side returns at each (deck, point)."""
    return {(deck, p): mod.figures_at(deck, p) for deck, p in todo}


def everything(cell, mod, recs, figures=None, short=False):
    """Measurements at every point the real datasheet and its planted copies need."""
    copies = [c for _, _, c in xc.planted_copies(cell, recs, figures) if isinstance(c, tuple)]
    figs = figures or mod.FIGURES
    return measured_at(mod, xc.needed_points(cell, [(recs, figs)] + copies, short))


def _at(fig, recs, point):
    """The record holding the figure at a PVT point and the variable it is in."""
    hits = [r for r in recs if r.point.pvt() == point.pvt() and fig.read(r) is not None]
    assert len(hits) == 1, (point, len(hits))
    r = hits[0]
    return r, next(k for k, v in r.vals.items() if v == fig.read(r))


def row_of(rows, figure, kind):
    got = [r for r in rows if r.figure == figure and r.kind == kind]
    assert len(got) == 1, (figure, kind, got)
    return got[0]


def _offset_at(ind, k, side, fig):
    """d with |d| = k * tolerance(ind + d), d of sign `side` (the tolerance depends on the
    datasheet value itself)."""
    d = 0.0
    for _ in range(100):
        d = side * k * fig.tolerance(ind + d)
    return d


# ---------------------------------------------------------------- library lines
@pytest.mark.parametrize("point,folder,section", [
    (Point("tt"), "combined", "tt"),
    (Point("ss", "cap_nom", "hrhc", 1.62, 85.0), "combined", "ss"),
    (Point("ss", "cap_low", "hrhc"), "corners", corners.section("ss", "cap_low")),
    (Point("fs", "cap_high", "lrlc"), "corners", corners.section("fs", "cap_high")),
    (Point("mc"), "combined", "mc"),
    (Point("mc", "cap_low", "hrhc"), "corners", corners.mc_section("cap_low")),
    (Point("mc", "cap_high"), "corners", corners.mc_section("cap_high")),
])
def test_lib_lines_name_the_one_section_files(point, folder, section):
    path = paths.ROOT / "build" / "lib" / folder / f"{section}.lib.spice"
    assert point.section == section
    assert point.lib_lines() == f".lib {path} {section}\n"
    assert str(benches.SECTIONS) == "build/lib"      # where scrim.benches.libraries writes them


# ---------------------------------------------------------------- agreement and tolerance
def test_a_correct_datasheet_passes_every_row(cell, mod):
    recs = datasheet(mod)
    rows = xc.compare(cell, recs, everything(cell, mod, recs))
    assert [r for r in rows if not r.ok] == []
    # each figure has its tt and worst row, the scanned ones a scan row
    for name, fig in mod.FIGURES.items():
        kinds = [r.kind for r in rows if r.figure == name]
        assert kinds == (["tt", "worst", "scan"] if fig.scan else ["tt", "worst"]), name
    assert row_of(rows, "offset", "worst").point == "ss cap_low rc=hrhc 1.62 V 85 C"
    assert row_of(rows, "pedestal_vin0p3", "worst").point == "ss cap_low rc=hrhc 1.62 V 85 C vin_from=0.3"
    assert row_of(rows, "mc_mean", "tt").point == Point("mc").label()
    assert row_of(rows, "mc_mean", "worst").point == "mc cap_low rc=hrhc 1.8 V 27 C"
    assert row_of(rows, "offset", "tt").where == "input pair, tt"


@pytest.mark.parametrize("sense", sorted(BY_SENSE))
@pytest.mark.parametrize("kind", ["tt", "worst"])
@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("k,passes", [(0.99, True), (1.01, False)])
def test_tolerance_edge_on_each_side(cell, mod, sense, kind, side, k, passes):
    name = BY_SENSE[sense]
    fig = mod.FIGURES[name]
    recs = datasheet(mod)
    point = xc.tt_point(fig, recs) if kind == "tt" else xc.reported_worst(fig, recs)[1]
    rec, var = _at(fig, recs, point)
    ind = mod.truth(name, point)
    rec.vals[var] = ind + _offset_at(ind, k, side, fig)
    assert xc.reported_worst(fig, recs)[1].pvt() == (point.pvt() if kind == "worst" else
                                                      xc.reported_worst(fig, datasheet(mod))[1].pvt())
    rows = xc.compare(cell, recs, everything(cell, mod, recs))
    r = row_of(rows, name, kind)
    assert abs(r.difference) / r.tolerance == pytest.approx(k, rel=1e-9)
    assert r.tolerance == pytest.approx(fig.tol_abs + fig.tol_rel * abs(rec.vals[var]), rel=1e-12)
    assert r.ok is passes
    others = [x for x in rows if x.figure != name]
    assert others and all(x.ok for x in others)
    if passes:
        assert all(x.ok for x in rows)


def test_absmax_sign_flip_fails_at_equal_magnitude(cell, mod):
    name = BY_SENSE["absmax"]
    fig = mod.FIGURES[name]
    recs = datasheet(mod)
    rec, var = _at(fig, recs, Point("tt"))
    rec.vals[var] = -rec.vals[var]
    r = row_of(xc.compare(cell, recs, everything(cell, mod, recs)), name, "tt")
    assert not r.ok and r.difference == pytest.approx(2 * mod.truth(name, Point("tt")))


def _scan_pts(mod, fig, recs):
    """The scan's points of a figure on the synthetic datasheet (the worst point's among them)."""
    return [p for k, p in xc.points(fig, recs, fets=FETS, corner_pairs=list(PAIRS.values())) if k == "scan"]


SCAN_CASES = [(s, f, i) for s, f in [("max", False), ("min", False), ("absmax", False), ("absmax", True)]
              for i in range(8)]


@pytest.mark.parametrize("sense,flip,index", SCAN_CASES)
@pytest.mark.parametrize("k,passes", [(0.99, True), (1.01, False)])
def test_one_scan_point_worse_than_the_reported_worst(cell, mod, sense, flip, index, k, passes):
    """At exactly one scan point (each in turn, the worst point's own and the typical point among
    them) the independent value is worse than the reported worst by k x tolerance (absmax: its
    magnitude, of either sign), every other point as the datasheet has it: just past fails naming
    that point, just inside passes; every other row passes either way (the worst and tt rows see
    it too where the point is theirs)."""
    name = BY_SENSE[sense]
    fig = mod.FIGURES[name]
    recs = datasheet(mod)
    ds, worst = xc.reported_worst(fig, recs)
    pts = _scan_pts(mod, fig, recs)
    assert len(pts) == 8 and worst.pvt() in pts and Point("tt") in pts
    tol = fig.tolerance(ds)
    worse = {"max": ds + k * tol, "min": ds - k * tol, "absmax": (abs(ds) + k * tol) * (-1 if ds < 0 else 1)}[sense]
    scan_point = pts[index]
    measured = everything(cell, mod, recs)
    measured[(fig.deck, scan_point)][name] = -worse if flip else worse
    rows = xc.compare(cell, recs, measured)
    r = row_of(rows, name, "scan")
    assert r.ok is passes and r.agrees is passes
    assert r.point == scan_point.label()
    assert r.independent == (-worse if flip else worse)
    assert r.difference == pytest.approx((-worse if flip else worse) - ds)
    assert all(x.ok for x in rows if x.figure != name)
    assert row_of(rows, name, "tt").ok is (scan_point != Point("tt"))
    # at the worst point's own the worst row sees it too: agrees within k x tolerance, a flipped sign never
    assert row_of(rows, name, "worst").ok is (scan_point != worst.pvt() or (passes and not flip))


@pytest.mark.parametrize("sense", sorted(BY_SENSE))
@pytest.mark.parametrize("kind", ["nan", "missing", "deck_absent", "crashed"])
def test_a_nan_or_missing_figure_at_one_scan_point_fails_naming_it(cell, mod, sense, kind):
    """One scan point (not the worst point) without a usable independent figure: the scan row
    fails and names the point; every other row of the figure passes; nothing raises."""
    name = BY_SENSE[sense]
    fig = mod.FIGURES[name]
    recs = datasheet(mod)
    worst = xc.reported_worst(fig, recs)[1]
    target = Point("ff", "cap_nom", "nom", worst.vdd, worst.temp)
    assert target in _scan_pts(mod, fig, recs) and target != worst.pvt()
    measured = everything(cell, mod, recs)
    if kind == "nan":
        measured[(fig.deck, target)][name] = float("nan")
    elif kind == "missing":
        del measured[(fig.deck, target)][name]
    elif kind == "deck_absent":
        del measured[(fig.deck, target)]
    else:
        measured[(fig.deck, target)] = {xc.ERROR: "RuntimeError: planted"}
    rows = [r for r in xc.compare(cell, recs, measured) if r.figure == name]
    scan = row_of(rows, name, "scan")
    assert not scan.ok and f"not measured at {target.label()}" in scan.note, scan.note
    assert all(r.ok for r in rows if r.kind != "scan")


@pytest.mark.parametrize("sense", sorted(BY_SENSE))
def test_a_nan_independent_figure_fails_at_tt(cell, mod, sense):
    name = BY_SENSE[sense]
    fig = mod.FIGURES[name]
    recs = datasheet(mod)
    measured = everything(cell, mod, recs)
    measured[(fig.deck, Point("tt"))][name] = float("nan")
    r = row_of(xc.compare(cell, recs, measured), name, "tt")
    assert not r.ok and r.independent is None and "measured nan" in r.note


# ---------------------------------------------------------------- the tolerance guard
def _with_tolerance(mod, name, tol_abs, tol_rel):
    return dict(mod.FIGURES, **{name: dataclasses.replace(mod.FIGURES[name], tol_abs=tol_abs, tol_rel=tol_rel)})


@pytest.mark.parametrize("sense", sorted(BY_SENSE))
@pytest.mark.parametrize("kind", ["tt", "worst", "scan"])
@pytest.mark.parametrize("term", ["tol_abs", "tol_rel"])
@pytest.mark.parametrize("k,passes", [(0.99, True), (1.0, False), (1.01, False)])
def test_the_tolerance_guard_at_half_the_figure(cell, mod, sense, kind, term, k, passes):
    """The row's tolerance is k x half the datasheet's figure there, by its absolute or its
    relative term: under half passes (the values agree), at or over half fails with the reason,
    whatever the values."""
    name = BY_SENSE[sense]
    recs = datasheet(mod)
    fig = mod.FIGURES[name]
    ds = (xc.datasheet_value(fig, recs, Point("tt")) if kind == "tt" else xc.reported_worst(fig, recs)[0])
    figs = _with_tolerance(mod, name, k * abs(ds) / 2, 0.0) if term == "tol_abs" else \
        _with_tolerance(mod, name, 0.0, k / 2)
    rows = xc.compare(cell, recs, everything(cell, mod, recs, figs), figures=figs)
    r = row_of(rows, name, kind)
    assert r.tolerance == pytest.approx(k * abs(ds) / 2, rel=1e-12)
    assert r.agrees and r.ok is passes
    assert ("a factor of 2 would pass" in r.note) is (not passes)
    assert all(x.ok for x in rows if x.figure != name)


@pytest.mark.parametrize("sense", sorted(BY_SENSE))
@pytest.mark.parametrize("kind", ["tt", "worst"])
@pytest.mark.parametrize("term", ["tol_abs", "tol_rel"])
@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_under_the_guard_half_or_twice_the_figure_fails(cell, mod, sense, kind, term, factor):
    """With the tolerance just under half the figure (the widest the guard lets through), an
    independent figure of half or twice the datasheet's fails on the comparison itself."""
    name = BY_SENSE[sense]
    recs = datasheet(mod)
    fig = mod.FIGURES[name]
    point = Point("tt") if kind == "tt" else xc.reported_worst(fig, recs)[1].pvt()
    ds = xc.datasheet_value(fig, recs, point)
    figs = _with_tolerance(mod, name, 0.499 * abs(ds), 0.0) if term == "tol_abs" else \
        _with_tolerance(mod, name, 0.0, 0.499)
    measured = everything(cell, mod, recs, figs)
    measured[(fig.deck, point)][name] = factor * ds
    r = row_of(xc.compare(cell, recs, measured, figures=figs), name, kind)
    assert fig.resolves(ds) and figs[name].resolves(ds)
    assert not r.agrees and not r.ok and r.difference == pytest.approx((factor - 1) * ds)


def test_figure_resolves_is_the_guard():
    f = xc.Figure("r", "d", None, "max", 1.0, 0.25, "why", "V")      # tolerance 1 + x / 4: half of x at x = 4
    assert f.resolves(4.1) and not f.resolves(4.0) and not f.resolves(0.0)
    assert f.resolves(-4.1) and not f.resolves(-4.0)
    assert not xc.Figure("r", "d", None, "max", 0.0, 0.5, "why", "V").resolves(1.0)


# ---------------------------------------------------------------- not compared at tt, or in the short form
def test_a_figure_not_compared_at_tt_has_no_tt_row_and_says_why(cell, mod):
    recs = datasheet(mod)
    why = "synthetic: too small at tt for any tolerance under half of it"
    figs = dict(mod.FIGURES, offset=dataclasses.replace(mod.FIGURES["offset"], not_compared=(("tt", why),)))
    assert [k for k, _ in xc.points(figs["offset"], recs, fets=FETS, corner_pairs=list(PAIRS.values()))] == \
        ["worst"] + ["scan"] * 8
    rows = xc.compare(cell, recs, everything(cell, mod, recs, figs), figures=figs)
    assert [r.kind for r in rows if r.figure == "offset"] == ["worst", "scan"]
    assert all(r.ok for r in rows)
    doc = xc.document(cell, rows, [], None, figures=figs).read_text()
    assert f"Not compared at tt: {why}" in doc
    section = doc.split("## offset")[1].split("## ")[0]
    assert "| offset | offset | worst |" in section and "| tt |" not in section


def test_a_figure_absent_from_the_short_form_has_no_row_there(cell, mod):
    recs = short_subset(datasheet(mod))
    why = "synthetic: the short datasheet runs fewer seeds"
    figs = dict(mod.FIGURES, mc_mean=dataclasses.replace(mod.FIGURES["mc_mean"], not_compared=(("short", why),)))
    assert xc.points(figs["mc_mean"], recs, short=True) == []
    assert [k for k, _ in xc.points(figs["mc_mean"], recs)] == ["tt", "worst"]
    rows = xc.compare(cell, recs, everything(cell, mod, recs, figs, short=True), short=True, figures=figs)
    assert not [r for r in rows if r.figure == "mc_mean"] and all(r.ok for r in rows)
    doc = xc.document(cell, rows, [], None, short=True, figures=figs).read_text()
    assert f"Not compared in the short form: {why}" in doc
    assert "| mc_mean |" not in doc


@pytest.mark.parametrize("sense", sorted(BY_SENSE))
def test_scan_never_fails_a_better_independent_figure(cell, mod, sense):
    """At the worst point the independent side reads 10 tolerances better: the worst row fails,
    the scan (one-sided) passes."""
    name = BY_SENSE[sense]
    fig = mod.FIGURES[name]
    recs = datasheet(mod)
    ds, worst = xc.reported_worst(fig, recs)
    tol = fig.tolerance(ds)
    better = {"max": ds - 10 * tol, "min": ds + 10 * tol, "absmax": ds - 10 * tol * (1 if ds > 0 else -1)}[sense]
    measured = everything(cell, mod, recs)
    measured[(fig.deck, worst.pvt())][name] = better
    rows = xc.compare(cell, recs, measured)
    assert not row_of(rows, name, "worst").ok
    assert row_of(rows, name, "scan").ok


def test_scan_points_follow_the_reported_worst(cell, mod):
    fig = mod.FIGURES["offset"]
    recs = datasheet(mod)
    pts = xc.points(fig, recs, fets=FETS, corner_pairs=list(PAIRS.values()))
    assert pts[:2] == [("tt", Point("tt")), ("worst", Point("ss", "cap_low", "hrhc", 1.62, 85.0))]
    assert [p for k, p in pts if k == "scan"] == (
        [Point(f, "cap_nom", "nom", 1.62, 85.0) for f in FETS]
        + [Point("ss", cap, rc, 1.62, 85.0) for cap, rc in PAIRS.values()] + [Point("tt")])
    assert [k for k, _ in xc.points(fig, recs, short=True)] == ["tt", "worst"]
    assert [k for k, _ in xc.points(mod.FIGURES["mc_mean"], recs)] == ["tt", "worst"]      # scan=False
    assert all(r.kind != "scan" for r in xc.compare(cell, recs, everything(cell, mod, recs, short=True), short=True))


# ---------------------------------------------------------------- nothing silently skipped
def test_a_figure_the_independent_side_does_not_measure_fails(cell, mod):
    recs = datasheet(mod)
    figs = dict(mod.FIGURES, ghost=dataclasses.replace(mod.FIGURES["gain"], row="gain"))
    rows = xc.compare(cell, recs, everything(cell, mod, recs), figures=figs)
    ghost = [r for r in rows if r.figure == "ghost"]
    assert [r.kind for r in ghost] == ["tt", "worst", "scan"]
    assert not any(r.ok for r in ghost)
    assert all("did not measure ghost" in r.note for r in ghost)
    assert all(r.ok for r in rows if r.figure != "ghost")


def test_a_figure_the_datasheet_lacks_fails(cell, mod):
    recs = datasheet(mod)
    figs = dict(mod.FIGURES, gain=dataclasses.replace(mod.FIGURES["gain"], read=lambda rec: None))
    rows = [r for r in xc.compare(cell, recs, everything(cell, mod, recs), figures=figs) if r.figure == "gain"]
    assert [r.kind for r in rows] == ["tt", "worst"] and not any(r.ok for r in rows)
    assert "holds no value" in rows[1].note


def test_a_datasheet_missing_the_tt_point_fails_there(cell, mod):
    recs = [r for r in datasheet(mod) if r.point.pvt() != Point("tt")]
    rows = xc.compare(cell, recs, everything(cell, mod, recs))
    for name in ("gain", "offset", "pedestal_vin0p3", "pedestal_vin1p5"):
        assert not row_of(rows, name, "tt").ok and "holds no value here" in row_of(rows, name, "tt").note
        assert row_of(rows, name, "worst").ok


def test_a_crashed_deck_and_an_unmeasured_scan_point_fail(cell, mod):
    recs = datasheet(mod)
    measured = everything(cell, mod, recs)
    measured[("step", Point("tt"))] = {xc.ERROR: "RuntimeError: planted"}
    worst = xc.reported_worst(mod.FIGURES["gain"], recs)[1]
    del measured[("amp", Point("fs", "cap_nom", "nom", worst.vdd, worst.temp))]
    rows = xc.compare(cell, recs, measured)
    for name in ("pedestal_vin0p3", "pedestal_vin1p5"):
        r = row_of(rows, name, "tt")
        assert not r.ok and "RuntimeError: planted" in r.note
    for name in ("gain", "offset"):
        r = row_of(rows, name, "scan")
        assert not r.ok and "not measured at fs" in r.note
        assert row_of(rows, name, "worst").ok


# ---------------------------------------------------------------- planted errors
def test_every_planted_error_is_caught_and_the_unplanted_copy_passes(cell, mod):
    recs = datasheet(mod)
    before = copy.deepcopy(recs)
    measured = everything(cell, mod, recs)
    assert all(r.ok for r in xc.compare(cell, recs, measured))
    report = xc.planted_report(cell, recs, measured)
    assert [(p["kind"], p["figures"]) for p in report] == [
        ("factor2", ["offset"]), ("swap", ["pedestal_vin0p3", "pedestal_vin1p5"]), ("sign", ["pedestal_vin0p3"]),
        ("best_for_worst", ["gain"]), ("best_for_worst", ["offset"]), ("best_for_worst", ["pedestal_vin0p3"])]
    assert all(p["caught"] is True for p in report), report
    assert recs == before           # planted on copies
    for kind, names, (precs, figs) in xc.planted_copies(cell, recs):
        rows = xc.compare(cell, precs, measured, figures=figs)
        assert any(not r.ok and not r.agrees for r in rows if r.figure in names), kind
        assert all(r.ok for r in rows if r.figure not in names), kind


def test_a_reported_best_point_is_caught_by_the_scan(cell, mod):
    """best_for_worst: the datasheet agrees with the independent side at tt and at the point it
    reports, which is its best; only the scan at that point's vdd and temperature catches it."""
    recs = datasheet(mod)
    precs, figs = xc.plant(recs, "best_for_worst", cell)
    fig = figs["gain"]
    value, point = xc.reported_worst(fig, precs)
    assert point.pvt() == Point("ff", "cap_high", "lrlc", 1.98, -20.0) and value == mod.truth("gain", point)
    rows = {r.kind: r for r in xc.compare(cell, precs, everything(cell, mod, recs), figures=figs) if r.figure == "gain"}
    assert rows["tt"].ok and rows["worst"].ok
    assert not rows["scan"].ok and rows["scan"].point.startswith("ss cap_nom rc=nom 1.98 V -20 C")


@pytest.mark.parametrize("name", ["gain", "offset", "pedestal_vin0p3"])
def test_a_reported_best_point_is_caught_by_the_typical_point(cell, mod, name):
    """A reported best point where every corner at its vdd and temperature is as good as it (the
    independent side finds nothing worse there): the typical point in the scan catches it, and
    the scan row names it."""
    recs = datasheet(mod)
    precs, figs = xc.plant(recs, "best_for_worst", cell, names=[name])
    value, point = xc.reported_worst(figs[name], precs)
    measured = everything(cell, mod, recs)
    for k, p in xc.points(figs[name], precs, fets=FETS, corner_pairs=list(PAIRS.values())):
        if k == "scan" and p != Point("tt"):
            measured[(figs[name].deck, p)][name] = value
    rows = {r.kind: r for r in xc.compare(cell, precs, measured, figures=figs) if r.figure == name}
    assert rows["tt"].ok and rows["worst"].ok
    assert not rows["scan"].ok and not rows["scan"].agrees and rows["scan"].point == Point("tt").label()


# best_for_worst needs the scan: a figure without one (the Monte Carlo's) has no second opinion
# on its worst point
@pytest.mark.parametrize("kind,figure", [(k, f) for k in ("factor2", "sign", "best_for_worst")
                                         for f in ("gain", "offset", "pedestal_vin0p3", "pedestal_vin1p5", "mc_sigma")
                                         if not (k == "best_for_worst" and f == "mc_sigma")])
def test_planted_error_caught_on_any_figure(cell, mod, monkeypatch, kind, figure):
    monkeypatch.setattr(mod, "PLANT", {**mod.PLANT, kind: figure})
    recs = datasheet(mod)
    report = {p["kind"]: p for p in xc.planted_report(cell, recs, everything(cell, mod, recs))}
    assert report[kind]["caught"], report[kind]


def test_a_cell_naming_no_figure_for_a_kind_is_not_caught(cell, mod, monkeypatch):
    monkeypatch.setattr(mod, "PLANT", {k: v for k, v in mod.PLANT.items() if k != "swap"})
    recs = datasheet(mod)
    report = {p["kind"]: p for p in xc.planted_report(cell, recs, everything(cell, mod, recs))}
    assert not report["swap"]["caught"] and "PLANT" in report["swap"]["evidence"]
    assert report["factor2"]["caught"]


# ---------------------------------------------------------------- the datasheet's runs
TEMPLATE = {"amp": "tb_amp", "step": "tb_step", "mc": "tb_mc"}
VARS = {"amp": ("gain", "offset"), "step": ("ped",), "mc": ("ped",)}


def write_run(folder, entries):
    """A finished CACE run folder: [(parameter folder, base parameter, corner, Point, vals)]."""
    counts = {}
    for pname, base, corner, p, vals in entries:
        pdir = folder / "parameters" / pname
        n = counts.setdefault(pname, 0)
        counts[pname] += 1
        rdir = pdir / f"run_{n}"
        rdir.mkdir(parents=True)
        (pdir / f"{TEMPLATE[base]}.sch").write_text("")
        cond = {"DUT_path": "/x/dut.spice", "N": n, "filename": TEMPLATE[base], "root": "/x", "simpath": str(rdir),
                "c_load": "5e-14", "corner": corner, "vdd": f"{p.vdd:g}", "temperature": f"{p.temp:g}",
                **{k: f"{v:g}" for k, v in p.cond}}
        (rdir / "conditions.yaml").write_text(yaml.safe_dump(cond))
        (rdir / f"{TEMPLATE[base]}_{n}.data").write_text(" ".join(repr(vals[v]) for v in VARS[base]) + "\n")
        (rdir / f"{TEMPLATE[base]}_{n}.data.json").write_text('{"worst_at": "synthetic"}')
    (folder / "scrim_complete.yaml").write_text(yaml.safe_dump({"cace_exit": 0, "finished": True}))


def write_runs(cell, recs, short=False):
    """The records as the CACE run folders of the extracted datasheet, its pairs and the Monte
    Carlo at a pair (short: the short form's split parameter names, no Monte Carlo at a pair)."""
    runs = cell.build / "cace" / "runs"
    by_pair = {("cap_nom", "nom"): "short_rcx" if short else "rcx"}
    by_pair.update({v: f"pair_{n}" + ("_short" if short else "") for n, v in PAIRS.items()})
    groups = {}
    for r in recs:
        p = r.point
        if p.fet == "mc":
            if (p.cap, p.rc) != ("cap_nom", "nom") and short:
                continue
            variant = by_pair[(p.cap, p.rc)] if p.cap == "cap_nom" else f"pair_{MC_PAIR}_mc"
            corner = "mc" if p.cap == "cap_nom" else f"mc_{p.cap}"
        else:
            variant = by_pair[(p.cap, p.rc)]
            corner = p.fet if p.cap == "cap_nom" else f"{p.fet}_{p.cap}"
        pname = r.param
        if short and r.param != "mc":
            pname = f"{r.param}_{p.fet}_{p.vdd:g}v_{p.temp:g}c".replace("-", "m").replace(".", "p")
        groups.setdefault(variant, []).append((pname, r.param, corner, p, r.vals))
    for variant, entries in groups.items():
        write_run(runs / variant / "RUN_2026-01-01_00-00-00", entries)


def short_subset(recs):
    """The records a short-form datasheet holds: two PVT points, the nominal Monte Carlo."""
    return [r for r in recs if r.point.fet == "mc" and r.point.cap == "cap_nom" or
            r.point.fet != "mc" and (r.point.vdd, r.point.temp) in ((1.8, 27.0), (1.62, 85.0))]


def _key(r):
    return (r.param, r.point.key(), tuple(sorted(r.vals.items())))


@pytest.mark.parametrize("short", [False, True])
def test_records_read_the_datasheet_runs(cell, mod, short):
    recs = short_subset(datasheet(mod)) if short else datasheet(mod)
    write_runs(cell, recs, short)
    got = xc.records(cell, short)
    assert sorted(map(_key, got)) == sorted(map(_key, recs))
    assert {r.param for r in got} == {"amp", "step", "mc"}
    assert {k for r in got for k, _ in r.point.cond} == {"vin_from", "seed"}
    assert all(r.detail == {"worst_at": "synthetic"} for r in got)
    names = [n for n, _, _ in xc.datasheet_runs(cell, short)]
    assert names == ["nominal", "caplow_hrhc", "caphigh_lrlc"] + ([] if short else [f"{MC_PAIR} (Monte Carlo)"])


def write_area(run, microns=(28.16, 37.4)):
    """CACE's magic_area result in a run folder: parameters/area/magic_stdout.out, no run_*."""
    w, h = microns
    out = run / "parameters" / "area" / "magic_stdout.out"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("Magic 8.3\nCell xcheck_cell read from path build/xcheck_cell/layout/ok\n"
                   "           width x height  (   llx,  lly  ), (   urx,  ury  )  area (units^2)\n\n"
                   f"microns:  {w:.3f} x {h:.3f}  ( 0.000,  0.000), ( {w:.3f},  {h:.3f})  {w * h:.3f}  \n"
                   f"lambda:   {w * 100:.2f} x {h * 100:.2f}  ( 0.00, 0.00 ), ( 1.00, 1.00)  1.00\n")
    return out


@pytest.mark.parametrize("short", [False, True])
def test_records_read_the_layout_area(cell, mod, short):
    """The full form reads the area of the nominal run's own magic_area parameter (at the typical
    point: a layout has no PVT point); the short form, whose run holds none, the newest area run
    of the flow; an area run whose output holds no result is passed over."""
    recs = short_subset(datasheet(mod)) if short else datasheet(mod)
    write_runs(cell, recs, short)
    runs = cell.build / "cace" / "runs"
    write_area(runs / "area" / "RUN_2026-01-01_00-00-01", (30.0, 40.0))
    write_area(runs / "area" / "RUN_2026-01-01_00-00-02", (28.16, 37.4))
    write_area(runs / "area" / "RUN_2026-01-01_00-00-03").write_text("magic_area: no layout\n")
    if not short:
        write_area(runs / "rcx" / "RUN_2026-01-01_00-00-00", (27.0, 37.4))
    got = xc.records(cell, short)
    area = [r for r in got if r.param == "area"]
    assert len(area) == 1 and area[0].point == Point("tt")
    assert area[0].vals == ({"area": 1053.184, "width": 28.16, "height": 37.4} if short else
                            {"area": 1009.8, "width": 27.0, "height": 37.4})
    assert sorted(map(_key, [r for r in got if r.param != "area"])) == sorted(map(_key, recs))
    names = [n for n, _, _ in xc.datasheet_runs(cell, short)]
    assert ("area (CACE magic_area on the layout)" in names) is short


def test_no_datasheet_run_is_one_line_naming_the_command(cell, capsys):
    with pytest.raises(env.EnvError, match="make cace-extracted"):
        xc.records(cell)
    assert xc.main(["--cell", NAME]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("scrim: ") and "make cace-extracted" in err[0]
    assert xc.main(["--cell", NAME, "--short"]) == 2
    assert "scrim.cace_run -s rcx" in capsys.readouterr().err


def test_a_cell_without_crosscheck_is_one_line(cell, shelf, capsys):
    bare = shelf / "xcheck_bare"
    bare.mkdir(exist_ok=True)
    (bare / "manifest.yaml").write_text((shelf / NAME / "manifest.yaml").read_text().replace(NAME, "xcheck_bare"))
    try:
        assert xc.main(["--cell", "xcheck_bare"]) == 2
        err = capsys.readouterr().err.strip().splitlines()
        assert len(err) == 1 and "has no cross-check" in err[0] and "crosscheck.py" in err[0]
    finally:
        shutil.rmtree(bare)


def test_a_missing_dut_is_extracted_at_its_style(cell, monkeypatch):
    asked = []

    def fake_extract(variant="ok", style=None):
        asked.append((variant, style, cells.current().name))
        out = extract.out_dir(variant, cells.current(), style) / f"{NAME}.spice"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(f".subckt {NAME} a y vp vn\n.ends\n")
        return out
    monkeypatch.setattr(extract, "extract", fake_extract)
    assert xc.dut_path(cell, "hrhc") == cell.build / "extract" / "ok_hrhc" / f"{NAME}.spice"
    assert xc.dut_path(cell, "nom") == cell.build / "extract" / "ok" / f"{NAME}.spice"
    assert xc.dut_path(cell, "hrhc").is_file()
    assert asked == [("ok", "hrhc", NAME), ("ok", None, NAME)]     # once each: the second time it exists


# ---------------------------------------------------------------- the whole command
def _setup_main(cell, mod, monkeypatch, recs=None):
    recs = datasheet(mod) if recs is None else recs
    write_runs(cell, recs)
    for style in (None, "hrhc", "lrlc"):
        net = extract.out_dir("ok", cell, style) / f"{NAME}.spice"
        net.parent.mkdir(parents=True, exist_ok=True)
        net.write_text(f".subckt {NAME} a y vp vn\n.ends\n")
    libs = []
    monkeypatch.setattr(benches, "libraries", lambda: libs.append(1) or {})
    return recs, libs


def test_main_passes_a_correct_datasheet_and_catches_every_planted_error(cell, mod, monkeypatch, capsys):
    recs, libs = _setup_main(cell, mod, monkeypatch)
    stale = cell.build / "crosscheck" / "amp" / Point("tt").slug() / "stale.txt"
    stale.parent.mkdir(parents=True)
    stale.write_text("from an earlier run")
    assert xc.main(["-j", "2", "--cell", NAME]) == 0
    out = capsys.readouterr().out
    copies = [c for _, _, c in xc.planted_copies(cell, recs)]
    todo = xc.needed_points(cell, [(recs, mod.FIGURES)] + copies)
    progress = [x for x in out.splitlines() if x.startswith("scrim: crosscheck: ")]
    assert len(progress) == len(todo) and progress[-1].startswith(f"scrim: crosscheck: {len(todo)} of {len(todo)} deck runs, ")
    assert libs == [1]
    assert not stale.exists()
    for deck, p in todo:
        text = (xc.workdir(cell, deck, p) / "deck.txt").read_text()
        assert p.lib_lines() in text
        assert str(extract.out_dir("ok", cell, None if p.rc == "nom" else p.rc) / f"{NAME}.spice") in text
    doc = (cell.docs / "crosscheck.md").read_text()
    assert "Result: PASS" in doc and "## Planted datasheet errors" in doc
    for kind in xc.PLANT_KINDS:
        assert f"| {kind} | " in doc and "| no |" not in doc
    assert "synthetic: sampling instant" in doc and "input pair, tt" in doc and "Wall time:" in doc
    assert "| offset | offset | worst | ss cap_low rc=hrhc 1.62 V 85 C |" in doc


def test_main_fails_a_wrong_datasheet_and_a_crashed_deck(cell, mod, monkeypatch, capsys):
    recs = datasheet(mod)
    rec, var = _at(mod.FIGURES["offset"], recs, Point("tt"))
    rec.vals[var] *= 1.5
    _setup_main(cell, mod, monkeypatch, recs)
    assert xc.main(["-j", "1", "--cell", NAME]) == 1
    out = capsys.readouterr().out
    assert "crosscheck FAIL (1 failing rows, 0 planted errors not caught" in out
    write_runs(cell, short_subset(datasheet(mod)), short=True)
    monkeypatch.setenv("XCHECK_BROKEN_DECK", "step")
    assert xc.main(["-j", "2", "--cell", NAME, "--short"]) == 1
    doc = (cell.build / "crosscheck" / "crosscheck_short.md").read_text()
    assert "planted crash of deck step" in doc and "Result: FAIL" in doc


def test_main_short_form_scans_only_the_best_for_worst_figures(cell, mod, monkeypatch, capsys):
    """The short form: tt and worst rows, against the short extracted datasheet; only the figures
    the cell plants best_for_worst into (a min, a max and an absmax) scan (the check that catches a
    reported best point), so every planted error is caught in CI too."""
    _setup_main(cell, mod, monkeypatch, [])
    recs = short_subset(datasheet(mod))
    write_runs(cell, recs, short=True)
    (cell.docs / "crosscheck.md").unlink(missing_ok=True)     # another test's full report
    assert xc.main(["-j", "1", "--cell", NAME, "--short"]) == 0
    out = capsys.readouterr().out
    targets = mod.PLANT["best_for_worst"]
    lines = [x for x in out.splitlines() if x.startswith("planted best_for_worst")]
    assert len(lines) == len(targets) == 3, out
    for name, line in zip(targets, lines):
        assert f" {name} " in line and "caught" in line and "NOT CAUGHT" not in line and "n/a" not in line, out
    doc = (cell.build / "crosscheck" / "crosscheck_short.md").read_text()
    scans = [x for x in doc.splitlines() if "| scan |" in x]
    assert "Result: PASS" in doc and {x.split("|")[1].strip() for x in scans} == set(targets), scans
    assert ", 6 of 6 planted errors caught)." in doc
    assert not (cell.docs / "crosscheck.md").exists()
    progress = [x for x in out.splitlines() if x.startswith("scrim: crosscheck: ")]
    figs = {n: (xc.dataclasses.replace(f, scan_short=True) if n in targets else f) for n, f in mod.FIGURES.items()}
    copies = [c for _, _, c in xc.planted_copies(cell, recs, figs)]
    assert len(progress) == len(xc.needed_points(cell, [(recs, figs)] + copies, short=True))


def test_engineering_form():
    assert xc.eng(1.234e-3, "V") == "1.234 mV"
    assert xc.eng(-61.23, "dB") == "-61.23 dB"
    assert xc.eng(12500.0, "ohm") == "12.5 kohm"
    assert xc.eng(0.99996, "V") == "1 V"
    assert xc.eng(None, "V") == "-"
    assert xc.eng(3e-7, "V/V") == "300 nV/V"
    assert xc.eng(1053.184, "um2") == "1053 um2" and xc.eng(0.2, "um2") == "0.2 um2"


def test_scrim_names_no_cell():
    text = (paths.ROOT / "scrim" / "crosscheck.py").read_text()
    assert all(c not in text for c in cells.names(paths.ROOT / "cells"))
    assert NAME not in text
