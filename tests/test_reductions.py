"""The worst-case reductions behind every verdict of the datasheet, on a synthetic spec and
synthetic CACE entries (as scrim.summary.collect returns them: parameter, run, conditions,
{variable: value}, post json):

- PVT points (summary.measured, judged by speccheck.lines and summary.check): 45 points inside
  every limit pass; one point just past a limit (max, min, a signed row on either sign, a row
  judged at its resolution, a row judged on two variables) fails that row alone, naming exactly
  that point; the same point just inside passes and is still named as the worst. A point just
  past a target (inside the limit) passes with the target MISSED, named there.
- A figure that is NaN, infinite or missing (None) at one point, before or after the finite ones:
  the row fails with `nan` as its worst and the point named (parameter, conditions, run), never an
  exception and never skipped.
- Corner pairs (pairs.table, pairs.worst_pair, pairs.measured): one pair's row just past its limit
  fails that row with its worst naming the pair, just inside passes; worst_pair picks the least
  margin; a NaN or missing figure at one pair is that row's worst and fails it.
- Monte Carlo (summary.mc_stats): 30 seeds; one seed just past the limit (each sign of the signed
  row; a max and a min row too) fails the pass with that seed's value as the worst and its seed
  named, just inside passes; mean and sigma are numpy's (ddof=1); a NaN or missing seed fails the
  pass, named, without an exception.
"""
import json
import math

import numpy as np
import pytest

import synthcell
from scrim import cells, pairs, spec as spec_mod, speccheck, summary

SPEC = spec_mod.validate({
    "cell": synthcell.NAME,
    "conditions": {"corners": ["tt", "ss", "ff", "sf", "fs"], "vdd": [1.62, 1.8, 1.98], "temp": [-20, 27, 85],
                   "monte_carlo": {"corner": "mc", "vdd": 1.8, "temp": 27, "first_seed": 1, "seeds": 30}},
    "rows": {
        "settle": {"specification": "within 2 mV", "limit": 2e-3, "bound": "max", "unit": "V",
                   "target": 1e-3, "target_reason": "synthetic: half the limit"},
        "snr": {"specification": ">= 50 dB", "limit": 50.0, "bound": "min", "unit": "dB",
                "resolution": 0.01, "resolution_reason": "synthetic: the FFT's resolution",
                "target": 56.0, "target_reason": "synthetic: 6 dB above the limit"},
        "ped": {"specification": "< 3 mV", "limit": 3e-3, "bound": "max", "unit": "V", "signed": True,
                "target": 2.5e-3, "target_reason": "synthetic: 0.5 mV under the limit"},
        "stress": {"specification": "no more than 1.98 V", "limit": 1.98, "bound": "max", "unit": "V",
                   "resolution": 1.98e-5, "resolution_reason": "synthetic: the solver's, reltol 1e-5"},
        "current": {"specification": "< 5 uA", "limit": 5e-6, "bound": "max", "unit": "A",
                    "variables": ["i_avg", "i_inv"]},
    },
}, "synthetic spec")
ROWS = list(SPEC["rows"])
BENCH, MC = "bench", "mc"
POINTS = [(c, v, t) for c in SPEC["conditions"]["corners"] for v in SPEC["conditions"]["vdd"]
          for t in SPEC["conditions"]["temp"]]
assert len(POINTS) == 45
SEEDS = list(range(1, 31))
FIRST, MIDDLE, LAST = 0, 17, 44
PLACES = (FIRST, MIDDLE, LAST)
# the cell's datasheet part the reductions read (its MC_PARAM, MC_ROWS, CONDITION_KEYS)
DATASHEET = {"MC_PARAM": MC, "MC_ROWS": ("ped",), "CONDITION_KEYS": ("vin",)}


class ReductionCell(cells.Cell):
    """The synthetic cell with a datasheet part given as a dict (no module to import)."""

    datasheet_part = DATASHEET

    def hook(self, module, attr, default=None):
        return self.datasheet_part.get(attr, default) if module == "datasheet" else default


@pytest.fixture
def cell(tmp_path, monkeypatch):
    c = ReductionCell(synthcell.make(tmp_path).dir)
    c.datasheet_part = dict(DATASHEET)
    monkeypatch.setattr(cells, "_current", c)
    return c


# ---------------------------------------------------------------- synthetic entries
def inside(k):
    """Every figure of point k, well inside every limit and target, different at every point."""
    return {"settle": 0.5e-3 + 1e-6 * k, "snr": 60.0 - 0.01 * k, "ped": (-1) ** k * (1.0e-3 + 1e-5 * k),
            "stress": 1.8 + 1e-3 * k, "i_avg": 1e-6 + 1e-9 * k, "i_inv": 0.5e-6 + 1e-9 * k}


def vin(k):
    return 0.3 if k % 2 else 1.5


def run_name(k):
    return f"run_{k:04d}"


def pvt_entries():
    return [(BENCH, run_name(k), {"corner": c, "vdd": v, "temperature": t, "vin": vin(k)}, inside(k), {})
            for k, (c, v, t) in enumerate(POINTS)]


def where(k, row, var):
    """The condition the spec check must print for point k (the variable when it is not the row's)."""
    c, v, t = POINTS[k]
    return f"{BENCH}: corner={c} vdd={v} temperature={t} vin={vin(k)}" + ("" if var == row else f" ({var})")


def plant(entries, k, var, value):
    entries[k][3][var] = value
    return entries


def verdict(entries):
    """(measured, {row: line tokens}, ok) of the spec check over the entries."""
    meas = summary.measured(entries, spec=SPEC)
    text, ok = speccheck.lines(SPEC, meas, unmet=set())
    return meas, {ln.split()[0]: ln.split() for ln in text[1:]}, ok


def hair(row):
    return abs(SPEC["rows"][row]["limit"]) * 1e-7


def edge(row, level="limit"):
    """The value a row is judged against (spec.passes / meets_target: the level and the
    resolution), and the sign that points outwards."""
    r = SPEC["rows"][row]
    res = r.get("resolution", 0.0)
    return (r[level] + res, 1) if r["bound"] == "max" else (r[level] - res, -1)


def limit_cases():
    """(row, variable, value just past, value just inside) for every row kind and side."""
    out = []
    for row, var in (("settle", "settle"), ("snr", "snr"), ("stress", "stress"), ("current", "i_avg"),
                     ("current", "i_inv"), ("ped", "ped")):
        e, s = edge(row)
        out.append((row, var, e + s * hair(row), e - s * hair(row)))
    e, _ = edge("ped")
    out.append(("ped", "ped", -(e + hair("ped")), -(e - hair("ped"))))    # the signed row's other sign
    return out


LIMIT_CASES = limit_cases()


def test_every_point_inside_passes(cell):
    meas, lines, ok = verdict(pvt_entries())
    assert ok, lines
    assert set(meas) == set(ROWS)
    assert all(lines[r][5] == "PASS" and lines[r][6] in ("met", "-") for r in ROWS), lines


def test_the_worst_of_each_row_kind_is_taken_the_right_way(cell):
    """max: the largest; min: the smallest; signed: the largest magnitude (reported as it)."""
    meas, _, _ = verdict(pvt_entries())
    assert meas["settle"] == (inside(LAST)["settle"], where(LAST, "settle", "settle"))
    assert meas["snr"] == (inside(LAST)["snr"], where(LAST, "snr", "snr"))
    assert meas["ped"] == (abs(inside(LAST)["ped"]), where(LAST, "ped", "ped"))
    assert meas["current"] == (inside(LAST)["i_avg"], where(LAST, "current", "i_avg"))


@pytest.mark.parametrize("k", PLACES)
@pytest.mark.parametrize("row,var,past,ok_value", LIMIT_CASES)
def test_one_point_just_past_the_limit_fails_its_row_naming_it(cell, row, var, past, ok_value, k):
    for value, want in ((past, False), (ok_value, True)):
        meas, lines, ok = verdict(plant(pvt_entries(), k, var, value))
        assert ok is want, (row, value, lines)
        assert lines[row][5] == ("PASS" if want else "FAIL"), lines[row]
        assert [r for r in ROWS if lines[r][5] != "PASS"] == ([] if want else [row]), lines
        # the planted point is the row's worst either way, and the line names it
        judged = abs(value) if SPEC["rows"][row].get("signed") else value
        assert meas[row] == (judged, where(k, row, var)), meas[row]
        assert " ".join(lines[row]).endswith(where(k, row, var)), lines[row]


@pytest.mark.parametrize("row", ["settle", "stress"])
def test_a_max_row_judged_at_its_resolution_only(cell, row):
    """Past the limit by a hair: a row with a resolution passes (inside it), one without fails."""
    lim = SPEC["rows"][row]["limit"]
    _, lines, ok = verdict(plant(pvt_entries(), MIDDLE, row, lim + hair(row)))
    assert ok is ("resolution" in SPEC["rows"][row]), lines[row]


def test_a_min_row_judged_at_its_resolution_only(cell):
    _, lines, ok = verdict(plant(pvt_entries(), MIDDLE, "snr", 50.0 - hair("snr")))
    assert ok and lines["snr"][5] == "PASS", lines["snr"]


def target_cases():
    out = []
    for row in ("settle", "snr", "ped"):
        e, s = edge(row, "target")
        out.append((row, e + s * hair(row), e - s * hair(row)))
    e, _ = edge("ped", "target")
    out.append(("ped", -(e + hair("ped")), -(e - hair("ped"))))
    return out


@pytest.mark.parametrize("k", PLACES)
@pytest.mark.parametrize("row,past,ok_value", target_cases())
def test_one_point_just_past_a_target_is_missed_there_and_passes(cell, row, past, ok_value, k):
    for value, met in ((past, False), (ok_value, True)):
        meas, lines, ok = verdict(plant(pvt_entries(), k, row, value))
        assert ok, lines                                  # a target never fails the check
        assert lines[row][5:7] == ["PASS", "met" if met else "MISSED"], lines[row]
        assert all(lines[r][6] in ("met", "-") for r in ROWS if r != row), lines
        assert meas[row][1] == where(k, row, row)
        judged = abs(value) if row == "ped" else value
        assert speccheck.target_misses(SPEC, meas) == ({} if met else {row: (judged, SPEC["rows"][row]["target"])})


# ---------------------------------------------------------------- NaN and missing figures
ROW_VARS = [("settle", "settle"), ("snr", "snr"), ("ped", "ped"), ("stress", "stress"), ("current", "i_inv")]


@pytest.mark.parametrize("bad,named", [(math.nan, "NaN"), (None, "missing figure")])
@pytest.mark.parametrize("k", PLACES)
@pytest.mark.parametrize("row,var", ROW_VARS)
def test_a_nan_or_missing_figure_fails_its_row_naming_the_point(cell, row, var, k, bad, named):
    """Before the finite points (first), among them and after them (last): no exception, the
    row's worst is nan and its line names the point and the run; every other row passes."""
    meas, lines, ok = verdict(plant(pvt_entries(), k, var, bad))
    assert not ok
    assert math.isnan(meas[row][0])
    assert meas[row][1] == f"{named} at {where(k, row, var)}, {run_name(k)}"
    assert lines[row][1] == "nan" and lines[row][5] == "FAIL", lines[row]
    assert lines[row][6] == ("-" if "target" not in SPEC["rows"][row] else "MISSED"), lines[row]
    assert " ".join(lines[row]).endswith(f"{named} at {where(k, row, var)}, {run_name(k)}")
    assert [r for r in ROWS if lines[r][5] != "PASS"] == [row], lines


@pytest.mark.parametrize("bad", [math.inf, -math.inf])
@pytest.mark.parametrize("row", ["settle", "snr"])
def test_an_infinite_figure_fails_on_either_sign(cell, row, bad):
    """-inf in a max row and +inf in a min row would pass a plain comparison: they fail, named."""
    meas, lines, ok = verdict(plant(pvt_entries(), MIDDLE, row, bad))
    assert not ok and lines[row][5] == "FAIL", lines[row]
    assert meas[row][1] == f"{bad:+g} at {where(MIDDLE, row, row)}, {run_name(MIDDLE)}"


def test_several_nan_points_name_the_first_and_count_the_others(cell):
    entries = pvt_entries()
    for k in (3, 9, 30):
        plant(entries, k, "settle", math.nan)
    meas, lines, ok = verdict(entries)
    assert not ok and lines["settle"][5] == "FAIL"
    assert meas["settle"][1] == (f"NaN at {where(3, 'settle', 'settle')}, {run_name(3)}; "
                                 "2 more points without a finite figure")


def test_a_nan_point_past_a_finite_failure_still_names_the_nan(cell):
    """A finite point past the limit and a NaN point: the row fails on the NaN (the worst is not known)."""
    entries = plant(plant(pvt_entries(), 5, "settle", 3e-3), 40, "settle", math.nan)
    meas, lines, ok = verdict(entries)
    assert not ok and math.isnan(meas["settle"][0])
    assert meas["settle"][1] == f"NaN at {where(40, 'settle', 'settle')}, {run_name(40)}"


def mc_entries(row="ped", values=None):
    """The Monte Carlo's 30 seeds, each measuring the variable of `row`."""
    values = planted_values(row) if values is None else values
    return [(MC, f"run_{s - 1:02d}", {"corner": "mc", "vdd": 1.8, "temperature": 27, "seed": s},
             {spec_mod.variables(SPEC, row)[0]: x}, {}) for s, x in zip(SEEDS, values)]


def planted_values(row):
    """Seed values well inside the row's limit, spread like a Monte Carlo (fixed draw)."""
    rng = np.random.default_rng(7)
    centre = {"ped": -1.5e-3, "settle": 0.6e-3, "snr": 58.0}[row]
    return list(centre + abs(centre) * 0.01 * rng.standard_normal(len(SEEDS)))


def mc_where(i):
    s = SEEDS[i]
    return f"{MC}: corner=mc vdd=1.8 temperature=27 seed={s}, run_{s - 1:02d}"


@pytest.mark.parametrize("bad,named", [(math.nan, "NaN"), (None, "missing figure")])
@pytest.mark.parametrize("k", PLACES)
def test_summary_check_fails_on_a_nan_point_and_names_it(cell, monkeypatch, k, bad, named):
    """The datasheet's own verdict (summary.check over a run): the row's line FAILs with the
    point; a missing figure is named among the missing results too."""
    entries = plant(pvt_entries(), k, "stress", bad) + mc_entries()
    monkeypatch.setattr(summary, "collect", lambda run_dir: entries)
    lines, ok, _, st = summary.check("synthetic_run", spec=SPEC)
    assert not ok
    line = next(ln for ln in lines if ln.split()[:1] == ["stress"])
    assert line.split()[5] == "FAIL" and line.endswith(f"{named} at {where(k, 'stress', 'stress')}, {run_name(k)}")
    assert [ln.split()[0] for ln in lines[1:lines.index("")] if ln.split()[5] != "PASS"] == ["stress"]
    assert st["pass"]                          # the Monte Carlo is not touched
    miss = [ln for ln in lines if ln.startswith("MISSING results")]
    assert miss == ([] if bad is not None else
                    [f"MISSING results (simulation or post-processing failed): [('{BENCH}', '{run_name(k)}')]"])


def test_summary_check_passes_when_every_point_and_seed_is_inside(cell, monkeypatch):
    entries = pvt_entries() + mc_entries()
    monkeypatch.setattr(summary, "collect", lambda run_dir: entries)
    lines, ok, _, st = summary.check("synthetic_run", spec=SPEC)
    assert ok, lines
    assert st["pass"] and any(ln.startswith("Monte Carlo ped (30 fixed seeds)") and ": PASS" in ln for ln in lines)


# ---------------------------------------------------------------- corner pairs
PAIRS = ["nominal", "caplow_hrhc", "caplow_lrlc", "caphigh_hrhc", "caphigh_lrlc"]


def per_pair():
    """{pair: {row: (value, condition)}}, every pair inside every limit and target."""
    return {n: {r: (v, f"[{n}] {BENCH}: corner=tt vdd=1.8 temperature=27")
                for r, v in {"settle": 0.6e-3 + 1e-5 * i, "snr": 58.0 - 0.1 * i, "ped": (-1) ** i * (1.5e-3 + 1e-5 * i),
                             "stress": 1.9 + 1e-3 * i, "current": 1e-6 + 1e-8 * i}.items()}
            for i, n in enumerate(PAIRS)}


def pair_line(text, row):
    return next(ln for ln in text if ln.split()[:1] == [row]).split()


PAIR_CASES = [(row, past, ok_value) for row, var, past, ok_value in LIMIT_CASES if var == row]


@pytest.mark.parametrize("pair", [PAIRS[0], PAIRS[2], PAIRS[-1]])
@pytest.mark.parametrize("row,past,ok_value", PAIR_CASES)
def test_one_pair_just_past_the_limit_fails_its_row_naming_the_pair(row, past, ok_value, pair):
    for value, want in ((past, False), (ok_value, True)):
        per = per_pair()
        per[pair][row] = (value, f"[{pair}] planted")
        text, ok, worst = pairs.table(SPEC, per, rows=ROWS)
        assert ok is want, (row, value, text)
        assert pair_line(text, row)[-2] == ("PASS" if want else "FAIL"), text
        assert [r for r in ROWS if pair_line(text, r)[-2] != "PASS"] == ([] if want else [row]), text
        assert worst[row] == (value, f"[{pair}] planted", pair)
        assert pairs.worst_pair(SPEC, per, row) == pair


@pytest.mark.parametrize("row", ["settle", "snr", "ped"])
def test_worst_pair_picks_the_least_margin(row):
    """The pair planted nearest its limit (inside), wherever it stands, and whatever the sign."""
    for pair in PAIRS:
        e, s = edge(row)
        for sign in ((1, -1) if row == "ped" else (1,)):
            per = per_pair()
            per[pair][row] = (sign * (e - s * 10 * hair(row)), "planted")
            assert pairs.worst_pair(SPEC, per, row) == pair
            assert pairs.table(SPEC, per, rows=ROWS)[2][row][2] == pair


@pytest.mark.parametrize("bad", [math.nan, None])
@pytest.mark.parametrize("pair", [PAIRS[0], PAIRS[2], PAIRS[-1]])
@pytest.mark.parametrize("row", ["settle", "snr", "ped"])
def test_a_nan_or_missing_figure_at_one_pair_fails_its_row_naming_the_pair(row, pair, bad):
    per = per_pair()
    per[pair][row] = (bad, f"[{pair}] planted")
    text, ok, worst = pairs.table(SPEC, per, rows=ROWS)
    assert not ok
    line = pair_line(text, row)
    assert line[-2] == "FAIL" and line[1 + PAIRS.index(pair)] == "nan", line
    assert [r for r in ROWS if pair_line(text, r)[-2] != "PASS"] == [row], text
    assert math.isnan(worst[row][0]) and worst[row][2] == pair
    assert worst[row][1] == f"[{pair}] planted" + ("" if bad is not None else "; missing figure")
    block = text[text.index("Worst over the pairs, with its full condition:") + 1:]
    assert any(ln.split()[:3] == [row, "nan", f"[{pair}]"] for ln in block), block
    assert pairs.worst_pair(SPEC, per, row) == pair


@pytest.mark.parametrize("row,bad", [("settle", -math.inf), ("snr", math.inf), ("settle", math.inf),
                                     ("snr", -math.inf)])
def test_an_infinite_figure_at_one_pair_fails_its_row_on_either_sign(row, bad):
    """-inf in a max row and +inf in a min row would pass a plain comparison: they fail too."""
    per = per_pair()
    per["caplow_lrlc"][row] = (bad, "[caplow_lrlc] planted")
    text, ok, worst = pairs.table(SPEC, per, rows=ROWS)
    assert not ok and pair_line(text, row)[-2:] == ["FAIL", "MISSED"], text
    assert [r for r in ROWS if pair_line(text, r)[-2] != "PASS"] == [row], text
    assert worst[row] == (bad, "[caplow_lrlc] planted", "caplow_lrlc")
    assert pairs.worst_pair(SPEC, per, row) == "caplow_lrlc"


def test_pairs_measured_names_a_nan_point_with_its_pair_and_corners(cell, monkeypatch, tmp_path):
    """Through the pairs' own reading of a run: the NaN point's condition names the pair, the FET
    corner, the capacitor corner and the RC style; the table fails on it and the report names the
    pair as that row's worst."""
    runs = {}
    for n in PAIRS:
        entries = pvt_entries()
        for e in entries:
            e[2]["corner"] = e[2]["corner"] + ("" if n == "nominal" else "_cap_low")
        runs[n] = entries
    plant(runs["caplow_hrhc"], MIDDLE, "snr", math.nan)
    monkeypatch.setattr(summary, "collect", lambda run_dir: runs[run_dir])
    known = {n: {"cap": "cap_nom" if n == "nominal" else "cap_low", "rc": "nom" if n == "nominal" else "hrhc",
                 "points": "all", "why": "synthetic"} for n in PAIRS}
    per = {n: pairs.measured(SPEC, n, known[n], n) for n in PAIRS}
    c, v, t = POINTS[MIDDLE]
    assert math.isnan(per["caplow_hrhc"]["snr"][0])
    assert per["caplow_hrhc"]["snr"][1] == (f"[caplow_hrhc] NaN at {BENCH}: corner={c} cap=cap_low rc=hrhc "
                                           f"vdd={v} temperature={t} vin={vin(MIDDLE)}, {run_name(MIDDLE)}")
    text, ok, worst = pairs.table(SPEC, per, rows=ROWS)
    assert not ok and pair_line(text, "snr")[-2] == "FAIL"
    assert [r for r in ROWS if pair_line(text, r)[-2] != "PASS"] == ["snr"], text
    assert worst["snr"][2] == "caplow_hrhc"
    cell.docs.mkdir()
    doc = pairs.document(cell, {**SPEC, "corner_pairs": known}, text, ok, {}, None, False, None,
                         pairs.report(per, worst))
    assert math.isnan(json.loads(doc.with_suffix(".json").read_text())["worst"]["snr"][0])
    assert pairs.named_worst(doc)["snr"] == "caplow_hrhc"
    doc.with_suffix(".json").unlink()                 # the .md alone names the same pair
    assert pairs.named_worst(doc)["snr"] == "caplow_hrhc"


# ---------------------------------------------------------------- Monte Carlo
def mc_cases():
    """(row, value just past, value just inside): each sign of the signed row, a max and a min row."""
    out = []
    for row, sign in (("ped", 1), ("ped", -1), ("settle", 1), ("snr", 1)):
        e, s = edge(row)
        out.append((row, sign * (e + s * hair(row)), sign * (e - s * hair(row))))
    return out


@pytest.mark.parametrize("i", [0, 13, 29])
@pytest.mark.parametrize("row,past,ok_value", mc_cases())
def test_one_seed_just_past_the_limit_fails_the_monte_carlo(cell, row, past, ok_value, i):
    cell.datasheet_part["MC_ROWS"] = (row,)
    for value, want in ((past, False), (ok_value, True)):
        values = planted_values(row)
        values[i] = value
        st = summary.mc_stats(mc_entries(row, values), SPEC)
        assert st["pass"] is want, (row, value, st)
        assert st["worst"] == value and st["worst_at"] == mc_where(i)
        assert st["n"] == 30 and st["bad"] == [] and st["row"] == row
        line = summary.mc_line(st, SPEC)
        assert (": PASS" if want else ": FAIL") in line and line.endswith(f"(worst at {mc_where(i)})"), line


@pytest.mark.parametrize("row", ["ped", "settle", "snr"])
def test_monte_carlo_mean_and_sigma_are_numpys(cell, row):
    cell.datasheet_part["MC_ROWS"] = (row,)
    values = planted_values(row)
    st = summary.mc_stats(mc_entries(row, values), SPEC)
    assert st["pass"] and st["n"] == 30 and st["values"] == values
    assert st["mean"] == pytest.approx(np.mean(values), rel=1e-12, abs=0)
    assert st["sigma"] == pytest.approx(np.std(values, ddof=1), rel=1e-12, abs=0)
    judged = np.abs(values) if row == "ped" else np.array(values)
    want = values[int(np.argmin(judged) if row == "snr" else np.argmax(judged))]
    assert st["worst"] == want


@pytest.mark.parametrize("bad,named", [(math.nan, "NaN"), (None, "missing figure")])
@pytest.mark.parametrize("i", [0, 13, 29])
def test_a_nan_or_missing_seed_fails_the_monte_carlo_naming_it(cell, monkeypatch, i, bad, named):
    values = planted_values("ped")
    values[i] = bad
    entries = mc_entries("ped", values)
    st = summary.mc_stats(entries, SPEC)
    assert st["pass"] is False and st["n"] == 30
    assert math.isnan(st["worst"]) and st["worst_at"] == f"{named} at {mc_where(i)}"
    assert st["bad"] == [f"{named} at {mc_where(i)}"]
    finite = [x for j, x in enumerate(values) if j != i]
    assert st["values"] == finite
    assert st["mean"] == pytest.approx(np.mean(finite), rel=1e-12, abs=0)
    assert st["sigma"] == pytest.approx(np.std(finite, ddof=1), rel=1e-12, abs=0)
    line = summary.mc_line(st, SPEC)
    assert ": FAIL" in line and line.endswith(f"({named} at {mc_where(i)})"), line
    # the Monte Carlo row of the worst table (mc_ped) names the seed too
    mc = summary.measured(entries, mc=True, spec=SPEC)
    assert math.isnan(mc["ped"][0]) and mc["ped"][1] == f"{named} at {mc_where(i)}"
    # and the datasheet's verdict fails on it, the spec rows all passing
    monkeypatch.setattr(summary, "collect", lambda run_dir: pvt_entries() + entries)
    lines, ok, _, _ = summary.check("synthetic_run", spec=SPEC)
    assert not ok and all(ln.split()[5] == "PASS" for ln in lines[1:lines.index("")]), lines
    assert line in lines
