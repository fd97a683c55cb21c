"""The one list of unmet figures (docs/unmet.yaml) and its check (scrim.unmet).

Contract, on the synthetic shelf of tests/cases/unmet/ (its reports written by the flow's own
report writers, write_reports.py) and on the real one:
- The list holds every miss of every committed report, at its current figure: a FAIL (limit), a
  target MISSED (target), an UNEXPLAINED or failing comparison line, a cross-check or model
  disagreement, a planted error not caught, a row with no figure, a view or a cell owed by
  docs/shelf.yaml and not built. A miss not listed fails naming the cell, the key and the
  report; a single failing row among passing ones is named alone.
- A listed figure is the report's to 4 significant digits: equal there passes, one step of the
  4th digit either way fails (worse than listed, or stale); a listed row no report shows unmet
  and a listed kind that is not the report's fail.
- The Monte Carlo worst (mc_<row>) is judged against its row's limit and target.
- Every row's source cites the cell's spec (`spec row <row>`, `spec target <row>`) or
  docs/shelf.yaml, never an issue; a malformed row is one line and exit 2.
- The committed list against the committed reports of every cell on the real shelf.
"""
import importlib.util
import os
import shutil
import subprocess
import sys

import pytest
import yaml

from scrim import paths, release, unmet

CASE = paths.ROOT / "tests" / "cases" / "unmet"
TRACKER = "iss" + "ue"       # planted citations are written from parts: the project's files cite none
_spec = importlib.util.spec_from_file_location("unmet_write_reports", CASE / "write_reports.py")
W = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(W)


def _module(mod, *args):
    return subprocess.run([sys.executable, "-m", mod, *args], cwd=paths.ROOT, env=dict(os.environ),
                          capture_output=True, text=True)


@pytest.fixture
def shelf(tmp_path):
    """A copy of the synthetic shelf: (folder) with shelf.yaml, unmet.yaml and cells/."""
    root = tmp_path / "shelf"
    shutil.copytree(CASE, root, ignore=shutil.ignore_patterns("__pycache__", "*.py", "README.md"))
    return root


def docs(root):
    return root / "cells" / "demo" / "docs"


def check(root):
    return unmet.check(root / "unmet.yaml", root / "shelf.yaml", root / "cells")


def rows(root):
    return yaml.safe_load((root / "unmet.yaml").read_text())["unmet"]


def write_rows(root, new):
    (root / "unmet.yaml").write_text(yaml.safe_dump({"unmet": new}, sort_keys=False))


def set_row(root, key, of_cell="demo", **fields):
    new = rows(root)
    hit = [r for r in new if r["cell"] == of_cell and r["row"] == key]
    assert len(hit) == 1, key
    hit[0].update(fields)
    for f, v in fields.items():
        if v is None:
            del hit[0][f]
    write_rows(root, new)


def drop_row(root, key, cell="demo"):
    new = [r for r in rows(root) if not (r["cell"] == cell and r["row"] == key)]
    assert len(new) == len(rows(root)) - 1, key
    write_rows(root, new)


def edit(path, old, new, count=1):
    text = path.read_text()
    assert text.count(old) == count, (path.name, old)
    path.write_text(text.replace(old, new))


def one(problems, *words):
    """Exactly one problem line, naming every word."""
    assert len(problems) == 1, problems
    assert all(w in problems[0] for w in words), (words, problems[0])
    return problems[0]


# ---------------------------------------------------------------- the synthetic shelf as committed
def test_synthetic_shelf_passes_its_check():
    assert unmet.check(CASE / "unmet.yaml", CASE / "shelf.yaml", CASE / "cells") == []


def test_synthetic_reports_are_what_the_flow_writers_write_today(tmp_path):
    """The committed reports are write_reports.py's output with today's speccheck, compare,
    pairs, crosscheck and vamodel writers: a writer whose form changes shows here (write them
    again: .venv/bin/python tests/cases/unmet/write_reports.py)."""
    W.write(tmp_path)
    for f in sorted(tmp_path.iterdir()):
        assert f.read_text() == (docs(CASE) / f.name).read_text(), f.name


def test_cli_check_passes_and_fails_with_one_line_per_problem(shelf):
    args = ("--file", str(shelf / "unmet.yaml"), "--shelf", str(shelf / "shelf.yaml"), "--cells", str(shelf / "cells"))
    p = _module("scrim.unmet", "--check", *args)
    assert p.returncode == 0 and "unmet check PASS" in p.stdout, p.stdout + p.stderr
    drop_row(shelf, "settling")
    p = _module("scrim.unmet", "--check", *args)
    lines = [ln for ln in p.stdout.splitlines() if ln.startswith("unmet check:")]
    assert p.returncode == 1 and len(lines) == 1 and "demo settling" in lines[0], p.stdout


# ---------------------------------------------------------------- figures, not names
@pytest.mark.parametrize("key,listed,word", [
    ("settling", 5.505e-3, None),
    ("settling", 5.5051e-3, None),                      # equal to 4 significant digits
    ("settling", 5.5049e-3, None),
    ("settling", 5.506e-3, "stale"),                    # one step past the 4th digit: the report is better
    ("settling", 5.504e-3, "worse than listed"),        # the report is worse than the list says
    ("sfdr", 51.62, None),                              # a min-bound row: smaller is worse
    ("sfdr", 51.63, "worse than listed"),
    ("sfdr", 51.61, "stale"),
    ("pedestal", 2.674e-3, None),                       # the Monte Carlo's -2.6738 mV, by magnitude
    ("pedestal", 2.673e-3, "worse than listed"),
    ("crosscheck:noise", 2.607e-5, None),
    ("crosscheck:noise", 2.606e-5, "worse than listed"),
    ("compare:noise", 5.87e-5, None),
    ("compare:noise", 5.88e-5, "stale"),
    ("model:settling", 6.1e-4, None),
    ("model:settling", 6.2e-4, "stale"),
])
def test_listed_figure_is_the_reports_to_four_digits(shelf, key, listed, word):
    set_row(shelf, key, value=listed)
    got = check(shelf)
    if word is None:
        assert got == []
    else:
        line = one(got, f"demo {key}", word, f"listed value {unmet.fmt(listed)}")
        assert "current value" in line and "docs/" in line


@pytest.mark.parametrize("report,old,new,count", [
    ("datasheet_pairs.md", "0.005505      0.000277", "0.005601      0.000277", 1),
    ("datasheet_pairs.json", "0.005505", "0.005601", 2),        # the pair's figure and the worst
])
def test_a_report_worse_than_the_list_fails_naming_the_report(shelf, report, old, new, count):
    """Either form of the pairs report alone moving the worst settling up fails, naming it."""
    edit(docs(shelf) / report, old, new, count)
    one(check(shelf), "demo settling", "listed value 0.005505", "current value 0.005601",
        "worse than listed", report)


def test_a_listed_figure_the_report_has_no_value_for_fails(shelf):
    set_row(shelf, "view:liberty", value=1.0)
    with pytest.raises(unmet.UnmetError, match="unbuilt row has no value"):
        check(shelf)


# ---------------------------------------------------------------- every miss is listed
def test_a_fail_with_no_row_fails_naming_it(shelf):
    drop_row(shelf, "settling")
    one(check(shelf), "demo settling", "not on the unmet list", "kind limit", "value 0.005505",
        "datasheet_pairs.md")


def test_a_single_failing_row_among_passing_rows_is_named_alone(shelf):
    """The schematic datasheet alone, written again with droop just past its limit."""
    def schematic(droop):
        table = dict(W.SCHEMATIC, droop=(droop, "droop: corner=sf vdd=1.62 temperature=85 vin_from=1.5"))
        (docs(shelf) / "datasheet_schematic.md").write_text(W.datasheet("schematic-level datasheet", table,
                                                                        W.MC["schematic"]))
        (docs(shelf) / "datasheet_schematic.json").write_text(W.worst_json(table, W.MC["schematic"]))
    schematic(4.0001e-3)
    assert "FAIL" in (docs(shelf) / "datasheet_schematic.md").read_text()
    line = one(check(shelf), "demo droop", "FAIL in the spec check", "datasheet_schematic", "kind limit")
    assert not any(f"demo {r} " in line for r in ("settling", "pedestal", "noise", "sfdr", "stress", "area"))
    schematic(4.0e-3)             # on the limit: nothing to list
    assert check(shelf) == []


def test_the_limit_is_judged_at_the_rows_resolution(shelf):
    """stress (resolution 19.8 uV) at a corner pair: 1.98 V + 19.8 uV passes, 1.98003 V fails."""
    figs = {k: dict(v) for k, v in W.PAIR_FIGURES.items()}
    figs["caphigh_lrlc"]["stress"] = 1.9800198
    W.write_pairs(docs(shelf), figures=figs)
    assert check(shelf) == []
    figs["caphigh_lrlc"]["stress"] = 1.98003
    W.write_pairs(docs(shelf), figures=figs)
    one(check(shelf), "demo stress", "FAIL at a corner pair", "kind limit", "value 1.98")


def test_an_unexplained_comparison_line_must_be_listed(shelf):
    drop_row(shelf, "compare:noise")
    one(check(shelf), "demo compare:noise", "UNEXPLAINED", "datasheet_extracted.md", "kind compare", "5.87e-05")


def test_a_new_unexplained_line_among_explained_ones_is_named_alone(shelf):
    edit(docs(shelf) / "datasheet_extracted.md", "-8.9e-08       0%             droop:",
         "-8.9e-08       0% UNEXPLAINED droop:")
    one(check(shelf), "demo compare:droop", "not on the unmet list", "kind compare", "-8.9e-08")


def test_a_failing_comparison_line_needs_its_row(shelf):
    text = (docs(shelf) / "datasheet_extracted.md").read_text()
    line = next(ln for ln in text.splitlines() if ln.startswith("droop ") and "%" in ln)
    edit(docs(shelf) / "datasheet_extracted.md", line, line + "  FAIL")
    one(check(shelf), "demo droop", "FAIL in the comparison", "kind limit")


def test_a_row_missing_from_a_compared_table_is_unbuilt(shelf):
    """The comparison names droop MISSING from the schematic table (scrim.compare's line): the
    row has a passing figure everywhere else, so it stands as unbuilt, alone."""
    md = docs(shelf) / "datasheet_extracted.md"
    line = next(ln for ln in md.read_text().splitlines() if ln.startswith("droop ") and "%" in ln)
    edit(md, line, f"{'droop':15s} MISSING from the schematic table (the comparison fails)")
    one(check(shelf), "demo droop", "MISSING from the schematic table", "kind unbuilt")


def test_a_target_missed_must_be_listed_with_kind_target(shelf):
    set_row(shelf, "sfdr", kind="limit", source="spec row sfdr")
    one(check(shelf), "demo sfdr", "listed as kind limit", "target miss")
    drop_row(shelf, "sfdr")
    one(check(shelf), "demo sfdr", "not on the unmet list", "kind target", "value 51.62")


def test_a_row_past_its_limit_is_a_limit_miss_not_a_target_one(shelf):
    set_row(shelf, "settling", kind="target", source="spec target settling")
    one(check(shelf), "demo settling", "listed as kind target", "limit miss")


def test_a_target_met_again_leaves_a_stale_row(shelf):
    figs = {k: dict(v) for k, v in W.PAIR_FIGURES.items()}
    for f in figs.values():
        f["sfdr"] = 56.0                                # on the target at every pair
    ext = dict(W.EXTRACTED, sfdr=(56.0, "sfdr: on the target"))
    W.write_datasheets(docs(shelf), extracted=ext)
    W.write_pairs(docs(shelf), figures=figs, extracted=ext)
    one(check(shelf), "demo sfdr", "listed (kind target) but no committed report shows it unmet", "stale")
    figs["caplow_hrhc"]["sfdr"] = 55.99                 # just short of it
    W.write_pairs(docs(shelf), figures=figs, extracted=ext)
    one(check(shelf), "demo sfdr", "listed value 51.62", "current value 55.99", "stale")


@pytest.mark.parametrize("worst,need", [
    (-2.5e-3, None),            # on the target: pedestal's target met, its row stale
    (-2.5001e-3, "target"),     # just past the target
    (-3.0e-3, "target"),        # on the limit
    (-3.0001e-3, "limit"),      # just past the limit
])
def test_the_monte_carlo_worst_is_judged_against_its_rows_limit_and_target(shelf, worst, need):
    W.write_pairs(docs(shelf), pair_mc=(worst, -2.45e-3))
    drop_row(shelf, "pedestal")
    got = check(shelf)
    if need is None:
        assert got == []
    else:
        one(got, "demo pedestal", f"kind {need}", f"value {unmet.fmt(abs(worst))}", "datasheet_pairs.")   # the .md line or the .json (its mc names its row)


def test_a_row_with_no_figure_anywhere_is_unbuilt(shelf):
    sch = {k: v for k, v in W.SCHEMATIC.items() if k != "area"}
    ext = {k: v for k, v in W.EXTRACTED.items() if k != "area"}
    W.write_datasheets(docs(shelf), schematic=sch, extracted=ext)
    one(check(shelf), "demo area", "MISSING", "kind unbuilt")
    new = rows(shelf) + [{"cell": "demo", "row": "area", "kind": "unbuilt", "condition": "no layout",
                          "target": "the layout", "source": "spec row area"}]
    write_rows(shelf, new)
    assert check(shelf) == []


def test_a_row_missing_at_a_pair_is_unbuilt(shelf):
    edit(docs(shelf) / "datasheet_pairs.md", "\nWorst over the pairs",
         "MISSING: row droop not measured at pair caplow_hrhc (the table fails)\n\nWorst over the pairs")
    one(check(shelf), "demo droop", "not measured at pair caplow_hrhc", "kind unbuilt")


def test_a_crosscheck_disagreement_must_be_listed(shelf):
    drop_row(shelf, "crosscheck:noise")
    one(check(shelf), "demo crosscheck:noise", "kind crosscheck", "crosscheck.md", "value 2.607e-05")


def test_a_planted_crosscheck_error_not_caught_must_be_listed(shelf):
    md = docs(shelf) / "crosscheck.md"
    edit(md, "| sign | noise | yes |", "| sign | noise | no |")
    edit(md, "4 of 4 planted errors caught", "3 of 4 planted errors caught")
    one(check(shelf), "demo crosscheck:planted_sign", "not caught", "needs kind crosscheck)")


def test_a_crosscheck_result_line_that_counts_otherwise_fails(shelf):
    edit(docs(shelf) / "crosscheck.md", "(3 of 5 rows pass", "(4 of 5 rows pass")
    one(check(shelf), "crosscheck.md", "counts 1 failing rows", "reads 2")


def test_a_model_disagreement_must_be_listed(shelf):
    drop_row(shelf, "model:settling")
    one(check(shelf), "demo model:settling", "kind model", "model_check.md", "0.00061")


def test_a_planted_fault_that_made_nothing_fail_is_a_gate_not_built(shelf):
    edit(docs(shelf) / "datasheet_schematic.md", "-> settling 0.2021 FAIL, sfdr 15.99 FAIL", "-> nothing failed")
    one(check(shelf), "demo fault:cb", "nothing failed", "kind unbuilt")


# ---------------------------------------------------------------- reports the check cannot read
def test_a_report_in_the_former_form_fails(shelf):
    edit(docs(shelf) / "datasheet_schematic.md", "row                   worst     limit    target",
         "row                   worst     limit    former")
    one(check(shelf), "datasheet_schematic.md", "not in the current form")


def test_a_report_row_the_spec_does_not_have_fails(shelf):
    edit(docs(shelf) / "datasheet_extracted.json", '"droop"', '"stress_peak"')
    one(check(shelf), "datasheet_extracted.json", "stress_peak is not a row of spec.yaml")


def test_a_report_that_says_it_fails_with_no_failing_line_fails(shelf):
    edit(docs(shelf) / "datasheet_schematic.md", "Result: every row passes", "Result: NOT all rows pass")
    one(check(shelf), "datasheet_schematic.md", "finds no failing line")


def test_the_crosscheck_figures_read_back_in_their_units():
    assert unmet.eng_value("-26.07 uV") == pytest.approx((-26.07e-6, "V"))
    assert unmet.eng_value("3.499 kohm") == pytest.approx((3499.0, "ohm"))
    assert unmet.eng_value("-598.7 mohm") == pytest.approx((-0.5987, "ohm"))
    assert unmet.eng_value("285.5 uV/V") == pytest.approx((285.5e-6, "V/V"))
    assert unmet.eng_value("1.512") == pytest.approx((1.512, ""))
    assert unmet.eng_value("48.63 dB") == pytest.approx((48.63, "dB"))
    assert unmet.eng_value("1053 um2") == pytest.approx((1053.0, "um2"))
    assert unmet.eng_value("-") == (None, None)


# ---------------------------------------------------------------- unbuilt things
def test_an_unbuilt_view_must_be_listed_and_leaves_once_built(shelf):
    drop_row(shelf, "view:liberty")
    one(check(shelf), "demo view:liberty", "lib/*.lib", "kind unbuilt")
    (shelf / "cells" / "demo" / "lib").mkdir()
    (shelf / "cells" / "demo" / "lib" / "demo.lib").write_text("library (demo) { }\n")
    assert check(shelf) == []
    write_rows(shelf, yaml.safe_load((CASE / "unmet.yaml").read_text())["unmet"])
    one(check(shelf), "demo view:liberty", "stale")


def test_an_owed_cell_without_a_folder_must_be_listed(shelf):
    drop_row(shelf, "cell", cell="later")
    one(check(shelf), "later cell", "no cells/later/", "kind unbuilt")


def test_a_cell_on_the_shelf_must_be_owed_and_a_listed_cell_known(shelf):
    edit(shelf / "shelf.yaml", "  later:\n    what: \"a cell owed and not built yet\"\n", "")
    one(check(shelf), "later cell", "neither on the shelf nor owed")
    shutil.copytree(shelf / "cells" / "demo", shelf / "cells" / "other")
    edit(shelf / "cells" / "other" / "manifest.yaml", "name: demo", "name: other")
    assert any("other: on the shelf" in p and "not owed" in p for p in check(shelf))


def test_the_shelf_specification_owes_every_cell_and_view():
    s = unmet.load_shelf()
    assert {"th_boot", "nov2", "sc_res", "comp_az", "th_diff"} <= set(s["cells"])
    assert {"symbol", "lef", "liberty", "veriloga", "datasheet_schematic", "datasheet_extracted",
            "datasheet_pairs", "crosscheck", "signoff", "signoff_roundtrip"} <= set(s["views"])
    assert s["views"]["liberty"]["built"] == ["lib/*.lib"]


@pytest.mark.parametrize("text,words", [
    ("cells: {}\n", "needs a 'cells' and a 'views'"),
    ("cells: {a: {what: x}}\nviews: {v: {what: y}}\n", "'built' is not a list"),
    ("cells: {a: {}}\nviews: {}\n", "no 'what'"),
    ("cells: {a: {what: x}}\nviews: {v: {what: y, built: ['../x']}}\n", "not inside the cell's folder"),
])
def test_a_malformed_shelf_specification_is_one_error(tmp_path, text, words):
    (tmp_path / "shelf.yaml").write_text(text)
    with pytest.raises(unmet.UnmetError, match=words.replace("(", r"\(")):
        unmet.load_shelf(tmp_path / "shelf.yaml")


# ---------------------------------------------------------------- sources cite the specification
@pytest.mark.parametrize("key,source,words", [
    ("settling", "spec row settling; " + TRACKER + " 18", "issue number"),
    ("settling", "spec row settling (" + TRACKER.title() + " #7)", "issue number"),
    ("sfdr", "the design's wish", "names neither a spec row"),
    ("settling", "spec row setling", "not a row of cells/demo/spec.yaml"),
    ("settling", "spec row sfdr", "cites its own `spec row settling`"),
    ("sfdr", "spec target droop", "that row has no target"),
    ("sfdr", "spec row sfdr", "cites its own `spec target sfdr`"),
    ("view:liberty", "spec row area", "cites docs/shelf.yaml"),
])
def test_a_source_not_citing_the_specification_is_refused(shelf, key, source, words):
    set_row(shelf, key, source=source)
    with pytest.raises(unmet.UnmetError, match=words.replace("(", r"\(")):
        unmet.load(shelf / "unmet.yaml", shelf / "cells")
    p = _module("scrim.unmet", "--file", str(shelf / "unmet.yaml"), "--cells", str(shelf / "cells"))
    assert p.returncode == 2 and len(p.stderr.strip().splitlines()) == 1 and words in p.stderr, p.stderr


def test_an_issue_number_is_refused_in_any_field(shelf):
    set_row(shelf, "settling", note=f"found by {TRACKER} 17")
    with pytest.raises(unmet.UnmetError, match="issue number"):
        unmet.load(shelf / "unmet.yaml", shelf / "cells")


@pytest.mark.parametrize("field", unmet.FIELDS)
def test_entry_missing_a_field_is_one_line(shelf, field):
    set_row(shelf, "settling", **{field: None})
    p = _module("scrim.unmet", "--file", str(shelf / "unmet.yaml"), "--cells", str(shelf / "cells"))
    assert p.returncode == 2 and len(p.stderr.strip().splitlines()) == 1 and f"no {field}" in p.stderr, p.stderr


@pytest.mark.parametrize("key,fields,words", [
    ("settling", {"kind": "someday"}, "is not one of"),
    ("settling", {"value": None}, "carries its figure as a number"),
    ("settling", {"value": "5.5 mV"}, "is not a number"),
    ("settling", {"measured": "5.5 mV"}, "unknown field measured"),
    ("compare:noise", {"kind": "model"}, "a model row is named model:<figure>"),
    ("view:liberty", {"row": "liberty"}, "neither cell, view:<view>"),
    ("settling", {"row": "mc_settling"}, "not a row of the cell's spec.yaml"),
    ("settling", {"out_of_reach": "yes"}, "out_of_reach is not a mapping"),
])
def test_a_malformed_row_is_refused(shelf, key, fields, words):
    set_row(shelf, key, **fields)
    with pytest.raises(unmet.UnmetError, match=words.replace("(", r"\(")):
        unmet.load(shelf / "unmet.yaml", shelf / "cells")


def test_a_row_listed_twice_is_refused(shelf):
    write_rows(shelf, rows(shelf) + rows(shelf)[:1])
    with pytest.raises(unmet.UnmetError, match="listed twice"):
        unmet.load(shelf / "unmet.yaml", shelf / "cells")


def test_rows_of_reads_the_keys_whatever_the_rest_holds(tmp_path):
    """The spec check asks whether a PENDING row is listed: the keys only, read leniently."""
    f = tmp_path / "u.yaml"
    f.write_text("unmet:\n  - {cell: a, row: area}\n  - {cell: b, row: x, kind: whatever}\n")
    assert unmet.rows_of("a", f) == {"area"} and unmet.rows_of("b", f) == {"x"}


# ---------------------------------------------------------------- the real shelf
def test_the_committed_list_holds_every_miss_of_every_committed_report():
    """docs/unmet.yaml against the committed reports of every cell on the shelf and docs/shelf.yaml."""
    problems = unmet.check()
    assert problems == [], "\n".join(problems)


def test_make_unmet_prints_every_row():
    p = subprocess.run(["make", "-s", "unmet"], cwd=paths.ROOT, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    for r in unmet.load():
        assert str(r["row"]) in p.stdout and r["cell"] in p.stdout


def test_a_listed_cell_is_on_the_shelf_or_owed():
    owed = set(unmet.load_shelf()["cells"]) | set(release.cells())
    assert {r["cell"] for r in unmet.load()} <= owed


def test_ci_prints_the_list_last():
    """.ci/run prints the list on every exit (an EXIT trap), so it is CI's last output."""
    text = (paths.ROOT / ".ci" / "run").read_text()
    assert "trap" in text and "scrim.unmet" in text
