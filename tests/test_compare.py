"""Schematic against extracted (scrim.compare): a row the spec judges (a spec row, or the Monte
Carlo's mc_<row>) that one table has and the other lacks fails the comparison, one line naming
the row and the table it is missing from; complete tables pass; a row the spec does not judge is
named as not compared and fails nothing."""
import pytest

from scrim import compare, spec as spec_mod

SPEC = spec_mod.validate({
    "cell": "flowtest_cell",
    "conditions": {"corners": ["tt", "ss"], "vdd": [1.62, 1.98], "temp": [-20, 85],
                   "monte_carlo": {"corner": "mc", "vdd": 1.8, "temp": 27, "first_seed": 1, "seeds": 5}},
    "rows": {
        "settle": {"specification": "within 2 mV", "limit": 2e-3, "bound": "max", "unit": "V"},
        "ped": {"specification": "< 3 mV", "limit": 3e-3, "bound": "max", "unit": "V", "signed": True},
        "snr": {"specification": ">= 50 dB", "limit": 50.0, "bound": "min", "unit": "dB"},
        "current": {"specification": "< 5 uA", "limit": 5e-6, "bound": "max", "unit": "A"},
        "area": {"specification": "< 1200 um2", "limit": 1200.0, "bound": "max", "unit": "um2"},
    },
}, "synthetic spec")

SCHEMATIC = {"settle": [0.5e-3, "s"], "ped": [1.0e-3, "s"], "snr": [70.0, "s"], "current": [1e-6, "s"],
             "area": [1000.0, "s"], "mc_ped": [1.1e-3, "s"]}
# shifted, each well under a fifth of the schematic's margin
EXTRACTED = {"settle": [0.6e-3, "e"], "ped": [1.1e-3, "e"], "snr": [68.0, "e"], "current": [1.1e-6, "e"],
             "area": [1000.0, "e"], "mc_ped": [1.2e-3, "e"]}
SIDES = {"schematic": 0, "extracted": 1}
COVERED = list(SCHEMATIC)      # the synthetic cell's rows and its Monte Carlo's mc_ped


def _run(sch, ext, tmp_path, rows=COVERED):
    return compare.lines(sch, ext, SPEC, tmp_path / "no_notes.yaml", rows=rows)


def _missing(text):
    return [ln for ln in text if "MISSING" in ln]


def test_complete_tables_pass(tmp_path):
    text, ok = _run(dict(SCHEMATIC), dict(EXTRACTED), tmp_path)
    assert ok, text
    assert not _missing(text)
    shown = [ln.split()[0] for ln in text[text.index("```") + 2:text.index("```", text.index("```") + 1)]]
    assert shown == ["settle", "ped", "snr", "current", "area", "mc_ped"]


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("row", list(SCHEMATIC))
def test_a_row_missing_from_one_table_fails_naming_the_row_and_the_table(row, side, tmp_path):
    tables = [dict(SCHEMATIC), dict(EXTRACTED)]
    del tables[SIDES[side]][row]
    text, ok = _run(*tables, tmp_path)
    assert not ok
    assert _missing(text) == [f"{row:15s} MISSING from the {side} table (the comparison fails)"], text
    # every other row is still compared
    for other in SCHEMATIC:
        if other != row:
            assert any(ln.split()[:1] == [other] and "MISSING" not in ln for ln in text), (other, text)


@pytest.mark.parametrize("row", COVERED)
def test_a_row_missing_from_both_tables_fails_naming_it_for_each(row, tmp_path):
    """A covered row that neither table has: one line naming both tables, the comparison fails."""
    sch, ext = dict(SCHEMATIC), dict(EXTRACTED)
    del sch[row], ext[row]
    text, ok = _run(sch, ext, tmp_path)
    assert not ok
    assert _missing(text) == [f"{row:15s} MISSING from the schematic and the extracted tables "
                              "(the comparison fails)"], text


def test_the_default_coverage_is_every_spec_row_and_the_cells_monte_carlo_rows():
    """th_boot: its spec rows, then mc_pedestal (its Monte Carlo measures the pedestal)."""
    from scrim import cells
    th = cells.get("th_boot")
    s = spec_mod.load(th.spec)
    assert compare.covered(s, th) == list(s["rows"]) + ["mc_pedestal"]


def test_a_row_the_spec_does_not_judge_is_named_and_not_compared(tmp_path):
    sch, ext = dict(SCHEMATIC), dict(EXTRACTED)
    sch["old_row"] = [2.2, "s"]                 # in one table only, and no spec row
    ext["mc_old_row"] = [2.2, "e"]
    text, ok = _run(sch, ext, tmp_path)
    assert ok, text
    assert not _missing(text)
    assert "Not judged by the spec (not compared): old_row, mc_old_row." in text


def test_judged_rows_are_spec_rows_and_their_monte_carlo():
    assert compare.judged(SPEC, "ped") and compare.judged(SPEC, "mc_ped")
    assert not compare.judged(SPEC, "mc_") and not compare.judged(SPEC, "peak")
    assert not compare.judged(SPEC, "mc_peak")


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("bad", [float("nan"), float("inf"), float("-inf")])
def test_a_figure_that_is_not_finite_on_either_side_fails_the_comparison(side, bad, tmp_path):
    """A NaN or an infinity on one side of one row, the rest finite and inside: the comparison
    fails (a NaN share of the margin flags nothing, so the row's own verdict must)."""
    tables = [dict(SCHEMATIC), dict(EXTRACTED)]
    tables[SIDES[side]]["settle"] = [bad, "x"]
    text, ok = _run(*tables, tmp_path)
    assert not ok, text
    assert _run(dict(SCHEMATIC), dict(EXTRACTED), tmp_path)[1]


def test_a_bisection_probe_that_reads_nan_is_past_the_limit():
    """scrim.cace_run.excess: a figure that is not finite fails by an infinite share; just past
    the limit (max and min rows) is > 0, just inside is <= 0."""
    from scrim import cace_run
    for bad in (float("nan"), float("inf"), float("-inf")):
        assert cace_run.excess(SPEC, "settle", bad) == float("inf")
    assert cace_run.excess(SPEC, "settle", 2e-3 * (1 + 1e-9)) > 0 >= cace_run.excess(SPEC, "settle", 2e-3)
    assert cace_run.excess(SPEC, "snr", 50.0 * (1 - 1e-9)) > 0 >= cace_run.excess(SPEC, "snr", 50.0)
