"""Project hygiene the brief asks of every run: nothing skipped, one ngspice thread per run, no
result that depends on seconds, generated files ignored, one clear line for a missing kit or tool
and for a malformed spec row."""
import copy
import os
import re
import shutil
import subprocess
import sys

import pytest
import yaml

from scrim import cells, env, paths, spec, spice

TESTS = paths.ROOT / "tests"
# a marker or call that skips or expects failure (the pattern does not match its own text)
# (the bracketed letters keep this line from matching itself)
SKIP_RE = re.compile(r"pytest\.(mark\.)?(s[k]ip|skipif|x[f]ail)\b|import[o]rskip|unittest\.(s[k]ip|expected[F]ailure)")
MARK = "pytest.mark."         # planted markers are written from parts, for the same reason


def test_no_skip_or_xfail_marker_in_tests():
    hits = [f"{p.relative_to(paths.ROOT)}:{i}" for p in TESTS.rglob("*.py")
            for i, line in enumerate(p.read_text().splitlines(), 1) if SKIP_RE.search(line)]
    assert hits == []


def test_marker_grep_sees_a_planted_skip():
    assert SKIP_RE.search("@" + MARK + "skip(reason='later')")
    assert SKIP_RE.search("@" + MARK + "skipif(True, reason='later')")
    assert SKIP_RE.search("    pytest." + "xfail('flaky')")
    assert not SKIP_RE.search("def test_skipped_rows_fail():")


@pytest.mark.parametrize("body,word", [
    ("def test_b():\n    pytest." + "skip('later')\n", "skipped"),
    ("@" + MARK + "xfail\ndef test_b():\n    assert 0\n", "xfailed"),
    ("@" + MARK + "xfail\ndef test_b():\n    pass\n", "xpassed"),
])
def test_pytest_summary_with_a_skip_fails_the_run(tmp_path, body, word):
    """The project's conftest reads pytest's summary: a run with a skipped, xfailed or xpassed
    test exits non-zero even when every other test passed."""
    shutil.copy(TESTS / "conftest.py", tmp_path / "conftest.py")
    (tmp_path / "test_planted.py").write_text("import pytest\n\ndef test_a():\n    pass\n\n" + body)
    r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", str(tmp_path)],
                       capture_output=True, text=True, cwd=tmp_path,
                       env={**os.environ, "PYTHONPATH": str(paths.ROOT)})
    assert r.returncode != 0, r.stdout
    assert f"1 {word}" in r.stdout and "nothing may be skipped" in r.stdout, r.stdout
    (tmp_path / "test_planted.py").write_text("def test_a():\n    pass\n")
    r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", str(tmp_path)],
                       capture_output=True, text=True, cwd=tmp_path,
                       env={**os.environ, "PYTHONPATH": str(paths.ROOT)})
    assert r.returncode == 0, r.stdout


def test_every_bench_template_runs_one_thread():
    tpl = sorted(p for c in cells.discover().values() for p in c.templates.glob("*.sch"))
    assert tpl
    for p in tpl:
        assert spice.one_thread(p.read_text()), p.name
        assert "num_threads=CACE" not in p.read_text(), p.name


def test_spice_run_refuses_a_deck_without_one_thread(tmp_path):
    deck = "* planted\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="num_threads"):
        spice.run(deck, tmp_path)
    with pytest.raises(spice.SpiceError, match="num_threads"):
        spice.run(deck.replace(".control\n", ".control\nset num_threads=2\n"), tmp_path)
    log = spice.run(deck.replace(".control\n", f".control\n{spice.ONE_THREAD}\n"), tmp_path)
    assert "error" not in log.lower()


def test_no_wall_clock_limit_in_the_flow():
    """Results never depend on seconds: no subprocess timeout anywhere in scrim/ or tests/."""
    hits = [f"{p.relative_to(paths.ROOT)}:{i}" for d in ("scrim", "tests") for p in (paths.ROOT / d).rglob("*.py")
            for i, line in enumerate(p.read_text().splitlines(), 1) if re.search(r"\btimeout\s*=", line)]
    assert hits == []


def test_gitignore_hides_generated_outputs():
    ignored = set((paths.ROOT / ".gitignore").read_text().split())
    assert {"*.spef", "*.def", "*.log", "*.gds", "*.raw", "/build/"} <= ignored


def _module(mod, environ, *args):
    return subprocess.run([sys.executable, "-m", mod, *args], cwd=paths.ROOT, env=environ,
                          capture_output=True, text=True)


def test_unknown_kit_is_one_line_naming_it():
    p = _module("scrim.env", {**os.environ, "PDK": "nokit"})
    lines = p.stderr.strip().splitlines()
    assert p.returncode == 2 and len(lines) == 1, p.stderr
    assert "nokit" in lines[0] and "not found" in lines[0] and "Traceback" not in p.stderr


def test_tool_missing_from_path_is_one_line_naming_it(tmp_path):
    for t in env.TOOLS:
        if t != "netgen":
            os.symlink(shutil.which(t), tmp_path / t)
    p = _module("scrim.env", {**os.environ, "PATH": str(tmp_path)})
    lines = p.stderr.strip().splitlines()
    assert p.returncode == 2 and len(lines) == 1 and "netgen" in lines[0], p.stderr


def _planted(row, edit):
    s = copy.deepcopy(yaml.safe_load(cells.current().spec.read_text()))
    edit(s["rows"][row])
    return s


MALFORMED = {
    "no_limit": ("settling", lambda r: r.pop("limit"), "no limit"),
    "bound_neither": ("sfdr", lambda r: r.update(bound="above"), "neither min nor max"),
    "no_unit": ("noise", lambda r: r.pop("unit"), "no unit"),
    "empty_unit": ("droop", lambda r: r.update(unit=" "), "no unit"),
    "revised_over_2x": ("pedestal", lambda r: r.update(limit=r["brief_limit"] * 2.001, status="revised",
                                                        reason="planted"), "more than 2x"),
    "revised_under_half": ("sfdr", lambda r: r.update(limit=r["brief_limit"] / 2.001, status="revised",
                                                       reason="planted"), "more than 2x"),
    "revised_no_reason": ("settling", lambda r: r.update(limit=r["brief_limit"] * 1.5), "written reason"),
}


@pytest.mark.parametrize("key", sorted(MALFORMED))
def test_malformed_spec_row_is_one_line_naming_cell_and_row(tmp_path, key):
    row, edit, words = MALFORMED[key]
    f = tmp_path / "spec.yaml"
    f.write_text(yaml.safe_dump(_planted(row, edit), sort_keys=False))
    p = _module("scrim.spec", dict(os.environ), str(f))
    lines = p.stderr.strip().splitlines()
    assert p.returncode == 2 and len(lines) == 1 and "Traceback" not in p.stderr, p.stderr
    assert "cell th_boot" in lines[0] and f"row {row}" in lines[0] and words in lines[0], lines


def test_revision_of_exactly_2x_with_reason_is_accepted(tmp_path):
    s = _planted("pedestal", lambda r: r.update(limit=r["brief_limit"] * 2, status="revised", reason="planted"))
    assert spec.validate(s)
    f = tmp_path / "spec.yaml"
    f.write_text(yaml.safe_dump(s, sort_keys=False))
    assert _module("scrim.spec", dict(os.environ), str(f)).returncode == 0


def test_committed_spec_is_well_formed():
    assert _module("scrim.spec", dict(os.environ)).returncode == 0
