"""Spec check: one line per spec row with the measured worst value, the row's limit, its design
target beside it (`-` for a row without one), the margin to the limit, PASS/FAIL against the limit,
the target's verdict (met, MISSED or `-`) and the worst condition. Any FAIL or missing row fails; a
row not measured yet (PENDING) fails too unless it is on the unmet list (docs/unmet.yaml). A missed
target does not fail the check (the limit does): `target_misses` names those rows for the unmet
list. A worst that is not finite (NaN: a point whose figure is NaN or missing, named in the
condition by scrim.summary.measured) prints `nan` and FAILs."""
import math

from . import spec as specmod

HEADER = (f"{'row':15s} {'worst':>11s} {'limit':>9s} {'target':>9s} {'margin':>10s}  {'result':6s}  "
          f"{'target':6s}  worst condition")


def _target(t):
    return "-" if t is None else f"{t:9.4g}"


def _measured(measured, row):
    return row in measured and measured[row][0] is not None


def lines(spec, measured, pending=(), unmet=None):
    """measured: {row: (worst value, worst condition)}. Returns (text lines, all passed).
    Rows in `pending` (not measurable yet, e.g. area before the layout) print PENDING and never
    PASS; they keep the check green only while the row stands on the unmet list (`unmet`: the
    cell's rows there, read from docs/unmet.yaml when not given). Whitespace-split, a row's line
    reads: row, worst, limit, target, margin, result (token 5), target result."""
    if unmet is None:
        from . import unmet as unmet_mod
        unmet = unmet_mod.rows_of(spec.get("cell"))
    out = [HEADER]
    ok = True
    for row, (lim, target, _, unit) in specmod.limits(spec).items():
        head = f"{row:15s} {'-':>11s} {lim:9.4g} {_target(target):>9s} {'-':>10s}  "
        if row in pending and not _measured(measured, row):
            listed = row in unmet
            ok &= listed
            out.append(head + f"PENDING {'-':6s}  {unit} not measured yet; "
                       + ("on the unmet list" if listed else "NOT on the unmet list (docs/unmet.yaml): fails"))
            continue
        if not _measured(measured, row):
            why = measured[row][1] if row in measured else ""
            out.append(head + f"MISSING {'-':6s}  {unit}" + (f" {why}" if why else ""))
            ok = False
            continue
        v, cond = measured[row]
        good = math.isfinite(v) and specmod.passes(spec, row, v)     # NaN or inf: never a pass
        ok &= good
        hit = "-" if target is None else \
            ("met" if math.isfinite(v) and specmod.meets_target(spec, row, v) else "MISSED")
        out.append(f"{row:15s} {v:11.4g} {lim:9.4g} {_target(target):>9s} {specmod.margin(spec, row, v):10.4g}  "
                   f"{'PASS' if good else 'FAIL':6s}  {hit:6s}  {unit} {cond}")
    return out, ok


def target_misses(spec, measured):
    """{row: (worst value, target)} for every measured row whose worst misses its design target
    (judged with scrim.spec.meets_target; a worst that is not finite misses it); rows without a
    target or not measured are left out."""
    out = {}
    for row, (_, target, _, _) in specmod.limits(spec).items():
        if target is not None and _measured(measured, row):
            v = measured[row][0]
            if not (math.isfinite(v) and specmod.meets_target(spec, row, v)):
                out[row] = (v, target)
    return out
