"""Schematic against extracted datasheet, row by row: the worst value of each, the shift, the
shift as a share of the schematic's margin, and, for a shift larger than FLAG of that margin,
the designer's explanation from the cell's docs/extraction_notes.yaml. A flagged row without
an explanation, an extracted row that fails its limit, or a row the comparison covers that a
table lacks (one line naming the row and the table it is missing from) makes the comparison
fail. It covers every spec row and the Monte Carlo's mc_<row> of each row the cell's Monte Carlo
measures, unless told which rows (a test on partial tables).
"""
import math
from pathlib import Path

import yaml

from . import cells

FLAG = 0.2
NOTES = "extraction_notes.yaml"     # in the cell's docs/


def notes_file(cell=None):
    """The cell's explanations of the shifts: docs/extraction_notes.yaml."""
    return (cell or cells.current()).docs / NOTES


def _limit(spec, row):
    """(limit as judged, bound, unit): a row's resolution (stress: the solver's 19.8 uV) is
    applied as the spec check applies it."""
    r = spec["rows"][row if row in spec["rows"] else row.removeprefix("mc_")]   # mc_<row>: the Monte Carlo's
    res = r.get("resolution", 0.0)
    return r["limit"] + (res if r["bound"] == "max" else -res), r["bound"], r["unit"]


def judged(spec, row):
    """Whether the spec judges a worst-table row: a spec row, or mc_<row> (the Monte Carlo's
    worst of a spec row)."""
    return row in spec["rows"] or (row.startswith("mc_") and row.removeprefix("mc_") in spec["rows"])


def order(spec, rows):
    """The judged rows among `rows` in the spec's order, each spec row before its mc_<row>
    counterparts; then the rows the spec does not judge, in their own order."""
    rows = list(dict.fromkeys(rows))
    first = [r for r in spec["rows"] if r in rows] + [f"mc_{r}" for r in spec["rows"] if f"mc_{r}" in rows]
    return first + [r for r in rows if r not in first]


def shift(s, e, lim, bound):
    """The gate on one row: (shift, share of the schematic's margin, flagged). The shift is the
    extracted worst value e less the schematic's s, + towards the limit lim; its size either way
    is taken as a share of the schematic's margin, flagged above FLAG (the limit itself is not
    flagged). A schematic value without margin flags any shift."""
    worse = (e - s) if bound == "max" else (s - e)
    margin = (lim - s) if bound == "max" else (s - lim)
    share = abs(worse) / margin if margin > 0 else float("inf")
    return worse, share, share > FLAG


def covered(spec, cell=None):
    """The rows a comparison covers by default: every spec row, then mc_<row> of each row the
    cell's Monte Carlo measures (scrim.summary.monte_carlo)."""
    from . import summary
    return list(spec["rows"]) + [f"mc_{r}" for r in summary.monte_carlo(cell)[1]]


def lines(schematic, extracted, spec, notes_path=None, rows=None):
    """(text lines, ok) from two {row: [worst, condition]} tables; notes_path: the explanations'
    file (default: the current cell's docs/extraction_notes.yaml); rows: the rows it covers
    (default covered(spec)): each must be in both tables."""
    path = Path(notes_path or notes_file())
    notes = (yaml.safe_load(path.read_text()) if path.is_file() else {}) or {}
    c = spec["conditions"]
    points = len(c["corners"]) * len(c["vdd"]) * len(c["temp"])
    seeds = f" and {c['monte_carlo']['seeds']} seeds" if c.get("monte_carlo") else ""
    out = [f"Schematic against extracted (worst over the same {points} points{seeds}; shift in the "
           f"row's unit, + = towards the limit; flagged when above {FLAG:.0%} of the schematic's margin):",
           "", "```",
           f"{'row':15s} {'schematic':>11s} {'extracted':>11s} {'shift':>11s} {'of margin':>9s}  "
           "extracted worst condition"]
    ok, explained, unjudged = True, [], []
    for row in order(spec, [*(covered(spec) if rows is None else rows), *schematic, *extracted]):
        if not judged(spec, row):
            unjudged.append(row)
            continue
        missing = [side for side, table in (("schematic", schematic), ("extracted", extracted)) if row not in table]
        if missing:
            out.append(f"{row:15s} MISSING from the {' and the '.join(missing)} "
                       f"table{'s' if len(missing) > 1 else ''} (the comparison fails)")
            ok = False
            continue
        s, (e, cond) = schematic[row][0], extracted[row]
        lim, bound, unit = _limit(spec, row)
        worse, share, flag = shift(s, e, lim, bound)
        # a figure that is not finite on either side is no pass (a NaN share flags nothing)
        good = math.isfinite(s) and math.isfinite(e) and ((e <= lim) if bound == "max" else (e >= lim))
        ok &= good
        mark = "" if not flag else (" *" if row in notes else " UNEXPLAINED")
        ok &= not (flag and row not in notes)
        out.append(f"{row:15s} {s:11.4g} {e:11.4g} {worse:+11.3g} {share:8.0%}{mark:12s} {cond}"
                   + ("" if good else "  FAIL"))
        if flag and row in notes:
            explained.append(f"- {row}: {' '.join(str(notes[row]).split())}")
    out += ["```", ""]
    if unjudged:
        out += [f"Not judged by the spec (not compared): {', '.join(unjudged)}.", ""]
    if explained:
        out += ["Shifts above a fifth of the margin (*), explained:", *explained, ""]
    return out, ok
