"""The spec check fails on any row outside its limit and on any missing row."""
import pytest

from scrim import spec, speccheck


def good():
    s = spec.load()
    return s, {r: ((row["limit"] * 0.5 if row["bound"] == "max" else row["limit"] * 2), "tt 1.8V 27C")
               for r, row in s["rows"].items()}


def test_all_inside_passes_and_prints_brief():
    s, m = good()
    text, ok = speccheck.lines(s, m)
    assert ok and len(text) == len(s["rows"]) + 1
    assert all("PASS" in t for t in text[1:])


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
    text, ok = speccheck.lines(s, m, pending=("area",), unmet={"stress_peak"})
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
