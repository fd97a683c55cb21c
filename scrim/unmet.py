"""The one list of what the shelf owes and does not meet yet: docs/unmet.yaml, and its check.

Every figure the shelf owes and does not meet stands here with the figure itself, the condition
where it was measured, what must become true and where that comes from. CI prints it as its last
output on every run; `make release` refuses while it holds a row (but for a recorded out-of-reach
case, below); the spec check lets a row stay unmeasured (PENDING) only while it is listed here.
A row leaves the list only in the commit that makes it true, with the measured figure in the
commit message.

    python -m scrim.unmet            # the list as a table (exit 0; 2 when the file is malformed)
    python -m scrim.unmet --check    # the list against every committed report of every cell
                                     # (exit 0 when it holds every miss at its current figure, 1
                                     # with one line per problem, 2 when a file is malformed)
    python -m scrim.unmet --release  # one line per blocking row and exit 1 while any blocks

A row (every field but `value`, `note` and `out_of_reach` required; any other field is refused):
- cell: a cell on the shelf (cells/<cell>/) or one docs/shelf.yaml owes.
- row: the key of what is unmet (the mapping below).
- kind: limit | target | crosscheck | compare | model | unbuilt.
- value: the figure as the committed report states it, a number in the row's unit: for limit and
  target the worst over every committed report of the cell for that row (a signed row by its
  magnitude, the Monte Carlo's mc_<row> included); for crosscheck the largest |independent -
  datasheet| over the figure's failing lines; for compare the shift of the flagged line; for
  model the largest difference over the figure's failing lines. It equals the report's figure to
  4 significant digits (the reports print 4). No value for unbuilt, nor where the report has no
  figure (a cross-check figure the independent side did not measure, a planted error not caught).
- condition: where it was measured (text); target: what must become true (text).
- source: where the target comes from. It names a row or a target of the cell's own
  specification, `spec row <row>` or `spec target <row>` of cells/<cell>/spec.yaml (a limit row
  its own `spec row <row>`, a target row its own `spec target <row>`), or docs/shelf.yaml (every
  unbuilt cell and view); a source citing an issue number is refused.
- note: free text (optional).
- out_of_reach (optional): a case recorded as out of reach, {analysis: text, attempts: [{tried:
  text, figure: number or text}, ...] (at least three, each with its figure), best: the best
  figure}. Such a row still prints on the list but does not block a release; an incomplete one
  blocks it, saying what it lacks.

What the check reads (each cell's committed reports in cells/<cell>/docs/) and the row each miss
needs (one row per key; the strongest miss of a key sets its kind: limit, then target, then
unbuilt):
- datasheet_schematic.md/.json, datasheet_extracted.md/.json: the spec check's table (`row worst
  limit target margin result target condition`; result PASS/FAIL/PENDING/MISSING, target result
  met/MISSED/-) and the .json's {"rows": {row: [value, condition]}}; the Monte Carlo line
  (`Monte Carlo <row> (N fixed seeds): ... worst X <unit> against ...: PASS|FAIL`) and the .json's
  mc_<row>, both judged against <row>'s limit and target. FAIL, or a value outside the limit ->
  <row>, kind limit; MISSED, or a value outside the target -> <row>, kind target; a row with no
  figure in any report (PENDING, MISSING) -> <row>, kind unbuilt. The extracted document's
  comparison block: a line marked UNEXPLAINED -> compare:<row> (mc_<row> keeps its name), kind
  compare, value its shift; a line ending in FAIL -> <row>, kind limit; a row MISSING from one
  of the two tables -> <row>, kind unbuilt (unless a figure of it fails). A planted fault whose
  line reads "nothing failed" -> fault:<key>, kind unbuilt (the gate that must catch it is not
  there).
- datasheet_pairs.md (per pair the worst of each row, PASS/FAIL, the worst over the pairs, the
  Monte Carlo at the worst pair) and datasheet_pairs.json when present ({"pairs": {pair: {row:
  [value, condition]}}, "worst": {row: [value, condition, pair]}}): judged as above.
- crosscheck.md: a table line whose result is FAIL -> crosscheck:<figure>, kind crosscheck; a
  planted error not caught -> crosscheck:planted_<kind>, kind crosscheck, no value.
- model_check.md: a figure line ending in FAIL -> model:<figure>, kind model.
- docs/shelf.yaml: a cell it owes without a folder -> cell, kind unbuilt; a view a cell on the
  shelf lacks (a `built` pattern matching no file under cells/<cell>/) -> view:<view>, kind
  unbuilt. A cell on the shelf that shelf.yaml does not name fails the check.
A report that says it fails where the check finds no failing line, or a table line the check
cannot read (a report written in an older form), fails the check too.

Figures are compared at the reports' printed precision, 4 significant digits: a current figure
worse than the listed value fails (one line naming cell, row, listed value, current value and the
report), and so does a listed value the report has bettered (stale), a listed row that no report
shows unmet (stale), and a listed kind that is not the report's.
"""
import argparse
import json
import math
import re
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

import yaml

from . import env, paths
from . import cells as shelf_cells
from . import spec as specmod

UNMET = paths.DOCS / "unmet.yaml"
SHELF = paths.DOCS / "shelf.yaml"
KINDS = ("limit", "target", "crosscheck", "compare", "model", "unbuilt")
FIELDS = ("cell", "row", "kind", "condition", "target", "source")      # required
OPTIONAL = ("value", "note", "out_of_reach")
STRENGTH = {"limit": 0, "target": 1, "unbuilt": 2}    # the strongest miss of a row sets its kind
ISSUE_RE = re.compile(r"issue\s*#?\s*\d+", re.I)
CITE_RE = re.compile(r"\bspec (row|target) ([A-Za-z0-9_]+)")
SHELF_CITE = "docs/shelf.yaml"
DIGITS = 4                                  # the reports' printed precision
MIN_ATTEMPTS = 3

# the reports of a cell the check reads, in its docs/
DATASHEETS = ("datasheet_schematic", "datasheet_extracted")
PAIRS, CROSSCHECK, MODEL = "datasheet_pairs", "crosscheck.md", "model_check.md"


class UnmetError(env.EnvError):
    pass


# ---------------------------------------------------------------- the list
def _read_yaml(path, what):
    path = Path(path)
    try:
        return yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise UnmetError(f"{path}: cannot read {what} ({type(e).__name__})") from None


def _entries(path):
    doc = _read_yaml(path, "the unmet list")
    if doc is None:
        return []
    if not isinstance(doc, dict):
        raise UnmetError(f"{path}: not a mapping with an 'unmet' list")
    rows = doc.get("unmet") or []
    if not isinstance(rows, list):
        raise UnmetError(f"{path}: 'unmet' is not a list")
    for i, r in enumerate(rows, 1):
        if not isinstance(r, dict):
            raise UnmetError(f"{path}: entry {i} is not a mapping")
    return rows


def rows_of(cell, path=UNMET):
    """The keys (`row`) the list holds for one cell, read leniently (cell and row only), so that
    the spec check can ask whether a PENDING row is listed whatever the rest of an entry holds."""
    return {str(r.get("row")) for r in _entries(path) if r.get("cell") == cell}


def _is_number(x):
    return isinstance(x, (int, float)) and not isinstance(x, bool)


def _text(x):
    return isinstance(x, str) and bool(x.strip())


def _spec_of(cell, cells_root):
    """The cell's validated spec table, or None when the cell has no folder/spec.yaml."""
    f = Path(cells_root or shelf_cells.CELLS) / cell / "spec.yaml"
    return specmod.load(f) if f.is_file() else None


def _strings(x):
    if isinstance(x, str):
        yield x
    elif isinstance(x, dict):
        for v in x.values():
            yield from _strings(v)
    elif isinstance(x, list):
        for v in x:
            yield from _strings(v)


def source_problems(r, spec):
    """What is wrong with a row's source (empty when it cites the specification rightly)."""
    src = r.get("source")
    if not _text(src):
        return ["no source"]
    out = []
    cites = CITE_RE.findall(src)
    shelf = SHELF_CITE in src
    if not cites and not shelf:
        out.append(f"source {src!r} names neither a spec row or target of cells/{r.get('cell')}/spec.yaml "
                   f"(`spec row <row>`, `spec target <row>`) nor {SHELF_CITE}")
    rows = (spec or {}).get("rows", {})
    for what, name in cites:
        if spec is None:
            out.append(f"source cites spec {what} {name} but cell {r.get('cell')} has no spec.yaml")
        elif name not in rows:
            out.append(f"source cites spec {what} {name}, not a row of cells/{r.get('cell')}/spec.yaml")
        elif what == "target" and rows[name].get("target") is None:
            out.append(f"source cites spec target {name} but that row has no target")
    kind, key = r.get("kind"), str(r.get("row"))
    if kind == "limit" and ("row", key) not in cites:
        out.append(f"a limit row cites its own `spec row {key}`")
    if kind == "target" and ("target", key) not in cites:
        out.append(f"a target row cites its own `spec target {key}`")
    if kind == "unbuilt" and (key == "cell" or key.startswith("view:")) and not shelf:
        out.append(f"an unbuilt cell or view cites {SHELF_CITE}")
    return out


def entry_problems(r, spec):
    """What is wrong with one row of the list (empty when it is usable)."""
    out = [f"no {f}" for f in FIELDS if not _text(r.get(f))]
    extra = sorted(set(r) - set(FIELDS) - set(OPTIONAL))
    if extra:
        out.append(f"unknown field {', '.join(extra)}")
    for s in _strings(r):
        if ISSUE_RE.search(s):
            out.append(f"cites an issue number ({ISSUE_RE.search(s)[0]!r}): cite the spec row or {SHELF_CITE}")
            break
    kind = r.get("kind")
    if kind is not None and kind not in KINDS:
        out.append(f"kind {kind!r} is not one of {', '.join(KINDS)}")
    key = str(r.get("row"))
    prefix = {"crosscheck": "crosscheck:", "compare": "compare:", "model": "model:"}.get(kind)
    if prefix and not key.startswith(prefix):
        out.append(f"a {kind} row is named {prefix}<figure>")
    if kind in ("limit", "target"):
        if spec is None:
            out.append(f"a {kind} row needs the cell's spec.yaml")
        elif key not in spec["rows"]:
            out.append(f"{key} is not a row of the cell's spec.yaml (a Monte Carlo miss stands as its row)")
        elif kind == "target" and spec["rows"][key].get("target") is None:
            out.append(f"spec row {key} has no target")
    if kind == "unbuilt":
        if r.get("value") is not None:
            out.append("an unbuilt row has no value")
        if not (key == "cell" or key.startswith(("view:", "fault:")) or (spec and key in spec["rows"])):
            out.append(f"unbuilt {key!r} is neither cell, view:<view>, fault:<key> nor a spec row")
    if kind in ("limit", "target") and not _is_number(r.get("value")):
        out.append(f"a {kind} row carries its figure as a number (value)")
    if "value" in r and r["value"] is not None and not _is_number(r["value"]):
        out.append(f"value {r['value']!r} is not a number")
    oor = r.get("out_of_reach")
    if oor is not None and not isinstance(oor, dict):
        out.append("out_of_reach is not a mapping")
    return out + source_problems(r, spec)


def load(path=UNMET, cells_root=None):
    """The rows of the list, each checked (fields, kind, value, source against the cell's spec
    table); UnmetError names the first malformed entry."""
    rows = _entries(path)
    seen = set()
    specs = {}
    for i, r in enumerate(rows, 1):
        cell = r.get("cell")
        if _text(cell) and cell not in specs:
            try:
                specs[cell] = _spec_of(cell, cells_root)
            except specmod.SpecError as e:
                raise UnmetError(f"{path}: entry {i} ({cell} {r.get('row')}): {e}") from None
        bad = entry_problems(r, specs.get(cell))
        if bad:
            raise UnmetError(f"{path}: entry {i} ({cell} {r.get('row')}): " + "; ".join(bad))
        k = (cell, str(r["row"]))
        if k in seen:
            raise UnmetError(f"{path}: entry {i} ({cell} {r['row']}): listed twice")
        seen.add(k)
    return rows


# ---------------------------------------------------------------- the shelf's specification
def load_shelf(path=SHELF):
    """docs/shelf.yaml: {"cells": {name: {what}}, "views": {name: {what, built: [patterns]}}}."""
    doc = _read_yaml(path, "the shelf's specification")
    if not isinstance(doc, dict) or not isinstance(doc.get("cells"), dict) or not isinstance(doc.get("views"), dict):
        raise UnmetError(f"{path}: needs a 'cells' and a 'views' mapping")
    for name, c in doc["cells"].items():
        if not isinstance(c, dict) or not _text(c.get("what")):
            raise UnmetError(f"{path}: cell {name}: no 'what' (one line saying what it is)")
    for name, v in doc["views"].items():
        if not isinstance(v, dict) or not _text(v.get("what")):
            raise UnmetError(f"{path}: view {name}: no 'what'")
        built = v.get("built")
        if not (isinstance(built, list) and built and all(_text(p) for p in built)):
            raise UnmetError(f"{path}: view {name}: 'built' is not a list of file patterns")
        for p in built:
            if p.startswith("/") or ".." in Path(p).parts:
                raise UnmetError(f"{path}: view {name}: pattern {p!r} is not inside the cell's folder")
    return doc


def missing_views(cell_dir, name, shelf):
    """{view: the patterns that match no file} of a cell on the shelf."""
    out = {}
    for view, v in shelf["views"].items():
        miss = [p for p in v["built"] if not any(f.is_file() for f in Path(cell_dir).glob(p.format(cell=name)))]
        if miss:
            out[view] = miss
    return out


# ---------------------------------------------------------------- reading the reports
def fmt(v):
    """A figure at the reports' precision."""
    return "-" if v is None else f"{v:.{DIGITS}g}"


@dataclass
class Miss:
    """What one key of a cell needs on the list."""
    key: str
    kind: str
    value: float = None
    report: str = ""          # the report the value comes from
    why: str = ""
    unit: str = ""
    bound: str = "max"        # which way is worse: the spec row's bound; larger is worse otherwise
    where: str = ""           # the report that shows the miss (default: report)

    def text(self):
        """What the reports say, naming them."""
        where = self.where or self.report
        out = f"{self.why} ({where})"
        if self.value is not None:
            out += f"; figure {fmt(self.value)} {self.unit}".rstrip()
            out += "" if self.report == where else f" ({self.report})"
        return out


class Reading:
    """What the reports of one cell say: figures per spec row, flagged misses, problems."""

    def __init__(self, spec):
        self.spec = spec
        self.figures = {}        # row: [(value, report)]
        self.flags = {}          # row: {"limit"/"target"/"unbuilt": (report, why)}
        self.misses = {}         # key: Miss, for crosscheck, compare, model, fault keys
        self.errors = []

    def row_of(self, name, report):
        """The spec row a report's row name stands for (mc_<row> -> <row>), or None (and a
        problem) when it is no row of the spec table."""
        base = name.removeprefix("mc_")
        if base in self.spec["rows"]:
            return base
        self.errors.append(f"{report}: row {name} is not a row of spec.yaml (a report older than the spec table?)")
        return None

    def figure(self, name, value, report):
        row = self.row_of(name, report)
        if row is None:
            return
        if value is None:
            self.flag(row, "unbuilt", report, "no figure")
            return
        if not _is_number(value):
            self.errors.append(f"{report}: row {name}: value {value!r} is not a number")
            return
        self.figures.setdefault(row, []).append((float(value), report))

    def flag(self, name, kind, report, why):
        row = self.row_of(name, report)
        if row is not None:
            self.flags.setdefault(row, {}).setdefault(kind, (report, why))

    def other(self, key, kind, value, report, why, unit=""):
        """A crosscheck, compare, model or fault miss: the largest value over its lines."""
        m = self.misses.get(key)
        if m is None:
            self.misses[key] = Miss(key, kind, value, report, why, unit)
        elif value is not None and (m.value is None or abs(value) > abs(m.value)):
            m.value, m.why = value, why

    def _badness(self, row, v):
        how = specmod.worst_of(self.spec, row)
        if not math.isfinite(v):
            return math.inf
        return {"max": v, "absmax": abs(v), "min": -v}[how]

    def judged(self, row, v):
        return abs(v) if self.spec["rows"][row].get("signed") else v

    def required(self):
        """{key: Miss} the list must hold for this cell's reports."""
        out = dict(self.misses)
        for row in self.spec["rows"]:
            figs = self.figures.get(row, [])
            flags = dict(self.flags.get(row, {}))
            worst = None
            if figs:
                worst = max(figs, key=lambda f: self._badness(row, f[0]))
                lim, target = self.spec["rows"][row]["limit"], self.spec["rows"][row].get("target")
                for v, rep in figs:
                    j = self.judged(row, v)
                    if not specmod.passes(self.spec, row, j):
                        flags.setdefault("limit", (rep, f"{fmt(j)} outside the limit {fmt(lim)}"))
                    elif not specmod.meets_target(self.spec, row, j):
                        flags.setdefault("target", (rep, f"{fmt(j)} outside the target {fmt(target)}"))
            if not flags:
                continue
            kind = min(flags, key=STRENGTH.get)
            rep, why = flags[kind]
            unit = self.spec["rows"][row]["unit"]
            bound = self.spec["rows"][row]["bound"]
            if worst is not None and kind != "unbuilt":
                out[row] = Miss(row, kind, self.judged(row, worst[0]), worst[1], why, unit, bound, rep)
            else:
                out[row] = Miss(row, kind, None, rep, why, unit, bound)
        return out


def _float(tok):
    try:
        return float(tok)
    except (TypeError, ValueError):
        return None


RESULTS = ("PASS", "FAIL", "PENDING", "MISSING")
TARGET_RESULTS = ("met", "MISSED", "-")


def _blocks(text):
    """The ``` blocks of a document as lists of lines."""
    out, cur = [], None
    for line in text.splitlines():
        if line.strip().startswith("```"):
            if cur is None:
                cur = []
            else:
                out.append(cur)
                cur = None
        elif cur is not None:
            cur.append(line)
    return out


def _mc_lines(rd, text, report):
    """The Monte Carlo line(s): mc_<row>'s worst, judged against the row's limit and target.
    True when one reads FAIL."""
    failed = False
    for m in re.finditer(r"Monte Carlo (\w+) \(\d+ fixed seeds\): mean \S+ \S+, sigma \S+ \S+, worst (\S+) (\S+) "
                         r"against [^\n]*?: (PASS|FAIL)", text):
        name, v, unit, res = m.groups()
        row = rd.row_of(name, report)
        if row is None:
            continue
        base = rd.spec["rows"][row]["unit"]
        k = 1.0 if unit == base else (1e-3 if unit == "m" + base else None)
        if k is None or _float(v) is None:
            rd.errors.append(f"{report}: cannot read the Monte Carlo's worst {v} {unit} (row unit {base})")
            continue
        rd.figure(f"mc_{row}", _float(v) * k, report)
        if res == "FAIL":
            failed = True
            rd.flag(row, "limit", report, f"Monte Carlo {row} FAIL")
    return failed


def _spec_table(rd, block, report):
    """The spec check's table (its lines up to the first blank one). True when a line fails."""
    head = block[0].split()
    if head[3:6] != ["target", "margin", "result"]:
        rd.errors.append(f"{report}: the spec check's table is not in the current form "
                         "(row worst limit target margin result target ...): regenerate it")
        return False
    failing = False
    for line in block[1:]:
        if not line.strip():
            break
        t = line.split()
        if len(t) < 7 or t[5] not in RESULTS or t[6] not in TARGET_RESULTS:
            rd.errors.append(f"{report}: cannot read the spec check line {line.strip()!r}")
            continue
        row = rd.row_of(t[0], report)
        if row is None:
            continue
        if t[5] in ("PENDING", "MISSING"):
            failing = True
            rd.flag(row, "unbuilt", report, f"{t[5]} in the spec check")
            continue
        if _float(t[1]) is None:
            rd.errors.append(f"{report}: cannot read the worst of {line.strip()!r}")
            continue
        rd.figure(t[0], _float(t[1]), report)
        if t[5] == "FAIL":
            failing = True
            rd.flag(row, "limit", report, "FAIL in the spec check")
        if t[6] == "MISSED":
            rd.flag(row, "target", report, "target MISSED in the spec check")
    return failing


def _comparison(rd, block, report):
    """The extracted document's comparison with the schematic. True when a line fails."""
    failing = False
    for line in block[1:]:
        t = line.split()
        if not t:
            continue
        row = rd.row_of(t[0], report)
        if row is None:
            continue
        m = re.match(r"\S+\s+MISSING from the (\w+(?: and the \w+)?) tables?", line)
        if m:
            failing = True
            rd.flag(row, "unbuilt", report, f"{t[0]} MISSING from the {m[1]} table in the comparison")
            continue
        if "UNEXPLAINED" in t:
            failing = True
            rd.other(f"compare:{t[0]}", "compare", _float(t[3]) if len(t) > 3 else None, report,
                     "UNEXPLAINED shift in the comparison", rd.spec["rows"][row]["unit"])
        if t[-1] == "FAIL":
            failing = True
            if len(t) > 2 and _float(t[2]) is not None:
                rd.figure(t[0], _float(t[2]), report)
            rd.flag(row, "limit", report, "FAIL in the comparison")
    return failing


def _faults(rd, md, report):
    """The planted faults' lines: one that made nothing fail is a gate not built."""
    inside = False
    for line in md.splitlines():
        if line.startswith("Planted faults"):
            inside = True
        elif inside and line.startswith("- ") and " -> " in line:
            key = line[2:].split(":", 1)[0].strip()
            if line.rsplit(" -> ", 1)[1].strip() == "nothing failed":
                rd.other(f"fault:{key}", "unbuilt", None, report, "planted fault: nothing failed")
        elif inside:
            inside = False


def read_datasheet(rd, md, js, report, json_report):
    """A datasheet document and its .json (either may be absent: the view check owns that)."""
    if js is not None:
        try:
            rows = json.loads(js)["rows"]
            if not isinstance(rows, dict):
                raise TypeError
        except (ValueError, KeyError, TypeError):
            rd.errors.append(f"{json_report}: not a datasheet table ({{\"rows\": {{row: [value, condition]}}}})")
            rows = {}
        for name, got in rows.items():
            rd.figure(name, got[0] if isinstance(got, list) and got else got, json_report)
    if md is None:
        return
    found, failing = False, False
    for block in _blocks(md):
        head = block[0].split() if block else []
        if head[:3] == ["row", "worst", "limit"]:
            found = True
            failing |= _spec_table(rd, block, report)
        elif head[:3] == ["row", "schematic", "extracted"]:
            failing |= _comparison(rd, block, report)
    if not found:
        rd.errors.append(f"{report}: no spec check table")
    failing |= _mc_lines(rd, md, report)
    _faults(rd, md, report)
    if any(e.startswith(f"{report}: the spec check's table is not in the current form") for e in rd.errors):
        return                    # its lines unread: the Result line cannot be weighed against them
    if "MISSING results" in md:
        rd.errors.append(f"{report}: the run has MISSING results (a simulation or its post-processing failed): "
                         "run it again")
    elif "Result: NOT all rows pass" in md and not failing:
        rd.errors.append(f"{report}: says NOT all rows pass, but the check finds no failing line")


def read_pairs(rd, md, js, report, json_report):
    """The corner-pair document and its .json."""
    if js is not None:
        try:
            d = json.loads(js)
            for pair, rows in d.get("pairs", {}).items():
                for name, got in rows.items():
                    rd.figure(name, got[0], json_report)
            for name, got in d.get("worst", {}).items():
                rd.figure(name, got[0], json_report)
            mc = d.get("mc")
            if isinstance(mc, dict) and mc.get("row"):       # the .md's Monte Carlo line names its row
                rd.figure(f"mc_{mc['row']}", mc["worst"], json_report)
        except (ValueError, TypeError, AttributeError, IndexError, KeyError):
            rd.errors.append(f"{json_report}: not {{\"pairs\": {{pair: {{row: [value, condition]}}}}, "
                             "\"worst\": {row: [value, condition, pair]}}")
    if md is None:
        return
    found = False
    for block in _blocks(md):
        head = block[0].split() if block else []
        if not head or head[0] != "row" or "limit" not in head:
            continue
        found = True
        npairs = head.index("limit") - 1
        worst_part = False
        for line in block[1:]:
            t = line.split()
            if not t:
                continue
            if line.startswith("Worst over the pairs"):
                worst_part = True
                continue
            m = re.match(r"MISSING: row (\w+) not measured at pair (\S+)", line)
            if m:
                rd.flag(m[1], "unbuilt", report, f"not measured at pair {m[2]}")
                continue
            if worst_part:
                m = re.match(r"(\w+)\s+(\S+)\s+\[(\w+)\]", line)
                if not m or _float(m[2]) is None:
                    rd.errors.append(f"{report}: cannot read the pairs' worst line {line.strip()!r}")
                    continue
                rd.figure(m[1], _float(m[2]), report)
                continue
            if len(t) < npairs + 2:
                rd.errors.append(f"{report}: cannot read the pair line {line.strip()!r}")
                continue
            row = rd.row_of(t[0], report)
            if row is None:
                continue
            for tok in t[1:npairs + 1]:
                if tok != "-":
                    if _float(tok) is None:
                        rd.errors.append(f"{report}: cannot read {tok!r} in {line.strip()!r}")
                    else:
                        rd.figure(t[0], _float(tok), report)
            if "MISSING" in t[npairs + 1:]:
                rd.flag(row, "unbuilt", report, "MISSING at every pair")
            if "FAIL" in t[npairs + 1:]:
                rd.flag(row, "limit", report, "FAIL at a corner pair")
            if "MISSED" in t[npairs + 1:]:
                rd.flag(row, "target", report, "target MISSED at a corner pair")
    if not found:
        rd.errors.append(f"{report}: no table of the pairs")
    _mc_lines(rd, md, report)


# crosscheck.eng's prefixes and the units it prints without one
PREFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "M": 1e6, "G": 1e9,
          "T": 1e12}
BASE_UNITS = ("V", "A", "W", "ohm", "dB", "V/V", "F", "s", "Hz", "um2", "%", "")


def eng_value(text):
    """(value in the base unit, base unit) of a figure the cross-check prints (1.234 mV, 12.5
    kohm, 0.941), or (None, None) for '-' or text it cannot read."""
    m = re.fullmatch(r"\s*(-?(?:\d+\.?\d*(?:e[+-]?\d+)?|nan|inf))\s*(\S*)\s*", text)
    if not m:
        return None, None
    v, unit = float(m[1]), m[2]
    if unit in BASE_UNITS:
        return v, unit
    if unit[:1] in PREFIX:
        return v * PREFIX[unit[0]], unit[1:]
    return v, unit


def _cells(line):
    return [c.strip().replace("\\|", "|") for c in re.split(r"(?<!\\)\|", line.strip())[1:-1]]


def read_crosscheck(rd, md, report):
    mode, fails, planted_caught = None, 0, 0
    for line in md.splitlines():
        if not line.startswith("|"):
            mode = None if not line.strip() else mode
            continue
        c = _cells(line)
        if c and set(c[0]) <= set("-:") and c[0]:
            continue
        if c[:1] == ["figure"] and len(c) >= 9 and c[8] == "result":
            mode = "figure"
            continue
        if c[:3] == ["kind", "figure", "caught"]:
            mode = "planted"
            continue
        if c[:1] == ["point"]:
            mode = None
            continue
        if mode == "figure":
            if len(c) < 9 or c[8] not in ("PASS", "FAIL"):
                rd.errors.append(f"{report}: cannot read the cross-check line {line.strip()[:80]!r}")
                continue
            if c[8] == "FAIL":
                fails += 1
                v, unit = eng_value(c[6])
                rd.other(f"crosscheck:{c[0]}", "crosscheck", None if v is None else abs(v), report,
                         f"cross-check {c[2]} at {c[3]}: datasheet {c[4]}, independent {c[5]}", unit or "")
        elif mode == "planted":
            if len(c) < 3 or c[2] not in ("yes", "no", "n/a"):
                rd.errors.append(f"{report}: cannot read the planted error line {line.strip()[:80]!r}")
                continue
            planted_caught += c[2] == "yes"
            if c[2] == "no":
                rd.other(f"crosscheck:planted_{c[0]}", "crosscheck", None, report,
                         f"planted error {c[0]} ({c[1]}) not caught")
    m = re.search(r"^Result: (PASS|FAIL) \((\d+) of (\d+) rows pass, (\d+) of (\d+) planted errors caught\)", md, re.M)
    if not m:
        rd.errors.append(f"{report}: no Result line")
        return
    if fails != int(m[3]) - int(m[2]):
        rd.errors.append(f"{report}: its Result line counts {int(m[3]) - int(m[2])} failing rows, "
                         f"the check reads {fails}")
    if planted_caught != int(m[4]):
        rd.errors.append(f"{report}: its Result line counts {m[4]} planted errors caught, the check reads "
                         f"{planted_caught}")


MODEL_RE = re.compile(r"^\s+(\S+)\s+extracted\s+\S+\s+model\s+\S+\s+diff\s+(\S+)\s+\(tolerance [^)]*\)\s+(ok|FAIL)\s*$")


def read_model(rd, md, report):
    fails = 0
    for line in md.splitlines():
        m = MODEL_RE.match(line)
        if m and m[3] == "FAIL":
            fails += 1
            rd.other(f"model:{m[1]}", "model", _float(m[2]), report, f"model {m[1]} outside its tolerance")
    if "DISAGREES" in md and not fails:
        rd.errors.append(f"{report}: says the model DISAGREES, but the check finds no failing line")
    if not re.search(r"^Result: ", md, re.M):
        rd.errors.append(f"{report}: no Result line")


def _read(path):
    return Path(path).read_text() if Path(path).is_file() else None


def read_cell(cell_dir, spec):
    """Reading of every committed report of one cell."""
    cell_dir = Path(cell_dir)
    rd = Reading(spec)
    docs = cell_dir / "docs"
    rel = lambda f: f"{cell_dir.parent.name}/{cell_dir.name}/docs/{f}"
    for name in DATASHEETS:
        read_datasheet(rd, _read(docs / f"{name}.md"), _read(docs / f"{name}.json"), rel(f"{name}.md"),
                       rel(f"{name}.json"))
    md, js = _read(docs / f"{PAIRS}.md"), _read(docs / f"{PAIRS}.json")
    if md is not None or js is not None:
        read_pairs(rd, md, js, rel(f"{PAIRS}.md"), rel(f"{PAIRS}.json"))
    if (md := _read(docs / CROSSCHECK)) is not None:
        read_crosscheck(rd, md, rel(CROSSCHECK))
    if (md := _read(docs / MODEL)) is not None:
        read_model(rd, md, rel(MODEL))
    return rd


# ---------------------------------------------------------------- the check
def _worse(m, listed, current):
    """Is the current figure worse than the listed one (per the row's bound)?"""
    if m.kind in ("limit", "target") and m.bound == "min":
        return current < listed
    return abs(current) > abs(listed)


def check(path=UNMET, shelf_path=SHELF, cells_root=None):
    """Problem lines (empty: the list holds every miss of every report at its current figure and
    nothing else). UnmetError when the list or the shelf's specification is malformed."""
    root = Path(cells_root or shelf_cells.CELLS)
    listed_rows = load(path, root)
    shelf = load_shelf(shelf_path)
    on_shelf = shelf_cells.names(root)
    out = []
    required = {}              # cell: {key: Miss}
    for name in on_shelf:
        if name not in shelf["cells"]:
            out.append(f"{name}: on the shelf (cells/{name}/) but not owed by {SHELF_CITE}: add it there")
    for name in shelf["cells"]:
        if name not in on_shelf:
            required[name] = {"cell": Miss("cell", "unbuilt", None, SHELF_CITE, f"owed, no cells/{name}/")}
    for name in on_shelf:
        try:
            spec = _spec_of(name, root)
        except specmod.SpecError as e:
            out.append(f"{name}: {e}")
            continue
        if spec is None:
            out.append(f"{name}: no spec.yaml")
            continue
        rd = read_cell(root / name, spec)
        out += [f"{name}: {e}" for e in dict.fromkeys(rd.errors)]
        req = rd.required()
        for view, pats in missing_views(root / name, name, shelf).items():
            req[f"view:{view}"] = Miss(f"view:{view}", "unbuilt", None, SHELF_CITE,
                                       f"owed, no {', '.join(pats)} under cells/{name}/")
        required[name] = req
    listed = {(r["cell"], str(r["row"])): r for r in listed_rows}
    for (cell, key), r in listed.items():
        if cell not in required:
            out.append(f"{cell} {key}: on the unmet list, but {cell} is neither on the shelf nor owed by {SHELF_CITE}")
            continue
        m = required[cell].get(key)
        if m is None:
            out.append(f"{cell} {key}: listed (kind {r['kind']}) but no committed report shows it unmet: stale, "
                       "remove the row")
            continue
        if r["kind"] != m.kind:
            out.append(f"{cell} {key}: listed as kind {r['kind']}, but it is a {m.kind} miss: {m.text()}")
            continue
        lv, cv = r.get("value"), m.value
        if cv is None and lv is None:
            continue
        if cv is None or lv is None:
            out.append(f"{cell} {key}: listed value {fmt(lv)}, current value {fmt(cv)} {m.unit} ({m.report}): "
                       + ("the report has no figure here" if cv is None else "the row carries no value"))
            continue
        if fmt(lv) != fmt(cv):
            word = "worse than listed" if _worse(m, lv, cv) else "stale (the report is better: update the value)"
            out.append(f"{cell} {key}: listed value {fmt(lv)}, current value {fmt(cv)} {m.unit} ({m.report}): {word}")
    for cell, req in required.items():
        for key, m in req.items():
            if (cell, key) not in listed:
                out.append(f"{cell} {key}: {m.text()}: not on the unmet list (needs kind {m.kind}"
                           + ("" if m.value is None else f", value {fmt(m.value)}") + ")")
    return out


# ---------------------------------------------------------------- printing and the release
def out_of_reach_problems(r):
    """What a row's out-of-reach record lacks (empty: a complete record, the row does not block a
    release); None when the row has no such record."""
    oor = r.get("out_of_reach")
    if oor is None:
        return None
    if not isinstance(oor, dict):
        return ["out_of_reach is not a mapping"]
    out = []
    if not _text(oor.get("analysis")):
        out.append("no analysis")
    att = oor.get("attempts")
    if not isinstance(att, list):
        out.append(f"no attempts (at least {MIN_ATTEMPTS})")
        att = []
    elif len(att) < MIN_ATTEMPTS:
        out.append(f"{len(att)} attempt{'s' if len(att) != 1 else ''} (at least {MIN_ATTEMPTS})")
    for i, a in enumerate(att, 1):
        if not isinstance(a, dict):
            out.append(f"attempt {i} is not a mapping")
            continue
        if not _text(a.get("tried")):
            out.append(f"attempt {i} says not what was tried")
        f = a.get("figure")
        if not (_is_number(f) or _text(f)):
            out.append(f"attempt {i} has no figure")
    b = oor.get("best")
    if not (_is_number(b) or _text(b)):
        out.append("no best figure")
    return out


def blocking(rows):
    """The rows that stop a release: every row but one with a complete out-of-reach record."""
    return [r for r in rows if out_of_reach_problems(r) != []]


def _value_text(r):
    return "" if r.get("value") is None else f" {fmt(r['value'])}"


def release_blockers(rows):
    """One line per row that stops a release."""
    out = []
    for r in blocking(rows):
        why = out_of_reach_problems(r)
        out.append(f"release refused: {r['cell']} {r['row']} ({r['kind']}{_value_text(r)}) not met"
                   + (f"; out_of_reach incomplete: {', '.join(why)}" if why else ""))
    return out


def out_of_reach_lines(rows):
    """One line per row recorded out of reach (printed, not blocking)."""
    return [f"out of reach: {r['cell']} {r['row']} ({r['kind']}{_value_text(r)}), best {r['out_of_reach']['best']} "
            f"after {len(r['out_of_reach']['attempts'])} attempts: does not block the release"
            for r in rows if out_of_reach_problems(r) == []]


def table(rows, width=110, name="docs/unmet.yaml"):
    """The list as text: one block per row."""
    if not rows:
        return ["unmet list: empty (every figure met)"]
    out = [f"unmet list: {len(rows)} row{'s' if len(rows) != 1 else ''} ({name})",
           f"{'cell':10s} {'row':22s} kind / value / condition / target / source"]
    for r in rows:
        head = f"{r['cell']:10s} {str(r['row']):22s}"
        oor = r.get("out_of_reach")
        fields = [("kind", r["kind"] + (" (out of reach: does not block the release)"
                                        if out_of_reach_problems(r) == [] else ""))]
        if r.get("value") is not None:
            fields.append(("value", fmt(r["value"])))
        fields += [(f, r[f]) for f in ("condition", "target", "source")]
        if r.get("note"):
            fields.append(("note", r["note"]))
        if isinstance(oor, dict):
            fields.append(("reach", f"best {oor.get('best')}; {oor.get('analysis')}"))
        for f, text in fields:
            wrapped = textwrap.wrap(str(text), width - 45) or [""]
            out.append(f"{head:33s} {f + ':':11s} {wrapped[0]}")
            out += [f"{'':45s} {w}" for w in wrapped[1:]]
            head = ""
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--file", default=str(UNMET))
    ap.add_argument("--shelf", default=str(SHELF), help="the shelf's specification (docs/shelf.yaml)")
    ap.add_argument("--cells", default=None, help="the cells folder (default: the shelf's cells/)")
    ap.add_argument("--check", action="store_true",
                    help="the list against every committed report of every cell (exit 1 on a problem)")
    ap.add_argument("--release", action="store_true", help="refuse (exit 1) while a row blocks a release")
    a = ap.parse_args(argv)
    try:
        rows = load(a.file, a.cells)
        problems = check(a.file, a.shelf, a.cells) if a.check else []
    except (UnmetError, shelf_cells.CellError) as e:
        print(f"scrim: {e}", file=sys.stderr)
        return 2
    if a.release:
        for line in release_blockers(rows):
            print(line, file=sys.stderr)
        print("\n".join(out_of_reach_lines(rows)))
        return 1 if blocking(rows) else 0
    print("\n".join(table(rows, name=a.file if a.file != str(UNMET) else "docs/unmet.yaml")))
    if a.check:
        for line in problems:
            print(f"unmet check: {line}")
        print(f"scrim: unmet check {'FAIL' if problems else 'PASS'} ({len(problems)} problem"
              f"{'s' if len(problems) != 1 else ''}; {a.file} against every committed report)")
        return 1 if problems else 0
    return 0


if __name__ == "__main__":
    sys.exit(main())
