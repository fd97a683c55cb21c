"""The corner pairs' table (scrim.pairs) on a synthetic spec and datasheet: every row the pairs
run must be measured at every pair (a row missing at one pair among complete ones fails the
table, one line naming the row and the pair); the rows left to the nominal run are derived from
the parameters the pairs leave out; the target is printed beside the limit and a worst that
misses it is marked MISSED (the signed row on its magnitude) without failing the table; the
report's .json holds the same figures, and the worst pair of each row is read back from it (or
from the .md when there is no .json)."""
import copy
import json
from pathlib import Path

import pytest

import synthcell
from scrim import pairs, spec as spec_mod

CASES = Path(__file__).parent / "cases" / "pairs"

SPEC = spec_mod.validate({
    "cell": "flowtest_cell",
    "conditions": {"corners": ["tt", "ss"], "vdd": [1.62, 1.98], "temp": [-20, 85]},
    "rows": {
        "settle": {"specification": "within 2 mV", "limit": 2e-3, "bound": "max", "unit": "V",
                   "target": 1e-3, "target_reason": "synthetic: half the limit"},
        "ped": {"specification": "< 3 mV", "limit": 3e-3, "bound": "max", "unit": "V", "signed": True,
                "target": 2.5e-3, "target_reason": "synthetic: 0.5 mV under the limit"},
        "snr": {"specification": ">= 50 dB", "limit": 50.0, "bound": "min", "unit": "dB",
                "target": 56.0, "target_reason": "synthetic: 6 dB above the limit"},
        "current": {"specification": "< 5 uA", "limit": 5e-6, "bound": "max", "unit": "A",
                    "variables": ["i_avg", "i_inv"]},
        "area": {"specification": "< 1200 um2", "limit": 1200.0, "bound": "max", "unit": "um2"},
    },
    "corner_pairs": {
        "nominal": {"cap": "cap_nom", "rc": "nom", "points": "all", "why": "synthetic nominal"},
        "pair_a": {"cap": "cap_low", "rc": "hrhc", "points": "extremes", "why": "synthetic a"},
        "pair_b": {"cap": "cap_high", "rc": "lrlc", "points": "extremes", "why": "synthetic b"},
    },
}, "synthetic spec")


def _bench(variables, **conditions):
    return {"tool": {"ngspice": {"template": "tb.sch", "variables": list(variables)}},
            "spec": {v: {"maximum": {"value": "any"}} for v in variables}, "conditions": conditions}


# a datasheet as the flow writes one: two simulation benches, a Monte Carlo (seed condition) that
# measures ped again, and area by CACE's magic_area (a tool that is not a simulation bench)
PARAMS = {
    "tr": _bench(["settle", "ped", "i_inv", "ron_max"]),
    "fft": _bench(["snr", "i_avg", "i_inv"]),
    "mc": _bench(["ped", "i_inv"], seed={"enumerate": [1, 2, 3]}),
    "area": {"tool": "magic_area", "spec": {"area": {"maximum": {"value": 1200.0}}}},
}
ROWS = pairs.pair_rows(SPEC, params=PARAMS)
PAIRS = list(SPEC["corner_pairs"])
# inside every limit and target
GOOD = {"settle": 0.8e-3, "ped": -2.0e-3, "snr": 58.0, "current": 1e-6}


def complete():
    return {n: {r: (GOOD[r] * (1 + 0.01 * k), f"[{n}] {r}: corner=tt") for r in ROWS}
            for k, n in enumerate(PAIRS)}


def test_exempt_rows_are_those_of_the_parameters_the_pairs_leave_out():
    assert pairs.exempt_rows(SPEC, PARAMS) == ["area"]
    assert ROWS == ["settle", "ped", "snr", "current"]
    # ped is measured by the Monte Carlo too, but also by a bench the pairs run: required
    assert "ped" in ROWS
    # a row measured only by a parameter the pairs leave out is exempt; a row nothing measures
    # is not (it is missing everywhere)
    only_mc = copy.deepcopy(PARAMS)
    only_mc["tr"]["tool"]["ngspice"]["variables"].remove("ped")
    assert pairs.exempt_rows(SPEC, only_mc) == ["ped", "area"]
    nothing = copy.deepcopy(PARAMS)
    nothing["tr"]["tool"]["ngspice"]["variables"].remove("settle")
    assert "settle" in pairs.pair_rows(SPEC, params=nothing)


def test_the_pairs_run_every_parameter_but_those_left_out():
    assert [p for p in PARAMS if not pairs.leaves_out(PARAMS[p])] == ["tr", "fft"]


def test_complete_tables_pass():
    text, ok, worst = pairs.table(SPEC, complete(), rows=ROWS)
    assert ok, text
    assert not any("MISSING" in ln for ln in text)
    assert set(worst) == set(ROWS)
    for r in ROWS:         # the values grow pair by pair: the last is the worst but for the min row
        assert worst[r][2] == ("nominal" if r == "snr" else "pair_b"), (r, worst[r])


@pytest.mark.parametrize("row", ROWS)
@pytest.mark.parametrize("pair", PAIRS)
def test_a_row_missing_at_one_pair_fails_the_table_naming_both(row, pair):
    per = complete()
    del per[pair][row]
    text, ok, worst = pairs.table(SPEC, per, rows=ROWS)
    assert not ok
    miss = [ln for ln in text if ln.startswith("MISSING")]
    assert miss == [f"MISSING: row {row} not measured at pair {pair} (the table fails)"], text
    assert worst[row][2] != pair                  # the others still give the worst
    line = next(ln for ln in text if ln.split()[0] == row)
    assert line.split()[1 + PAIRS.index(pair)] == "-", line


def test_a_row_no_pair_measured_fails_with_a_line_per_pair():
    per = complete()
    for n in PAIRS:
        del per[n]["snr"]
    text, ok, worst = pairs.table(SPEC, per, rows=ROWS)
    assert not ok and "snr" not in worst
    assert [ln for ln in text if ln.startswith("MISSING")] == \
        [f"MISSING: row snr not measured at pair {n} (the table fails)" for n in PAIRS]
    assert "MISSING" in next(ln for ln in text if ln.split()[0] == "snr")


def test_an_exempt_row_measured_at_one_pair_only_does_not_fail():
    per = complete()
    per["nominal"]["area"] = (1053.0, "[nominal] magic_area")
    text, ok, worst = pairs.table(SPEC, per, rows=ROWS)
    assert ok, text
    assert worst["area"][2] == "nominal"


def _line(text, row):
    return next(ln for ln in text if ln.split()[0] == row).split()


def test_the_target_stands_beside_the_limit_and_a_missed_one_does_not_fail():
    text, ok, _ = pairs.table(SPEC, complete(), rows=ROWS)
    assert text[0].split()[-4:] == ["limit", "target", "result", "target"]
    for r in ROWS:
        lim, target, _, _ = spec_mod.limits(SPEC)[r]
        tok = _line(text, r)
        assert float(tok[-4]) == float(f"{lim:.4g}")
        assert tok[-3] == ("-" if target is None else f"{target:.4g}")
        assert tok[-2] == "PASS" and tok[-1] == ("-" if target is None else "met"), tok


@pytest.mark.parametrize("row,inside,past", [
    ("settle", 1e-3 * (1 - 1e-6), 1e-3 * (1 + 1e-6)),
    ("snr", 56.0 * (1 + 1e-6), 56.0 * (1 - 1e-6)),
    ("ped", -2.5e-3 * (1 - 1e-6), -2.5e-3 * (1 + 1e-6)),      # signed: on its magnitude
    ("ped", 2.5e-3 * (1 - 1e-6), 2.5e-3 * (1 + 1e-6)),
])
def test_a_worst_just_past_its_target_is_missed_just_inside_is_met(row, inside, past):
    for v, want in ((inside, "met"), (past, "MISSED")):
        per = complete()
        per["pair_a"][row] = (v, "[pair_a] planted")
        text, ok, worst = pairs.table(SPEC, per, rows=ROWS)
        assert ok, text                               # a target never fails the table
        assert worst[row][2] == "pair_a"
        assert _line(text, row)[-1] == want, (row, v, text)


@pytest.mark.parametrize("row,inside,past", [
    ("settle", 2e-3 * (1 - 1e-6), 2e-3 * (1 + 1e-6)),
    ("snr", 50.0 * (1 + 1e-6), 50.0 * (1 - 1e-6)),
    ("ped", -3e-3 * (1 - 1e-6), -3e-3 * (1 + 1e-6)),
])
def test_a_worst_just_past_its_limit_fails_just_inside_passes(row, inside, past):
    for v, want in ((inside, True), (past, False)):
        per = complete()
        per["pair_b"][row] = (v, "[pair_b] planted")
        text, ok, _ = pairs.table(SPEC, per, rows=ROWS)
        assert ok is want, (row, v, text)
        assert _line(text, row)[-2] == ("PASS" if want else "FAIL")


def test_report_holds_every_pair_the_worst_and_the_monte_carlo():
    per = complete()
    _, _, worst = pairs.table(SPEC, per, rows=ROWS)
    st = {"n": 3, "mean": -2.6e-3, "sigma": 1.7e-5, "worst": -2.67e-3, "limit": 3e-3, "pass": True,
          "values": [1, 2, 3], "row": "ped"}
    d = json.loads(json.dumps(pairs.report(per, worst, ("pair_a", st))))
    assert d["pairs"] == {n: {r: list(v) for r, v in m.items()} for n, m in per.items()}
    assert d["worst"] == {r: list(w) for r, w in worst.items()}
    assert d["mc"] == {"pair": "pair_a", "row": "ped", "n": 3, "mean": -2.6e-3, "sigma": 1.7e-5, "worst": -2.67e-3}
    assert pairs.report(per, worst)["mc"] is None


def test_document_writes_the_json_beside_the_md_and_reads_back(tmp_path):
    cell = synthcell.make(tmp_path)
    cell.docs.mkdir()
    per = complete()
    lines, ok, worst = pairs.table(SPEC, per, rows=ROWS)
    for short in (False, True):
        doc = pairs.document(cell, SPEC, lines, ok, {}, None, short, None, pairs.report(per, worst))
        assert doc.name == ("datasheet_pairs_short.md" if short else "datasheet_pairs.md")
        assert json.loads(doc.with_suffix(".json").read_text())["worst"]["settle"][2] == "pair_b"
        named = pairs.named_worst(doc)
        assert named == {r: w[2] for r, w in worst.items()}
        doc.with_suffix(".json").unlink()         # the .md alone names the same pairs
        assert pairs.named_worst(doc) == named


def test_named_worst_reads_the_md_block_when_there_is_no_json():
    assert pairs.named_worst(CASES / "md_only" / "datasheet_pairs.md") == \
        {"settle": "pair_a", "ped": "pair_b", "current": "nominal"}


def test_named_worst_prefers_the_json():
    assert pairs.named_worst(CASES / "with_json" / "datasheet_pairs.md") == \
        {"settle": "pair_b", "ped": "pair_c"}
