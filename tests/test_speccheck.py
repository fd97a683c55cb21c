"""The spec check fails on any row outside its limit and on any missing row; it prints each row's
design target beside the limit and whether the worst meets it, which never fails the check. A worst
that is not finite (a NaN or missing figure at one point, named in its condition) fails its row."""
import math

import pytest

from scrim import spec, speccheck


def good():
    s = spec.load()
    return s, {r: ((row["limit"] * 0.5 if row["bound"] == "max" else row["limit"] * 2), "tt 1.8V 27C")
               for r, row in s["rows"].items()}


def test_all_inside_passes_and_prints_the_target_beside_the_limit():
    s, m = good()
    text, ok = speccheck.lines(s, m)
    assert ok and len(text) == len(s["rows"]) + 1
    assert text[0].split() == ["row", "worst", "limit", "target", "margin", "result", "target", "worst",
                               "condition"]
    for line in text[1:]:
        tok = line.split()
        lim, target, _, unit = spec.limits(s)[tok[0]]
        assert float(tok[2]) == float(f"{lim:.4g}") and tok[5] == "PASS", line
        if target is None:
            assert tok[3] == "-" and tok[6] == "-", line
        else:
            assert float(tok[3]) == float(f"{target:.4g}"), line
            assert tok[6] == ("met" if spec.meets_target(s, tok[0], m[tok[0]][0]) else "MISSED"), line
        assert tok[7] == unit and line.endswith(" tt 1.8V 27C"), line


def test_columns_line_up_with_the_header():
    """Every number column ends where its header word ends; the two verdict columns start where
    theirs start (a PENDING or MISSING row included)."""
    s, m = good()
    del m["area"]
    del m["noise"]
    text, _ = speccheck.lines(s, m, pending=("area",), unmet={"area"})
    head = text[0]
    ends = [head.index(w) + len(w) for w in ("worst", "limit", "target", "margin")]
    starts = [head.index("result"), head.index("target", head.index("result"))]
    for line in text[1:]:
        for e in ends:
            assert line[e - 1] != " " and (e == len(line) or line[e] == " "), (line, e)
        for b in starts:
            assert line[b - 1] == " " and line[b] != " ", (line, b)


def test_missed_target_is_named_and_does_not_fail_the_check():
    """Inside the limit, past the target: PASS and MISSED, the check stays green, and
    target_misses names that row alone (each planted row in turn, the others on their target)."""
    s, _ = good()
    targeted = [r for r, (_, t, _, _) in spec.limits(s).items() if t is not None]
    assert targeted
    on = {r: ((t if t is not None else (lim * 0.5 if b == "max" else lim * 2)), "tt 1.8V 27C")
          for r, (lim, t, b, _) in spec.limits(s).items()}
    text, ok = speccheck.lines(s, on)
    assert ok and speccheck.target_misses(s, on) == {}
    assert all(line.split()[6] in ("met", "-") for line in text[1:])
    for row in targeted:
        lim, t, b, _ = spec.limits(s)[row]
        m = dict(on)
        m[row] = ((t + lim) / 2, "planted")          # between the target and the limit
        text, ok = speccheck.lines(s, m)
        assert ok, text
        assert speccheck.target_misses(s, m) == {row: ((t + lim) / 2, t)}
        line = next(x for x in text if x.split()[0] == row)
        assert line.split()[5:7] == ["PASS", "MISSED"], line
        assert all(x.split()[6] in ("met", "-") for x in text[1:] if x.split()[0] != row)


@pytest.mark.parametrize("row", [r for r, row in spec.load()["rows"].items() if "target" in row])
def test_every_target_just_inside_is_met_and_just_past_is_missed(row):
    s, m = good()
    r = s["rows"][row]
    sign = 1 if r["bound"] == "max" else -1
    edge = r["target"] + sign * r.get("resolution", 0.0)
    step = abs(r["target"]) * 1e-4
    for v, met in ((edge - sign * step, True), (edge + sign * step, False)):
        m[row] = (v, "planted")
        line = next(x for x in speccheck.lines(s, m)[0] if x.split()[0] == row)
        assert line.split()[6] == ("met" if met else "MISSED"), line
        assert (row in speccheck.target_misses(s, m)) is not met


def test_rows_not_measured_are_no_target_miss():
    s, m = good()
    for r in [r for r, (_, t, _, _) in spec.limits(s).items() if t is not None]:
        del m[r]
    assert speccheck.target_misses(s, m) == {}
    assert speccheck.target_misses(s, {}) == {}


def test_planted_failure_and_missing_row():
    s, m = good()
    m["pedestal"] = (4e-3, "ff 1.98V 85C")
    text, ok = speccheck.lines(s, m)
    assert not ok and any(t.startswith("pedestal") and "FAIL" in t for t in text)
    s, m = good()
    del m["noise"]
    text, ok = speccheck.lines(s, m)
    assert not ok and any(t.startswith("noise") and "MISSING" in t for t in text)
    s, m = good()
    m["sfdr"] = (45.0, "ss 1.62V 85C")  # a min-bound row below its limit
    assert not speccheck.lines(s, m)[1]


def test_pending_row_passes_only_while_on_the_unmet_list():
    s, m = good()
    del m["area"]
    text, ok = speccheck.lines(s, m, pending=("area",), unmet={"area"})
    assert ok and any(t.startswith("area") and "PENDING" in t and "PASS" not in t for t in text)
    text, ok = speccheck.lines(s, m, pending=("area",), unmet={"settling"})
    assert not ok and any(t.startswith("area") and "NOT on the unmet list" in t for t in text)
    # the committed list holds no area row today: a pending area fails against it
    assert not speccheck.lines(s, m, pending=("area",))[1]
    del m["noise"]
    assert not speccheck.lines(s, m, pending=("area",), unmet={"area"})[1]


def test_failing_row_on_the_unmet_list_still_fails():
    s, m = good()
    m["sfdr"] = (49.9, "fs 1.62V -20C")
    assert not speccheck.lines(s, m, unmet={"sfdr"})[1]


@pytest.mark.parametrize("row", sorted(spec.load()["rows"]))
def test_every_row_just_inside_passes_and_just_past_fails(row):
    """Each row through the spec check: 1e-4 of the limit inside passes, 1e-4 past fails (a row
    judged at a resolution: 1e-4 of its unit either side of limit + resolution)."""
    s = spec.load()
    r = s["rows"][row]
    sign = 1 if r["bound"] == "max" else -1
    edge = r["limit"] + sign * r.get("resolution", 0.0)
    step = 1e-4 if r.get("resolution") else abs(r["limit"]) * 1e-4
    for v, want in ((edge - sign * step, True), (edge + sign * step, False)):
        m = dict(good()[1])
        m[row] = (v, "planted")
        assert speccheck.lines(s, m)[1] is want, (row, v)


def _owed():
    """tests/th_boot/owed.py, the reader of the table's result column in the CACE tests."""
    import importlib.util
    from pathlib import Path
    p = Path(__file__).parent / "th_boot" / "owed.py"
    m = importlib.util.spec_from_file_location("owed_reader", p)
    mod = importlib.util.module_from_spec(m)
    m.loader.exec_module(mod)
    return mod


def test_the_result_is_token_5_of_every_line():
    """The CACE tests read the result as token 5 of a row's line: PASS, FAIL, PENDING and MISSING,
    a missed target beside a PASS included, and not the informative lines after the blank one."""
    s, m = good()
    lim, t, _, _ = spec.limits(s)["pedestal"]
    m["pedestal"] = ((t + lim) / 2, "planted")                   # PASS, target MISSED
    m["sfdr"] = (45.0, "planted")                                # FAIL
    del m["area"], m["noise"]                                    # PENDING, MISSING
    text, ok = speccheck.lines(s, m, pending=("area",), unmet={"area"})
    got = _owed().results(text + ["", "noise 91.3 uV rms beside sqrt(kT/C)"], s["rows"])
    want = {r: "PASS" for r in s["rows"]}
    want.update(sfdr="FAIL", area="PENDING", noise="MISSING")
    assert got == want and not ok


NAMED = "NaN at settling: corner=ss vdd=1.62 temperature=85 vin=0.3, run_0003"


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
@pytest.mark.parametrize("row", sorted(spec.load()["rows"]))
def test_a_worst_that_is_not_finite_fails_its_row_alone_naming_the_point(row, bad):
    """NaN on any row, and an infinity of either sign (-inf under a max bound and +inf over a min
    one would pass a plain comparison): the row FAILs, its target (if any) is MISSED, the worst
    column reads nan/inf, the condition is printed, every other row still passes."""
    s, m = good()
    m[row] = (bad, NAMED)
    text, ok = speccheck.lines(s, m, unmet=set())
    assert not ok
    tok = {ln.split()[0]: ln.split() for ln in text[1:]}
    assert tok[row][1] == f"{bad:g}" and tok[row][5] == "FAIL", tok[row]
    has_target = s["rows"][row].get("target") is not None
    assert tok[row][6] == ("MISSED" if has_target else "-"), tok[row]
    assert next(ln for ln in text[1:] if ln.split()[0] == row).endswith(" " + NAMED)
    assert [r for r in s["rows"] if tok[r][5] != "PASS"] == [row], text
    assert (row in speccheck.target_misses(s, m)) is has_target
    assert _owed().results(text, s["rows"])[row] == "FAIL"


def test_a_not_finite_row_lines_up_with_the_header():
    s, m = good()
    m["settling"] = (math.nan, NAMED)
    m["sfdr"] = (-math.inf, NAMED)
    text, _ = speccheck.lines(s, m, unmet=set())
    head = text[0]
    ends = [head.index(w) + len(w) for w in ("worst", "limit", "target", "margin")]
    for line in (x for x in text[1:] if x.split()[0] in ("settling", "sfdr")):
        for e in ends:
            assert line[e - 1] != " " and line[e] == " ", (line, e)


@pytest.mark.parametrize("row", ["noise", "sfdr"])
def test_a_missing_worst_with_its_condition_is_missing_and_names_it(row):
    """A row whose worst is None with a condition (the point that gave no figure): MISSING, the
    condition printed after the unit, the check fails."""
    s, m = good()
    m[row] = (None, "missing figure at noise: corner=tt vdd=1.8 temperature=27, run_0000")
    text, ok = speccheck.lines(s, m, unmet=set())
    assert not ok
    line = next(ln for ln in text[1:] if ln.split()[0] == row)
    assert line.split()[5] == "MISSING" and line.endswith(f"{s['rows'][row]['unit']} {m[row][1]}"), line
    assert _owed().results(text, s["rows"])[row] == "MISSING"
