"""The spec check fails on any row outside its limit and on any missing row."""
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


def test_pending_row_is_not_a_pass_and_only_it_may_be_absent():
    s, m = good()
    del m["area"]
    text, ok = speccheck.lines(s, m, pending=("area",))
    assert ok and any(t.startswith("area") and "PENDING" in t and "PASS" not in t for t in text)
    del m["noise"]
    assert not speccheck.lines(s, m, pending=("area",))[1]
