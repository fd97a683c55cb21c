"""The flow's side of a behavioural model's check (scrim.vamodel), without any tool: the gate on
one figure (agrees) just inside and just past each kind of tolerance on both sides, scalar and
vector; the factor-2 test of a tolerance (catches_factor_2); the law (Law) on synthetic
quantities: exact where its basis holds, refusing points the fit set does not determine; the
point patterns (expand) and the run parameter names of every run form (runs_at); the report
(report_lines) failing on one figure at one point among many."""
import numpy as np
import pytest

from scrim import vamodel
from scrim.vamodel import Point

# ---------------------------------------------------------------- the gate on one figure


@pytest.mark.parametrize("sign", [1, -1], ids=["model above", "model below"])
@pytest.mark.parametrize("kind,tol,ref", [("abs", 0.5e-3, 2.2e-3), ("abs", 3.0, 63.9), ("rel", 0.09, 1.74e-7),
                                          ("rel", 0.25, -1.0e-6)])
def test_gate_just_inside_passes_just_past_fails(kind, tol, ref, sign):
    scale = 1.0 if kind == "abs" else abs(ref)
    for step, want in ((1 - 1e-6, True), (1 + 1e-6, False)):
        diff, ok = vamodel.agrees((kind, tol), ref, ref + sign * tol * step * scale)
        assert ok is want and diff == pytest.approx(tol * step, rel=1e-9), (kind, tol, ref, sign, step)


@pytest.mark.parametrize("kind,tol", [("abs", 0.5e-3), ("rel", 0.15)])
def test_gate_on_a_vector_is_its_rms(kind, tol):
    """The held samples' errors: rms of the difference (over the reference's rms for rel)."""
    ref = np.array([2e-3, -1e-3, 3e-3, -2e-3])
    scale = 1.0 if kind == "abs" else vamodel.rms(ref)
    d = np.array([1.0, -1.0, 1.0, -1.0])           # rms 1
    for step, want in ((1 - 1e-6, True), (1 + 1e-6, False)):
        for sign in (1, -1):
            diff, ok = vamodel.agrees((kind, tol), ref, ref + sign * d * tol * step * scale)
            assert ok is want and diff == pytest.approx(tol * step, rel=1e-9)
    # one sample off, the rest equal: the rms sees it
    one = ref.copy()
    one[2] += 2 * tol * scale * 2          # rms of the difference: tol * scale * 2 over 4 samples
    assert vamodel.agrees((kind, tol), ref, one) == (pytest.approx(2 * tol), False)


def test_gate_refuses_a_relative_tolerance_on_a_zero_reference_and_an_unknown_kind():
    with pytest.raises(ValueError, match="zero reference"):
        vamodel.agrees(("rel", 0.1), 0.0, 1e-9)
    with pytest.raises(ValueError, match="zero reference"):
        vamodel.agrees(("rel", 0.1), np.zeros(4), np.ones(4))
    with pytest.raises(ValueError, match="unknown tolerance kind"):
        vamodel.agrees(("ratio", 0.1), 1.0, 1.0)


@pytest.mark.parametrize("ref", [1.74e-7, -2.2e-3, 63.9, np.array([2e-3, -1e-3, 3e-3])])
def test_factor_2_on_the_figure_itself(ref):
    """A tolerance just under half the figure catches twice and half of it; just over half, or a
    relative 0.5, lets half the figure pass."""
    half = 0.5 * vamodel.rms(ref)
    assert vamodel.catches_factor_2(("abs", half * (1 - 1e-6)), ref)
    assert not vamodel.catches_factor_2(("abs", half * (1 + 1e-6)), ref)
    assert vamodel.catches_factor_2(("rel", 0.5 * (1 - 1e-6)), ref)
    assert not vamodel.catches_factor_2(("rel", 0.5), ref)
    for tol in (("abs", half * 0.999), ("rel", 0.4)):
        for factor in (2.0, 0.5):
            assert not vamodel.agrees(tol, ref, np.asarray(ref) * factor)[1], (tol, factor)
        assert vamodel.agrees(tol, ref, ref)[1]


def test_the_old_absolute_tolerances_passed_a_factor_2_on_small_figures():
    """0.5 mV on a 0.17 uV settling residue or a 0.93 uV droop (model_check.md before the
    relative tolerances): neither twice nor half the figure failed."""
    for ref in (1.74e-7, 9.327e-7):
        assert not vamodel.catches_factor_2(("abs", 0.5e-3), ref)
        assert vamodel.agrees(("abs", 0.5e-3), ref, 5.4 * ref)[1]


# ---------------------------------------------------------------- the law


def _feat(p):
    """Per FET corner, bilinear in v (vdd) and t (temperature) scaled to -1..1."""
    v, t = (p.vdd - 1.8) / 0.18, (p.temp - 32.5) / 52.5
    return np.kron([float(p.corner == c) for c in ("tt", "ss")], [1.0, v, t, v * t])


def _pts(corners=("tt", "ss"), vdd=(1.62, 1.98), temp=(-20.0, 85.0), pair="nominal"):
    return [Point(pair, c, v, t) for c in corners for v in vdd for t in temp]


def _truth(p):
    v, t = (p.vdd - 1.8) / 0.18, (p.temp - 32.5) / 52.5
    k = {"tt": 1.0, "ss": 1.7}[p.corner]
    return {"ron": k * 3600 * np.exp(-0.3 * v + 0.1 * t + 0.02 * v * t), "ped": -1.6e-3 * k + 1e-4 * v * t}


def test_law_is_exact_where_its_basis_holds_and_checks_beyond_the_fit():
    fit = {p: _truth(p) for p in _pts()}
    law = vamodel.Law({"ron": ("log", _feat), "ped": ("lin", _feat)}, fit)
    for p in _pts(vdd=(1.8,), temp=(27.0,)) + _pts(vdd=(1.62, 1.8), temp=(27.0, 85.0)):
        got, want = law.at(p), _truth(p)
        assert got["ron"] == pytest.approx(want["ron"], rel=1e-12)
        assert got["ped"] == pytest.approx(want["ped"], rel=1e-12, abs=1e-15)
    assert max(law.residual.values()) < 1e-12


def test_law_refuses_a_point_its_fit_does_not_determine():
    fit = {p: _truth(p) for p in _pts(corners=("tt",))}
    law = vamodel.Law({"ron": ("log", _feat)}, fit)
    assert law.at(Point("nominal", "tt", 1.8, 27.0))["ron"] > 0
    with pytest.raises(vamodel.LawError, match="does not determine ron at ss/1.8/27"):
        law.at(Point("nominal", "ss", 1.8, 27.0))
    # two temperatures only at one vdd: the vdd term is not determined
    fit = {p: _truth(p) for p in _pts(corners=("tt",), vdd=(1.62,))}
    law = vamodel.Law({"ron": ("log", _feat)}, fit)
    with pytest.raises(vamodel.LawError, match="tt/1.98/27"):
        law.at(Point("nominal", "tt", 1.98, 27.0))


def test_law_refuses_a_log_quantity_that_is_not_positive():
    fit = {p: {"i": 1e-12} for p in _pts(corners=("tt",))}
    fit[Point("nominal", "tt", 1.62, 85.0)] = {"i": -1e-15}
    with pytest.raises(vamodel.LawError, match="tt/1.62/85: a log-scale quantity must be positive"):
        vamodel.Law({"i": ("log", _feat)}, fit)


# ---------------------------------------------------------------- points and runs

SPEC = {"conditions": {"corners": ["tt", "ss", "ff"], "vdd": [1.62, 1.8, 1.98], "temp": [-20, 27, 85]},
        "corner_pairs": {"nominal": {"cap": "cap_nom", "rc": "nom", "points": "all", "why": "x"},
                         "caplow_hrhc": {"cap": "cap_low", "rc": "hrhc", "points": "extremes", "why": "x"}}}


def test_expand_reads_patterns_of_every_pair():
    got = vamodel.expand(["*/1.62,1.98/27", "caplow_hrhc:ss/*/*", "tt/1.62/27"], SPEC)
    assert got[:6] == [Point("nominal", c, v, 27.0) for c in ("tt", "ss", "ff") for v in (1.62, 1.98)]
    assert got[6:] == [Point("caplow_hrhc", "ss", v, t) for v in (1.62, 1.98) for t in (-20.0, 85.0)]
    assert [vamodel.pvt_name(p) for p in got[5:7]] == ["ff/1.98/27", "caplow_hrhc:ss/1.62/-20"]
    assert vamodel.pvt_name(("tt", 1.8, 27.0)) == "tt/1.8/27"


@pytest.mark.parametrize("pattern,why", [("caplow_lrlc:tt/1.8/27", "no corner pair caplow_lrlc"),
                                         ("caplow_hrhc:tt/1.8/27", "has no 1.8"),
                                         ("fs/1.8/27", "has no fs"), ("tt/1.8", "not CORNER/VDD/TEMP")])
def test_expand_refuses_a_point_no_run_holds(pattern, why):
    with pytest.raises(KeyError, match=why):
        vamodel.expand([pattern], SPEC)


def test_runs_at_reads_every_form_of_parameter_name(monkeypatch, tmp_path):
    """Full datasheet and pair runs (bench), short form (bench_corner[_temp]), a pair's short form
    (bench_corner_vdd_temp); a bench named like the start of another takes none of its runs."""
    c = lambda corner, v, t: {"corner": corner, "vdd": str(v), "temperature": str(t)}   # noqa: E731
    table = {"settling": [("run_00", c("ss_cap_low", 1.62, 85), {"settling": 1.0}),
                          ("run_01", c("ss_cap_low", 1.98, 85), {"settling": 2.0})],
             "settling_ss_1p62v_85c": [("run_00", c("ss", 1.62, 85), {"settling": 3.0})],
             "droop_ff_m20c": [("run_00", c("ff", 1.98, -20), {"droop": 4.0})],
             "droop_ff_1p98v_m20c": [("run_00", c("ff", 1.98, -20), {"droop": 5.0})],
             "droop_ff_85c": [("run_00", c("ff", 1.98, 85), {"droop": 6.0})],
             "sleep_tt": [("run_00", c("tt", 1.8, 27), {"sleep": 7.0})],
             "sleep_states_tt": [("run_00", c("tt", 1.8, 27), {"sleep": 8.0})]}
    monkeypatch.setattr(vamodel, "_results", lambda run_dir: table)
    monkeypatch.setattr(vamodel, "_corners", lambda: ["tt", "ss", "ff", "mc"])
    vals = lambda bench, pvt: sorted(v[bench] for _, _, v in vamodel.runs_at(tmp_path, bench, pvt))  # noqa: E731
    assert vals("settling", ("ss_cap_low", 1.62, 85.0)) == [1.0]
    assert vals("settling", ("ss", 1.62, 85.0)) == [3.0]
    assert vals("droop", ("ff", 1.98, -20.0)) == [4.0, 5.0]
    assert vals("droop", ("ff", 1.98, 85.0)) == [6.0]
    assert vals("sleep", ("tt", 1.8, 27.0)) == [7.0]
    with pytest.raises(KeyError, match="no settling run at ss_cap_low/1.8/85"):
        vamodel.runs_at(tmp_path, "settling", ("ss_cap_low", 1.8, 85.0))


# ---------------------------------------------------------------- the report


def test_one_figure_failing_at_one_point_among_many_fails_the_check():
    tol = {"settling": ("rel", 0.09), "noise": ("rel", 0.1), "sfdr": ("abs", 3.0)}
    res = {}
    for k, p in enumerate(_pts()):
        rows = [("settling", 1e-4, 1e-4 * 1.05, 0.05, 0.09, True), ("noise", 9e-5, 9.1e-5, 0.011, 0.1, True),
                ("sfdr", 60.0, 61.0, 1.0, 3.0, True)]
        res[p] = ({"r0": 3600.0 + k}, rows)
    lines, ok = vamodel.report_lines(res, tol)
    assert ok and not any(ln.endswith("FAIL") for ln in lines)
    bad = Point("nominal", "ss", 1.98, -20.0)
    res[bad] = (res[bad][0], [res[bad][1][0], ("noise", 9e-5, 1.8e-4, 1.0, 0.1, False), res[bad][1][2]])
    lines, ok = vamodel.report_lines(res, tol)
    assert not ok
    fails = [i for i, ln in enumerate(lines) if ln.endswith("FAIL")]
    assert len(fails) == 1 and lines[fails[0]].split()[0] == "noise"
    head = max(i for i, ln in enumerate(lines[:fails[0]]) if not ln.startswith(" "))
    assert lines[head].startswith("ss/1.98/-20: ")
