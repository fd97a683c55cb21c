"""th_boot's independent cross-check in CI (scrim.crosscheck --short with cells/th_boot/crosscheck.py).

Contract: on the extracted short-form datasheet, every figure is measured again by the cell's own
decks at tt/1.8 V/27 C and at the short run's reported worst point (the figure that the cell
plants best_for_worst into also over its scan of FET corners and corner pairs). A figure passes
at every point unless the unmet list owes it (a row `crosscheck:<figure>`, with the measured
disagreement); an owed figure really fails (no stale row); all four planted errors (a factor of
2, a swapped edge, a swapped sign, the best point reported as the worst) are caught; every
figure of the cell's FIGURES appears in the report."""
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
    return crosscheck.check(CELL, jobs=2, short=True)


def owed():
    return {r[len(OWED_PREFIX):] for r in unmet.rows_of(CELL.name) if r.startswith(OWED_PREFIX)}


def test_every_figure_agrees_but_the_owed_ones(result):
    rows, planted, wall, doc = result
    figs = crosscheck.figures_of(CELL)
    assert {r.figure for r in rows} == set(figs)
    assert {r.kind for r in rows} >= {"tt", "worst", "scan"}
    failing = {r.figure for r in rows if not r.ok}
    text = "\n".join(crosscheck.table(rows))
    assert failing <= owed(), (sorted(failing - owed()), text)
    assert owed() <= set(figs), sorted(owed() - set(figs))


def test_every_owed_figure_fails_in_the_committed_report():
    """No stale row: each figure the unmet list owes fails in the main job's report (the short
    form may not reach the point where it fails), and a figure that fails there is owed."""
    text = (CELL.docs / "crosscheck.md").read_text()
    failing = set(re.findall(r"^\| (\S+) \| [^|]* \| \w+ \| [^|]* \|[^\n]*\| FAIL \|", text, re.M))
    assert "Result:" in text and failing == owed(), (sorted(failing), sorted(owed()))


def test_all_four_planted_errors_are_caught(result):
    rows, planted, wall, doc = result
    assert [p["kind"] for p in planted] == list(crosscheck.PLANT_KINDS)
    assert all(p["caught"] is True for p in planted), planted
    assert doc.is_file() and "best_for_worst" in doc.read_text()
