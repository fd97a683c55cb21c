"""The one list of unmet figures (docs/unmet.yaml): well formed, printed by `make unmet` and at the
end of CI, and no release while it holds a row."""
import os
import subprocess
import sys

import pytest
import yaml

from scrim import cells, paths, release, unmet


def _module(mod, *args):
    return subprocess.run([sys.executable, "-m", mod, *args], cwd=paths.ROOT, env=dict(os.environ),
                          capture_output=True, text=True)


def test_committed_list_is_well_formed_and_names_known_cells_or_next_ones():
    rows = unmet.load()
    assert rows, "the list starts with what is known to be unmet"
    for r in rows:
        assert all(str(r[f]).strip() for f in unmet.FIELDS), r


def test_a_cell_not_on_the_shelf_is_listed_as_such():
    """A row for a cell with no folder under cells/ can only be the cell itself."""
    shelf = set(release.cells())
    for r in unmet.load():
        assert r["cell"] in shelf or r["row"] == "cell", r


def test_make_unmet_prints_every_row():
    p = subprocess.run(["make", "-s", "unmet"], cwd=paths.ROOT, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    for r in unmet.load():
        assert r["row"] in p.stdout and r["cell"] in p.stdout


@pytest.mark.parametrize("field", unmet.FIELDS)
def test_entry_missing_a_field_is_one_line(tmp_path, field):
    rows = unmet.load()
    rows[0] = {k: v for k, v in rows[0].items() if k != field}
    f = tmp_path / "unmet.yaml"
    f.write_text(yaml.safe_dump({"unmet": rows}))
    p = _module("scrim.unmet", "--file", str(f))
    assert p.returncode == 2 and len(p.stderr.strip().splitlines()) == 1 and field in p.stderr, p.stderr


def test_release_refuses_one_line_per_row():
    p = _module("scrim.release")
    rows = unmet.load()
    lines = p.stderr.strip().splitlines()
    assert p.returncode == 1 and len(lines) == len(rows), p.stderr
    assert all(line.startswith("release refused:") for line in lines)
    assert not (paths.BUILD / "release").exists() or not any((paths.BUILD / "release").iterdir())


def test_release_with_one_row_refuses_and_with_none_packages(tmp_path):
    one = tmp_path / "one.yaml"
    one.write_text(yaml.safe_dump({"unmet": unmet.load()[:1]}))
    out = tmp_path / "release"
    p = _module("scrim.release", "--unmet", str(one), "--out", str(out))
    assert p.returncode == 1 and len(p.stderr.strip().splitlines()) == 1 and not out.exists()
    empty = tmp_path / "empty.yaml"
    empty.write_text("unmet: []\n")
    gds = tmp_path / "gds"
    gds.mkdir()
    for cell in release.cells():
        (gds / f"{cell}.gds").write_bytes(b"planted stand-in: packaging only")
    p = _module("scrim.release", "--unmet", str(empty), "--out", str(out), "--gds-dir", str(gds))
    assert p.returncode == 0, p.stderr
    for cell in release.cells():
        got = {f.relative_to(out / cell).as_posix() for f in (out / cell).rglob("*") if f.is_file()}
        assert {f"{cell}.gds", "spec.yaml", f"cace/{cell}.yaml", f"xschem/{cell}.sym"} <= got, got
        # the datasheets and reports with their plots, from the cell's own docs/
        docs = cells.get(cell).docs
        assert {f"docs/{f.relative_to(docs).as_posix()}" for f in docs.rglob("*") if f.is_file()} <= got
    # and without a GDS it says so in one line
    p = _module("scrim.release", "--unmet", str(empty), "--out", str(out), "--gds-dir", str(tmp_path / "none"))
    assert p.returncode == 2 and "make signoff" in p.stderr


def test_ci_prints_the_list_last():
    """.ci/run prints the list on every exit (an EXIT trap), so it is CI's last output."""
    text = (paths.ROOT / ".ci" / "run").read_text()
    assert "trap" in text and "scrim.unmet" in text
