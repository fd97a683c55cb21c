"""`make release` (scrim.release) against the unmet list, on the synthetic shelf of
tests/cases/unmet/ (a stand-in GDS per cell in a temporary folder) and on the real one.

Contract:
- Refused, one line per row, while the list holds a row; nothing is packaged.
- A row with a complete out-of-reach record (an analysis, at least three attempts each with what
  was tried and its figure, the best figure) is printed and does not block: with every row so
  recorded the release packages each cell's GDS, spec, views and docs. Two attempts, a third
  attempt without its figure, no analysis, no best figure: refused, one line naming that row.
- Refused too while the list is not the reports' (a miss not listed), one line per problem.
- No GDS: one line naming `make signoff`.
"""
import copy
import os
import shutil
import subprocess
import sys

import pytest
import yaml

from scrim import cells, paths, release, unmet

CASE = paths.ROOT / "tests" / "cases" / "unmet"

RECORD = {"analysis": "the figure is bound by the kit's device at this corner",
          "attempts": [{"tried": "wider switch", "figure": 2.1e-3},
                       {"tried": "larger boost capacitor", "figure": 2.05e-3},
                       {"tried": "dummy switch on the hold node", "figure": "2.02 mV"}],
          "best": 2.02e-3}


def _release(root, *args, out=None, gds=None):
    cmd = [sys.executable, "-m", "scrim.release", "--unmet", str(root / "unmet.yaml"),
           "--shelf", str(root / "shelf.yaml"), "--cells", str(root / "cells"),
           "--out", str(out or root / "release")]
    if gds is not None:
        cmd += ["--gds-dir", str(gds)]
    return subprocess.run(cmd + list(args), cwd=paths.ROOT, env=dict(os.environ), capture_output=True, text=True)


@pytest.fixture
def shelf(tmp_path):
    root = tmp_path / "shelf"
    shutil.copytree(CASE, root, ignore=shutil.ignore_patterns("__pycache__", "*.py", "README.md"))
    gds = tmp_path / "gds"
    gds.mkdir()
    for name in release.cells(root / "cells"):
        (gds / f"{name}.gds").write_bytes(b"planted stand-in: packaging only")
    return root, gds


def rows(root):
    return yaml.safe_load((root / "unmet.yaml").read_text())["unmet"]


def write_rows(root, new):
    (root / "unmet.yaml").write_text(yaml.safe_dump({"unmet": new}, sort_keys=False))


def all_out_of_reach(root, **change):
    """Every row of the list with a complete record; `change` edits the first row's record:
    {attempts: n} keeps the first n attempts, drop=[fields] removes fields, figureless=i removes
    attempt i's figure."""
    new = rows(root)
    for r in new:
        r["out_of_reach"] = copy.deepcopy(RECORD)
    first = new[0]["out_of_reach"]
    if "attempts" in change:
        first["attempts"] = first["attempts"][:change["attempts"]]
    for f in change.get("drop", ()):
        del first[f]
    if "figureless" in change:
        del first["attempts"][change["figureless"]]["figure"]
    write_rows(root, new)
    return new[0]


def test_refused_one_line_per_row_and_nothing_packaged(shelf):
    root, gds = shelf
    p = _release(root, gds=gds)
    lines = p.stderr.strip().splitlines()
    assert p.returncode == 1 and len(lines) == len(rows(root)), p.stderr
    assert all(ln.startswith("release refused:") for ln in lines)
    for r in rows(root):
        assert sum(f" {r['cell']} {r['row']} " in ln for ln in lines) == 1, r["row"]
    assert not (root / "release").exists()


def test_every_row_out_of_reach_releases_and_prints_them(shelf):
    root, gds = shelf
    all_out_of_reach(root)
    p = _release(root, gds=gds)
    assert p.returncode == 0, p.stderr
    printed = [ln for ln in p.stdout.splitlines() if ln.startswith("out of reach:")]
    assert len(printed) == len(rows(root)), p.stdout
    out = root / "release" / "demo"
    got = {f.relative_to(out).as_posix() for f in out.rglob("*") if f.is_file()}
    assert {"demo.gds", "spec.yaml", "xschem/demo.sym"} <= got, got
    docs = root / "cells" / "demo" / "docs"
    assert {f"docs/{f.relative_to(docs).as_posix()}" for f in docs.rglob("*") if f.is_file()} <= got
    # the table marks them, the release check says the same
    table = "\n".join(unmet.table(rows(root)))
    assert table.count("out of reach: does not block the release") == len(rows(root))


@pytest.mark.parametrize("change,words", [
    ({"attempts": 2}, "2 attempts (at least 3)"),
    ({"figureless": 2}, "attempt 3 has no figure"),
    ({"drop": ["analysis"]}, "no analysis"),
    ({"drop": ["best"]}, "no best figure"),
])
def test_an_incomplete_out_of_reach_record_refuses_naming_its_row(shelf, change, words):
    root, gds = shelf
    first = all_out_of_reach(root, **change)
    p = _release(root, gds=gds)
    lines = p.stderr.strip().splitlines()
    assert p.returncode == 1 and len(lines) == 1, p.stderr
    assert f"{first['cell']} {first['row']}" in lines[0] and words in lines[0], lines[0]
    assert not (root / "release").exists()


def test_three_attempts_each_with_its_figure_release(shelf):
    root, gds = shelf
    first = all_out_of_reach(root, attempts=3)
    assert len(first["out_of_reach"]["attempts"]) == 3
    assert _release(root, gds=gds).returncode == 0


def test_a_list_that_is_not_the_reports_refuses(shelf):
    root, gds = shelf
    all_out_of_reach(root)
    write_rows(root, [r for r in rows(root) if r["row"] != "settling"])
    p = _release(root, gds=gds)
    lines = p.stderr.strip().splitlines()
    assert p.returncode == 1 and len(lines) == 1, p.stderr
    assert "unmet list not current" in lines[0] and "demo settling" in lines[0]


def test_no_gds_is_one_line(shelf, tmp_path):
    root, _ = shelf
    all_out_of_reach(root)
    p = _release(root, gds=tmp_path / "none")
    assert p.returncode == 2 and len(p.stderr.strip().splitlines()) == 1 and "make signoff" in p.stderr


def test_a_malformed_list_is_one_line(shelf):
    root, gds = shelf
    new = rows(root)
    new[0]["source"] = "iss" + "ue 18"       # written from parts: the project's files cite none
    write_rows(root, new)
    p = _release(root, gds=gds)
    assert p.returncode == 2 and len(p.stderr.strip().splitlines()) == 1 and "issue number" in p.stderr


def test_the_real_release_refuses_while_a_row_blocks(tmp_path):
    """On the real shelf: one line per problem of the check and per blocking row, and exit 1
    while there is any; with none it goes on to package (here: no GDS, one line, exit 2)."""
    p = subprocess.run([sys.executable, "-m", "scrim.release", "--out", str(tmp_path / "out"),
                        "--gds-dir", str(tmp_path / "none")], cwd=paths.ROOT, capture_output=True, text=True)
    expected = [f"release refused: unmet list not current: {x}" for x in unmet.check()]
    expected += unmet.release_blockers(unmet.load())
    if expected:
        assert p.returncode == 1 and p.stderr.strip().splitlines() == expected, p.stderr
    else:
        assert p.returncode == 2 and "make signoff" in p.stderr, p.stderr
    assert not (tmp_path / "out").exists() or expected == []
    assert cells.names()        # the shelf holds a cell
