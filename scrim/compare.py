"""Schematic against extracted datasheet, row by row: the worst value of each, the shift, the
shift as a share of the schematic's margin, and, for a shift larger than FLAG of that margin,
the designer's explanation from cells/th_boot/docs/extraction_notes.yaml. A flagged row without
an explanation, or an extracted row that fails its limit, makes the comparison fail.
"""
from pathlib import Path

import yaml

from . import paths

FLAG = 0.2
NOTES = paths.CELL / "docs" / "extraction_notes.yaml"


def _limit(spec, row):
    """(limit as judged, bound, unit): a row's resolution (stress: 2 mV) widens its limit, as in
    the spec check."""
    r = spec["rows"]["pedestal" if row == "mc_pedestal" else row]
    res = r.get("resolution", 0.0)
    return r["limit"] + (res if r["bound"] == "max" else -res), r["bound"], r["unit"]


def shift(s, e, lim, bound):
    """The gate on one row: (shift, share of the schematic's margin, flagged). The shift is the
    extracted worst value e less the schematic's s, + towards the limit lim; its size either way
    is taken as a share of the schematic's margin, flagged above FLAG (the limit itself is not
    flagged). A schematic value without margin flags any shift."""
    worse = (e - s) if bound == "max" else (s - e)
    margin = (lim - s) if bound == "max" else (s - lim)
    share = abs(worse) / margin if margin > 0 else float("inf")
    return worse, share, share > FLAG


def lines(schematic, extracted, spec, notes_path=NOTES):
    """(text lines, ok) from two {row: [worst, condition]} tables."""
    notes = yaml.safe_load(Path(notes_path).read_text()) if Path(notes_path).is_file() else {}
    notes = notes or {}
    out = ["Schematic against extracted (worst over the same 45 points and 30 seeds; shift in the "
           f"row's unit, + = towards the limit; flagged when above {FLAG:.0%} of the schematic's margin):",
           "", "```",
           f"{'row':15s} {'schematic':>11s} {'extracted':>11s} {'shift':>11s} {'of margin':>9s}  "
           "extracted worst condition"]
    ok, explained = True, []
    for row, (e, cond) in extracted.items():
        if row not in schematic:
            continue
        s = schematic[row][0]
        lim, bound, unit = _limit(spec, row)
        worse, share, flag = shift(s, e, lim, bound)
        good = (e <= lim) if bound == "max" else (e >= lim)
        ok &= good
        mark = "" if not flag else (" *" if row in notes else " UNEXPLAINED")
        ok &= not (flag and row not in notes)
        out.append(f"{row:15s} {s:11.4g} {e:11.4g} {worse:+11.3g} {share:8.0%}{mark:12s} {cond}"
                   + ("" if good else "  FAIL"))
        if flag and row in notes:
            explained.append(f"- {row}: {' '.join(str(notes[row]).split())}")
    out += ["```", ""]
    if explained:
        out += ["Shifts above a fifth of the margin (*), explained:", *explained, ""]
    return out, ok
