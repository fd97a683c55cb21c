"""th_boot's independent cross-check in CI (scrim.crosscheck --short with cells/th_boot/crosscheck.py).

Contract: on the extracted short-form datasheet, every figure is measured again by the cell's own
decks at tt/1.8 V/27 C (unless too small to resolve there) and at the short run's reported worst
point (the figures that the cell plants best_for_worst into also over every point the short run
holds them at). A figure passes at every point unless the unmet list owes it (a row
`crosscheck:<figure>`, with the measured disagreement); an owed figure really fails (no stale
row); every planted error (a factor of 2, a swapped edge, a swapped sign, and the best point
reported as the worst on a max, a min and a signed row) is caught; every figure of the cell's
FIGURES appears in the report, but the one the short datasheet does not hold (the 30-seed Monte
Carlo worst), which the report names; no row's tolerance is half its datasheet figure or more;
the datasheet's pedestal levels are the ones the judged pedestal is compared over."""
import re

import pytest

from scrim import cace_run, cells, crosscheck, runs, unmet

CELL = cells.get("th_boot")
OWED_PREFIX = "crosscheck:"


@pytest.fixture(scope="module")
def result():
    cells.use(CELL.name)
    if runs.latest_complete(cace_run.out_dir(CELL) / "runs" / "short_rcx") is None:
        rc, run_dir, log = cace_run.short(jobs=2, source="rcx")
        assert run_dir, log
    if not any(crosscheck.layout_results(d) for d in (cace_run.out_dir(CELL) / "runs" / "area").glob("RUN_*")):
        cace_run.area()             # the area row's magic_area run, as the spec check makes it
    return crosscheck.check(CELL, jobs=2, short=True)


def owed():
    return {r[len(OWED_PREFIX):] for r in unmet.rows_of(CELL.name) if r.startswith(OWED_PREFIX)}


def test_every_figure_agrees_but_the_owed_ones(result):
    rows, planted, wall, doc = result
    figs = crosscheck.figures_of(CELL)
    absent = {n for n, f in figs.items() if f.unresolved("short")}
    assert absent == {"mc_pedestal_worst"}
    assert {r.figure for r in rows} == set(figs) - absent
    assert {r.kind for r in rows} >= {"tt", "worst", "scan"}
    assert all(f"Not compared in the short form: {figs[n].unresolved('short')}" in doc.read_text() for n in absent)
    failing = {r.figure for r in rows if not r.ok}
    text = "\n".join(crosscheck.table(rows))
    assert failing <= owed(), (sorted(failing - owed()), text)
    assert owed() <= set(figs), sorted(owed() - set(figs))
    for r in rows:          # the guard, whatever the row's verdict
        assert r.datasheet is not None and r.tolerance < abs(r.datasheet) / 2, (r.figure, r.kind, r.point)


def test_the_pedestal_is_compared_over_the_datasheets_levels():
    from cells.th_boot import crosscheck as deck
    cells.use(CELL.name)
    levels = {tuple(round(v, 9) for v in r.detail["per_level"]["vin"]) for r in crosscheck.records(CELL, short=True)
              if r.param.split("_")[0] in ("pedestal", "mc") and "per_level" in r.detail}
    assert levels == {deck.PED_LEVELS}


def test_every_owed_figure_fails_in_the_committed_report():
    """No stale row: each figure the unmet list owes fails in the main job's report (the short
    form may not reach the point where it fails), and a figure that fails there is owed."""
    text = (CELL.docs / "crosscheck.md").read_text()
    failing = set(re.findall(r"^\| (\S+) \| [^|]* \| \w+ \| [^|]* \|[^\n]*\| FAIL \|", text, re.M))
    assert "Result:" in text and failing == owed(), (sorted(failing), sorted(owed()))


def test_every_planted_error_is_caught(result):
    rows, planted, wall, doc = result
    assert [(p["kind"], p["figures"]) for p in planted] == [
        ("factor2", ["pedestal"]), ("swap", ["settling_up", "settling_down"]), ("sign", ["pedestal_1.5"]),
        ("best_for_worst", ["settling"]), ("best_for_worst", ["sfdr"]), ("best_for_worst", ["pedestal"])]
    assert all(p["caught"] is True for p in planted), planted
    text = doc.read_text()
    assert ", 6 of 6 planted errors caught)" in text
    assert all(f"| best_for_worst | {n} | yes |" in text for n in ("settling", "sfdr", "pedestal"))
