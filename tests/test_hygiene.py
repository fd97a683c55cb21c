"""Project hygiene every run keeps: nothing skipped, one ngspice thread per run, no result that
depends on seconds (no wall-clock limit, no sleep-based poll), generated files ignored, one clear
line for a missing kit or tool and for a malformed spec row, the project's own words (a limit is
the specification's), and the reference documents copied verbatim under their readable names."""
import ast
import copy
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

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


# ---------------------------------------------------------------- the project's files
EXCLUDED = ("docs/refs/", "tests/fixtures/")          # copies of others' text, taken verbatim


def tracked_files():
    """Every file git tracks in the project (relative paths), less EXCLUDED; one clear failure
    when git cannot list them."""
    r = subprocess.run(["git", "-C", str(paths.ROOT), "ls-files", "-z"], capture_output=True, text=True)
    if r.returncode != 0:
        pytest.fail(f"git ls-files failed in {paths.ROOT}: {r.stderr.strip()}", pytrace=False)
    return [f for f in r.stdout.split("\0") if f and not f.startswith(EXCLUDED)
            and (paths.ROOT / f).is_file()]


def _text(path):
    """The file's text, None for a binary file (a NUL byte)."""
    data = Path(path).read_bytes()
    return None if b"\0" in data else data.decode("utf-8", errors="replace")


# ---------------------------------------------------------------- no result depends on seconds
SLEEP_CASES = TESTS / "cases" / "hygiene" / "sleep_poll"   # planted polls: left out of the scan
LOOPS = (ast.For, ast.AsyncFor, ast.While, ast.ListComp, ast.SetComp, ast.DictComp, ast.GeneratorExp)
# a poll count (N_POLLS, MAX_LOOKS, tries) and a time between looks (POLL_S, SLEEP_S, RETRY_DELAY)
COUNT_RE = re.compile(r"(polls|tries|attempts|looks|rounds)$|^(n|num|max)_?(poll|look|tr|attempt|round)")
INTERVAL_RE = re.compile(r"(^|_)(sleep|poll|interval|delay|pause|wait)(_(s|ms|sec|seconds))?$")
# a shell loop's body (from its `do` to its `done`), and a command at a command's place in it
SHELL_LOOP_RE = re.compile(r"\b(while|until|for)\b[^\n]*?(;|\n)\s*(?P<body>do\b.*?)\bdone\b", re.S)
COMMAND_AT = r"(^|[;&|(]|\bdo\b|\bthen\b|\belse\b)[ \t]*"
SHELL_SLEEP_RE = re.compile(COMMAND_AT + r"(?P<cmd>sleep)[ \t]+\S", re.M)
SHELL_TIMEOUT_RE = re.compile(COMMAND_AT + r"(?P<cmd>timeout)[ \t]+\S", re.M)


SUBPROCESS = ("run", "call", "check_call", "check_output", "Popen", "system", "popen")


def _sleep_call(n):
    """A call that sleeps: sleep(...), time.sleep(...), asyncio.sleep(...), or a `sleep` command
    handed to subprocess or os.system."""
    if not isinstance(n, ast.Call):
        return False
    f = n.func
    name = f.id if isinstance(f, ast.Name) else f.attr if isinstance(f, ast.Attribute) else None
    if name == "sleep":
        return True
    if name not in SUBPROCESS:
        return False
    first = n.args[0] if n.args else None
    if isinstance(first, (ast.List, ast.Tuple)) and first.elts:
        first = first.elts[0]
    return isinstance(first, ast.Constant) and isinstance(first.value, str) and \
        re.match(r"\s*sleep(\s|$)", first.value) is not None


def _names(node):
    return [(x.id if isinstance(x, ast.Name) else x.attr).lower() for x in ast.walk(node)
            if isinstance(x, (ast.Name, ast.Attribute))]


def _count_times_interval(n):
    if not (isinstance(n, ast.BinOp) and isinstance(n.op, ast.Mult)):
        return False
    a, b = _names(n.left), _names(n.right)
    count = lambda side: any(COUNT_RE.search(x) for x in side)
    interval = lambda side: any(INTERVAL_RE.search(x) for x in side)
    return (count(a) and interval(b)) or (count(b) and interval(a))


def _line(text, pos):
    return text.count("\n", 0, pos) + 1


def shell_polls(text):
    """Lines of a shell text where a loop sleeps between looks."""
    out = set()
    for loop in SHELL_LOOP_RE.finditer(text):
        body = loop["body"]
        out |= {_line(text, loop.start("body") + m.start("cmd")) for m in SHELL_SLEEP_RE.finditer(body)}
    return sorted(out)


def python_polls(text):
    """{line: what} of sleep-based polls in Python source: a sleep inside a loop (for, while,
    comprehension), a poll count multiplied by a time between looks, a shell loop that sleeps in
    a string handed to a shell."""
    tree = ast.parse(text)
    out = {}
    for loop in ast.walk(tree):
        if isinstance(loop, LOOPS):
            for n in ast.walk(loop):
                if _sleep_call(n):
                    out[n.lineno] = "sleep inside a loop"
    for n in ast.walk(tree):
        if _count_times_interval(n):
            out[n.lineno] = "a poll count multiplied by a sleep"
        if isinstance(n, ast.Constant) and isinstance(n.value, str) and "sleep" in n.value:
            for k in shell_polls(n.value):
                out[n.lineno + k - 1] = "a shell loop that sleeps"
    return out


def _is_shell(rel, text):
    name = Path(rel).name
    shebang = text.split("\n", 1)[0] if text.startswith("#!") else ""
    return name == "Makefile" or name.endswith((".sh", ".mk")) or "sh" in shebang


def wall_clock_hits(files, root=paths.ROOT):
    """["file:line: what"] over the files (paths relative to root): a subprocess timeout, a
    `timeout` command, or a sleep-based poll (Python: parsed; Makefiles and shell scripts: their
    loops)."""
    out = []
    for rel in files:
        text = _text(root / rel)
        if text is None:
            continue
        if rel.endswith(".py"):
            hits = python_polls(text)
            for i, line in enumerate(text.splitlines(), 1):
                if re.search(r"\btimeout\s*=", line):
                    hits[i] = "a timeout"
        elif _is_shell(rel, text):
            hits = {k: "a shell loop that sleeps" for k in shell_polls(text)}
            hits.update({_line(text, m.start("cmd")): "a timeout command" for m in SHELL_TIMEOUT_RE.finditer(text)})
        else:
            continue
        out += [f"{rel}:{k}: {v}" for k, v in sorted(hits.items())]
    return out


def test_no_wall_clock_limit_and_no_sleep_poll_in_the_project():
    """Results never depend on seconds: no subprocess timeout, no `timeout` command and no
    sleep-based poll in any tracked Python file, Makefile or shell script (the planted polls of
    tests/cases/hygiene/sleep_poll/ aside); a wait is for an event or a count, never for time."""
    planted = SLEEP_CASES.relative_to(paths.ROOT).as_posix() + "/"
    files = [f for f in tracked_files() if not f.startswith(planted)]
    assert any(f.endswith(".py") for f in files) and "Makefile" in files
    hits = wall_clock_hits(files)
    assert hits == [], "\n".join(hits)


def _planted_line(p):
    return int(re.search(r"sleep poll at line (\d+)", p.read_text())[1])


FOUND = sorted(p.name for p in (SLEEP_CASES / "found").iterdir())
CLEAN = sorted(p.name for p in (SLEEP_CASES / "clean").iterdir())


def test_planted_sleep_polls_exist():
    assert {"loop_sleep.py", "while_sleep.py", "count_times_sleep.py", "poll.sh"} <= set(FOUND)
    assert {"plain_loop.py", "plain_loop.sh"} <= set(CLEAN)


@pytest.mark.parametrize("name", FOUND)
def test_planted_sleep_poll_is_found_among_plain_loops(name):
    """One planted poll among the plain loops: it alone is named, at its line."""
    files = [f"found/{name}"] + [f"clean/{c}" for c in CLEAN]
    hits = wall_clock_hits(files, SLEEP_CASES)
    assert [h.split(":")[:2] for h in hits] == [[f"found/{name}", str(_planted_line(SLEEP_CASES / "found" / name))]], hits


def test_plain_loops_are_not_sleep_polls():
    assert wall_clock_hits([f"clean/{c}" for c in CLEAN], SLEEP_CASES) == []


# the planted forms are written from parts, so that this file's own scan does not see them
SL, TO = "sl" + "eep", "time" + "out"


@pytest.mark.parametrize("text,found", [
    (f"import subprocess\nsubprocess.run(['ngspice'], {TO}=60)\n", True),
    ("import subprocess\nsubprocess.run(['ngspice'])\n", False),
    (f"import os\nfor k in range(3):\n    os.system('{SL} 1')\n", True),
    (f"import subprocess\nfor k in range(3):\n    subprocess.run(['{SL}', '1'])\n", True),
    (f"import subprocess\nsubprocess.run('while true; do {SL} 1; done', shell=True)\n", True),
    (f"for v in ('{SL}', 'track'):\n    print(v.startswith('{SL}'), dict({SL}=1))\n", False),
    ("n = [x * 2 for x in range(3)]\nwait_s = 0.5\n", False),
    (f"import asyncio\nasync def f(q):\n    while q.empty():\n        await asyncio.{SL}(0.1)\n", True),
    ("tries = 3\ndelay = 1.0\nbudget = delay * tries\n", True),
    ("n_cycles = 3\nsleep_power = 1e-9\nenergy = n_cycles * sleep_power\n", False),
])
def test_wall_clock_forms(tmp_path, text, found):
    (tmp_path / "m.py").write_text(text)
    assert bool(wall_clock_hits(["m.py"], tmp_path)) is found, text


@pytest.mark.parametrize("text,found", [
    (f"until [ -e f ]; do {SL} 2; done\n", True),
    (f"for i in 1 2 3; do\n  test -e f && break\n  {SL} 1\ndone\n", True),
    (f"for i in 1 2 3; do echo $i; done\n{SL} 1\n", False),      # after the loop: no poll
    (f"for f in build/*/{SL}.json; do echo $f; done\n", False),    # the sleep bench's file
    (f"run:\n\t{TO} 60 ngspice -b x.cir\n", True),
    ("run:\n\tngspice -b x.cir\n", False),
])
def test_wall_clock_forms_in_a_makefile(tmp_path, text, found):
    (tmp_path / "Makefile").write_text(text)
    assert bool(wall_clock_hits(["Makefile"], tmp_path)) is found, text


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
    # the table's earlier form, which let a limit differ from the specification's figure
    "revised_figure_field": ("pedestal", lambda r: r.update(brief_limit=r["limit"]), "field 'brief_limit'"),
    "status_revised": ("stress", lambda r: r.update(status="revised"), "field 'status'"),
    # a target is tighter than the limit: exactly at the limit is not (max and min rows)
    "target_at_limit_max": ("pedestal", lambda r: r.update(target=r["limit"]), "not tighter than the limit"),
    "target_at_limit_min": ("sfdr", lambda r: r.update(target=r["limit"]), "not tighter than the limit"),
    "target_past_limit": ("settling", lambda r: r.update(target=r["limit"] * 1.5), "not tighter than the limit"),
    "target_without_reason": ("supply_current", lambda r: r.pop("target_reason"), "without its target_reason"),
    "resolution_without_reason": ("stress", lambda r: r.pop("resolution_reason"), "without its resolution_reason"),
    "project_row_without_reason": ("feedthrough", lambda r: r.pop("reason"), "project row without its written reason"),
    "no_specification_wording": ("noise", lambda r: r.pop("specification"), "no specification"),
    "empty_specification_wording": ("area", lambda r: r.update(specification=" "), "no specification"),
}


def test_malformed_cases_plant_what_they_name():
    """Each planted edit changes its row (a case that plants nothing could never fail)."""
    for key, (row, edit, _) in MALFORMED.items():
        assert _planted(row, edit)["rows"][row] != _planted(row, lambda r: None)["rows"][row], key


@pytest.mark.parametrize("key", sorted(MALFORMED))
def test_malformed_spec_row_is_one_line_naming_cell_and_row(tmp_path, key):
    row, edit, words = MALFORMED[key]
    f = tmp_path / "spec.yaml"
    f.write_text(yaml.safe_dump(_planted(row, edit), sort_keys=False))
    p = _module("scrim.spec", dict(os.environ), str(f))
    lines = p.stderr.strip().splitlines()
    assert p.returncode == 2 and len(lines) == 1 and "Traceback" not in p.stderr, p.stderr
    assert "cell th_boot" in lines[0] and f"row {row}" in lines[0] and words in lines[0], lines


@pytest.mark.parametrize("row,target", [
    ("pedestal", lambda lim: lim * (1 - 1e-9)),      # max row: a hair under the limit
    ("sfdr", lambda lim: lim * (1 + 1e-9)),          # min row: a hair over the limit
    ("droop", lambda lim: lim * (1 - 1e-9)),         # a row without a target until now
])
def test_target_a_hair_inside_the_limit_with_its_reason_is_accepted(tmp_path, row, target):
    s = _planted(row, lambda r: r.update(target=target(r["limit"]), target_reason="planted"))
    assert spec.validate(s)
    f = tmp_path / "spec.yaml"
    f.write_text(yaml.safe_dump(s, sort_keys=False))
    assert _module("scrim.spec", dict(os.environ), str(f)).returncode == 0


def test_committed_spec_is_well_formed():
    assert _module("scrim.spec", dict(os.environ)).returncode == 0


# ---------------------------------------------------------------- the project's own words
# A limit is the specification's and the project speaks for itself: none of these words, whole,
# in any case, in a tracked file (written from parts so that this file does not name them).
WORDS = ("bri" + "ef", "help" + "ers?", "rev" + "iew(s|ers?)?")
WORD_RE = re.compile(r"\b(" + "|".join(WORDS) + r")\b", re.I)


def word_hits(files, root=paths.ROOT):
    """["file:line: text"] of every line naming one of WORDS."""
    out = []
    for rel in files:
        text = _text(root / rel)
        if text is None:
            continue
        out += [f"{rel}:{i}: {line.strip()[:120]}" for i, line in enumerate(text.splitlines(), 1)
                if WORD_RE.search(line)]
    return out


def test_no_project_file_uses_the_words_it_must_not():
    files = tracked_files()
    assert "README.md" in files and "tests/test_hygiene.py" in files
    hits = word_hits(files)
    assert hits == [], "\n".join(hits)


def test_word_check_names_the_one_planted_file_and_line(tmp_path):
    """Each word form planted in one file among clean ones: that file and line alone are named;
    longer words that contain them and names joined by an underscore are not hits."""
    clean = {"a.md": "The specification's limit, briefly put; the reviewed layout.\n",
             "b.py": "FIELDS = ('x_limit', 'rev_a')\nhelp = 'helpful'\n",
             "c.yaml": "row:\n  specification: within 2 mV\n"}
    for name, body in clean.items():
        (tmp_path / name).write_text(body)
    assert word_hits(sorted(clean), tmp_path) == []
    forms = ["bri" + "ef", "BRI" + "EF", "Help" + "er", "help" + "ers", "Rev" + "iew", "rev" + "iews",
             "rev" + "iewer", "rev" + "iewers"]
    for k, word in enumerate(forms):
        (tmp_path / "d.txt").write_text(f"first line\nas the {word} says.\n")
        hits = word_hits(sorted(clean) + ["d.txt"], tmp_path)
        assert [h.split(":")[:2] for h in hits] == [["d.txt", "2"]], (word, hits)
    (tmp_path / "e.bin").write_bytes(b"\0" + forms[0].encode())          # binary: not read
    assert word_hits(["e.bin"], tmp_path) == []


# ---------------------------------------------------------------- the reference documents
SHARED_REFS = paths.ROOT.parent / "shared" / "refs"        # the Makefile's REFS (../shared/refs)
DOCS_REFS = paths.ROOT / "docs" / "refs"
NUMBERED = re.compile(r"^\d{3}_.*\.txt$")                 # a numbered copy: 000_<hex>.txt
# planted numbered names, written from parts (the citation check below would see them)
NUMBERED_A, NUMBERED_B = "000_" + "03adc2d4630bed10.txt", "001_" + "b8356796394aa0e7.txt"
# a paper cited by its file: a numbered copy's name, or (in prose) a bracketed number
NUMBERED_NAME_RE = re.compile(r"\b\d{3}_[0-9a-f]{8,}\.txt\b")
BRACKET_CITE_RE = re.compile(r"\[\d+\]")
PROSE = (".md", ".yaml", ".yml", ".txt")


def refs_problems(src, dst):
    """What keeps dst from holding exactly the readable files of src (every file but a numbered
    copy, INDEX.md included), byte for byte, with no numbered copy."""
    want = {p.name for p in src.iterdir() if p.is_file() and not NUMBERED.match(p.name)}
    have = {p.name for p in dst.iterdir() if p.is_file()} if dst.is_dir() else set()
    out = [f"{n}: a numbered copy" for n in sorted(have) if NUMBERED.match(n)]
    out += [f"{n}: missing" for n in sorted(want - have)]
    out += [f"{n}: not a readable file of {src}" for n in sorted(have - want) if not NUMBERED.match(n)]
    out += [f"{n}: differs from {src / n}" for n in sorted(want & have)
            if (src / n).read_bytes() != (dst / n).read_bytes()]
    return out


def _shared_refs():
    if not SHARED_REFS.is_dir():
        pytest.fail(f"{SHARED_REFS} not found: the reference documents stand in ../shared/refs beside "
                    "the clone, and docs/refs is checked against them", pytrace=False)
    return SHARED_REFS


def test_docs_refs_holds_exactly_the_readable_reference_documents():
    src = _shared_refs()
    assert (src / "INDEX.md").is_file() and any(p.suffix == ".txt" for p in src.iterdir())
    problems = refs_problems(src, DOCS_REFS)
    assert problems == [], "docs/refs (make refs): " + "; ".join(problems)


def _refs_pair(tmp_path):
    src, dst = tmp_path / "src", tmp_path / "dst"
    src.mkdir()
    dst.mkdir()
    files = {"INDEX.md": b"# index\n", "paper-a.txt": b"A title\n\xce\xbcm text\n", "paper-b.txt": b"B title\n",
             NUMBERED_A: b"A title\n\xce\xbcm text\n"}
    for n, b in files.items():
        (src / n).write_bytes(b)
        if not NUMBERED.match(n):
            (dst / n).write_bytes(b)
    return src, dst


@pytest.mark.parametrize("plant,named", [
    (lambda d: None, None),
    (lambda d: (d / "paper-b.txt").write_bytes(b"B title \n"), "paper-b.txt: differs"),
    (lambda d: (d / "INDEX.md").write_bytes(b"# index\r\n"), "INDEX.md: differs"),
    (lambda d: (d / "paper-a.txt").unlink(), "paper-a.txt: missing"),
    (lambda d: (d / NUMBERED_B).write_bytes(b"B title\n"), f"{NUMBERED_B}: a numbered"),
    (lambda d: (d / "old-name.txt").write_bytes(b"B title\n"), "old-name.txt: not a readable file"),
])
def test_refs_check_names_the_one_planted_difference(tmp_path, plant, named):
    src, dst = _refs_pair(tmp_path)
    plant(dst)
    problems = refs_problems(src, dst)
    assert problems == ([] if named is None else problems[:1]) and len(problems) == (named is not None), problems
    assert named is None or problems[0].startswith(named), problems


def test_make_refs_copies_the_readable_files_and_drops_numbered_copies(tmp_path):
    """The Makefile's refs target, run on a planted ../shared/refs and a docs/refs holding a
    numbered copy and a stale file: afterwards docs/refs is exactly the readable files."""
    src, _ = _refs_pair(tmp_path)
    work = tmp_path / "clone"
    (work / "docs" / "refs").mkdir(parents=True)
    (work / "docs" / "refs" / NUMBERED_A).write_bytes(b"old\n")
    (work / "docs" / "refs" / "stale.txt").write_bytes(b"old\n")
    r = subprocess.run(["make", "-s", "-f", str(paths.ROOT / "Makefile"), "-C", str(work), "refs",
                        f"REFS={src}"], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert refs_problems(src, work / "docs" / "refs") == []
    assert sorted(p.name for p in (work / "docs" / "refs").iterdir()) == ["INDEX.md", "paper-a.txt", "paper-b.txt"]


def citation_hits(files, ref_names, root=paths.ROOT):
    """["file:line: text"] where a file cites a reference document by its file: a numbered
    copy's name or a readable file's name anywhere, a bracketed number ([1]) in prose files. A
    paper is cited by its title and section (docs/refs/INDEX.md)."""
    out = []
    for rel in files:
        text = _text(root / rel)
        if text is None:
            continue
        for i, line in enumerate(text.splitlines(), 1):
            if (NUMBERED_NAME_RE.search(line) or any(n in line for n in ref_names)
                    or (rel.endswith(PROSE) and BRACKET_CITE_RE.search(line))):
                out.append(f"{rel}:{i}: {line.strip()[:120]}")
    return out


def _ref_names():
    return sorted(p.name for p in DOCS_REFS.iterdir() if p.suffix == ".txt")


def test_papers_are_cited_by_title_and_section_never_by_file():
    names = _ref_names()
    assert names, "docs/refs holds no reference document (make refs)"
    hits = citation_hits(tracked_files(), names)
    assert hits == [], "\n".join(hits)


def test_citation_check_names_the_one_planted_file(tmp_path):
    """A citation by file name or number planted in one file among files citing by title: that
    file and line alone are named."""
    names = ["paper-a.txt", "paper-b.txt"]
    clean = {"a.md": "The receiver (the 9.8 GHz crystal-less UWB transceiver paper, Section II-B).\n",
             "b.py": "x = rows[1]\n",                       # indexing in code is no citation
             "c.yaml": "target: 'the loop filter (the 250 kpps pulse-based transceiver paper, Section III-C)'\n"}
    for name, body in clean.items():
        (tmp_path / name).write_text(body)
    assert citation_hits(sorted(clean), names, tmp_path) == []
    for cite in (f"docs/refs/{names[1]}", NUMBERED_B, "[2]", "Section II-B of [1]"):
        (tmp_path / "d.md").write_text(f"first line\nthe comparator ({cite}).\n")
        hits = citation_hits(sorted(clean) + ["d.md"], names, tmp_path)
        assert [h.split(":")[:2] for h in hits] == [["d.md", "2"]], (cite, hits)
