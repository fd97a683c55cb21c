"""th_boot's Verilog-A model (cells/th_boot/model.py, compiled and gated by scrim.vamodel), checked
at a point its law was not fitted to.

CI has the extracted short run only (tt/1.8 V/27 C, ss/1.62 V/85 C, ff/1.98 V/-20 C): three points
that differ in FET corner, vdd and temperature at once, so no law in each of them can be fitted
there. What CI checks: the law through ss/1.62/85 and ff/1.98/-20 (the `line` law), checked at
tt/1.8/27 with every figure's tolerance; a figure failing there must fail in the main job's
committed report too (so that it stands on the unmet list). The main job (`make model`: the grid
law fitted at 80 points of the full extracted run and three corner pairs, checked at 45 others) is
tested here through its configuration and its committed report. Planted: a model parameter off
by the factor that moves its figure 2x (each direction), and every figure's gate on the extracted
figure itself just inside, just past and at twice and half."""
import re

import numpy as np
import pytest

from cells.th_boot import model
from scrim import cace_run, spec, vamodel
from scrim.vamodel import Point


@pytest.fixture(scope="module")
def extracted_run():
    """The newest extracted short form (test_extract runs it first), or a new one."""
    try:
        return model.latest_run()
    except Exception:
        rc, run_dir, log = cace_run.short(jobs=2, source="rcx")
        assert run_dir, log
        return run_dir


TT, SS, FF = (Point("nominal", *x) for x in (("tt", 1.8, 27.0), ("ss", 1.62, 85.0), ("ff", 1.98, -20.0)))


def _check(run, perturb=None, tag="short"):
    return model.check(model.SHORT_FIT, model.SHORT_CHECK, "line", "short_rcx", run=run, perturb=perturb,
                       out=model.OUT / "check_test" / tag)


@pytest.fixture(scope="module")
def short_check(extracted_run):
    return _check(extracted_run)


def _rows(res, name):
    return [r for r in res[TT][1] if r[0] == name]


def test_the_short_check_is_at_a_point_outside_its_fit(short_check, extracted_run):
    assert list(short_check) == [TT] and short_check.fit == [SS, FF]
    assert TT not in short_check.fit and TT not in short_check.fitted
    p = short_check[TT][0]
    own = model.to_params(model.quantities(str(extracted_run), ("tt", 1.8, 27.0)))
    # the parameters at tt come from the law, not from tt's own runs (Ron differs by ~9 %)
    assert abs(p["r0"] / own["r0"] - 1) > 0.02, (p["r0"], own["r0"])
    # the line goes through both fit points (the junction leakage has one prefactor: it is the
    # hot point's, the cold point's leakage being Arrhenius-small)
    for pt in short_check.fit:
        got, want = short_check.law.at(pt), short_check.fitted[pt]
        assert all(got[q] == pytest.approx(want[q], rel=1e-9) for q in want if q != "i_leak"), pt
    assert short_check.law.at(SS)["i_leak"] == pytest.approx(short_check.fitted[SS]["i_leak"], rel=1e-6)
    assert abs(short_check.law.at(FF)["i_leak"]) < 1e-6 * short_check.fitted[SS]["i_leak"]


def _committed_failing():
    """The figures that fail somewhere in the main job's committed report (on the unmet list)."""
    text = model.REPORT.read_text()
    return {m[1] for m in re.finditer(r"^\s+(\S+)\s+extracted .* FAIL$", text, re.M)}


def test_every_figure_at_the_unfitted_point_agrees_or_fails_in_the_main_report(short_check):
    rows = short_check[TT][1]
    assert {r[0] for r in rows} == set(model.TOLERANCES)
    known = _committed_failing()
    for r in rows:
        assert r[5] or r[0] in known, (r, sorted(known))
        assert r[5] is (r[3] <= r[4] and vamodel.catches_factor_2(model.TOLERANCES[r[0]], r[1]))


# parameter, factor, figure it moves about 2x at tt (c_ref: the pedestal charge; g_leak: the drift
# that sets the droop at 27 C; k_noise: the noise power; c_int: the hold node, the SFDR's spur
# ~1.9x through the pedestal and residue)
PLANTS = [("c_ref", 2.0, "pedestal"), ("c_ref", 0.5, "pedestal"), ("g_leak", 2.0, "droop"), ("g_leak", 0.5, "droop"),
          ("q_cycle", 2.0, "supply_current"), ("q_cycle", 0.5, "supply_current"), ("k_noise", 4.0, "noise"),
          ("k_noise", 0.25, "noise"), ("c_int", 2.0, "sfdr")]


@pytest.mark.parametrize("name,factor,figure", PLANTS, ids=[f"{n}x{f:g}-{g}" for n, f, g in PLANTS])
def test_a_planted_parameter_fails_its_figure(short_check, extracted_run, name, factor, figure):
    assert all(r[5] for r in _rows(short_check, figure)), _rows(short_check, figure)
    planted = _check(extracted_run, (name, factor), f"{name}_{factor:g}")
    bad = [r for r in _rows(planted, figure) if not r[5]]
    assert bad, _rows(planted, figure)


def _samples_errors(run):
    """The extracted held samples' errors against the input at tt (the samples figure's vector)."""
    folder = vamodel.runs_at(run, "sfdr", ("tt", 1.8, 27.0))[0][0]
    held = np.array(vamodel.detail(folder)["spectrum"]["samples"])
    return held - model._ideal_samples(folder, len(held))


@pytest.mark.parametrize("sign", [1, -1], ids=["model above", "model below"])
@pytest.mark.parametrize("name", sorted(model.TOLERANCES))
def test_each_figures_gate_on_the_extracted_figure(short_check, extracted_run, name, sign):
    """The cell's row verdict on tt's extracted figure: just inside passes, just past fails, on
    both sides; twice and half the figure fail."""
    kind, tol = model.TOLERANCES[name]
    ref = _samples_errors(extracted_run) if name == "samples" else _rows(short_check, name)[0][1]
    assert vamodel.rms(ref) > 0
    unit = np.ones_like(ref) if np.ndim(ref) else 1.0
    scale = 1.0 if kind == "abs" else vamodel.rms(ref)
    for step, want in ((1 - 1e-6, True), (1 + 1e-6, False)):
        r = model.row(name, ref, ref + sign * unit * tol * step * scale)
        assert r[5] is want and r[3] == pytest.approx(tol * step, rel=1e-6), r
    for factor in (2.0, 0.5):
        assert model.row(name, ref, np.asarray(ref) * factor)[5] is False, (name, factor)
    assert model.row(name, ref, ref)[5] is True


def test_the_law_refuses_points_the_short_run_does_not_determine(short_check):
    with pytest.raises(vamodel.LawError, match="does not determine"):
        model.law("grid", short_check.fitted).at(TT)
    with pytest.raises(vamodel.LawError, match="caplow_hrhc:tt/1.98/85"):
        short_check.law.at(Point("caplow_hrhc", "tt", 1.98, 85.0))
    with pytest.raises(KeyError, match="is a fit point"):
        model.check(model.SHORT_FIT, ["ss/1.62/85"], "line", "short_rcx")


def test_one_figure_failing_at_one_point_is_named():
    res = model.Result()
    pts = [Point("nominal", c, 1.8, 27.0) for c in ("tt", "ss", "ff", "sf", "fs")]
    for p in pts:
        res[p] = ({}, [("noise", 9e-5, 9.1e-5, 0.011, 0.1, True), ("pedestal", -2e-3, -2.1e-3, 0.05, 0.15, True)])
    res[pts[3]] = ({}, [("noise", 9e-5, 9.1e-5, 0.011, 0.1, True), ("pedestal", -2e-3, -2.4e-3, 0.2, 0.15, False)])
    res.kind, res.fit, res.fitted = "grid", [], {}
    assert model.failures(res) == [("pedestal", pts[3], 0.2, 0.15)]
    head = model.summary_lines(res, [], [])
    assert [h for h in head if h.startswith("FAIL")] == \
        ["FAIL pedestal: 1 of 5 lines, worst difference 0.2 at sf/1.8/27 (tolerance 0.15 relative)"]
    lines, ok = vamodel.report_lines(res, model.TOLERANCES)
    assert not ok and sum(ln.endswith("FAIL") for ln in lines) == 1


def test_the_main_job_checks_points_outside_its_fit_that_the_law_determines():
    s = spec.load(model.CELL.spec)
    fit, chk = vamodel.expand(model.MAIN_FIT, s), vamodel.expand(model.MAIN_CHECK, s)
    assert not set(fit) & set(chk)
    nominal = [p for p in chk if p.pair == vamodel.NOMINAL]
    assert len(nominal) >= 2 and len({p.pair for p in chk} - {vamodel.NOMINAL}) >= 1
    assert not {p.pair for p in chk if p.pair != vamodel.NOMINAL} & {p.pair for p in fit}
    # the grid law on the main job's fit points determines every checked point
    law = model.law("grid", {p: {q: 1.0 for q in model.SCALE} for p in fit})
    for p in chk:
        assert law.at(p)["ron_mid"] == pytest.approx(1.0), p
    assert list(model.MAIN_JOB_ARGS[model.MAIN_JOB_ARGS.index("--fit") + 1:model.MAIN_JOB_ARGS.index("--check")]) \
        == list(model.MAIN_FIT)


def test_the_committed_report_judges_only_unfitted_points():
    text = model.REPORT.read_text()
    s = spec.load(model.CELL.spec)
    fit, chk = vamodel.expand(model.MAIN_FIT, s), vamodel.expand(model.MAIN_CHECK, s)
    assert f"Fit points ({len(fit)}): {' '.join(model.MAIN_FIT)}" in text
    assert f"Checked points ({len(chk)}, none a fit point): {' '.join(model.MAIN_CHECK)}" in text
    heads = re.findall(r"^(\S+): vmid=", text, re.M)
    assert heads == [vamodel.pvt_name(p) for p in chk]
    assert not set(heads) & {vamodel.pvt_name(p) for p in fit}
    fails = len(re.findall(r" FAIL$", text, re.M))
    assert ("DISAGREES" in text) is (fails > 0)
    for name, kind_tol in model.TOLERANCES.items():
        assert f"{name} {kind_tol[1]:g}" in text
