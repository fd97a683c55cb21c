"""Spec check: one line per spec row with the measured worst value, its condition, the project's
limit, the brief's figure beside it, the margin and PASS/FAIL. Any FAIL or missing row fails; a
row not measured yet (PENDING) fails too unless it is on the unmet list (docs/unmet.yaml)."""
from . import spec as specmod


def lines(spec, measured, pending=(), unmet=None):
    """measured: {row: (worst value, worst condition)}. Returns (text lines, all passed).
    Rows in `pending` (not measurable yet, e.g. area before the layout) print PENDING and never
    PASS; they keep the check green only while the row stands on the unmet list (`unmet`: the
    cell's rows there, read from docs/unmet.yaml when not given)."""
    if unmet is None:
        from . import unmet as unmet_mod
        unmet = unmet_mod.rows_of(spec.get("cell"))
    out = [f"{'row':15s} {'worst':>11s} {'limit':>9s} {'brief':>9s} {'margin':>10s}  result  worst condition"]
    ok = True
    for row, r in spec["rows"].items():
        lim, brief, _, unit = specmod.limits(spec)[row]
        if row in pending and (row not in measured or measured[row][0] is None):
            listed = row in unmet
            ok &= listed
            out.append(f"{row:15s} {'-':>11s} {lim:9.4g} {brief:9.4g} {'-':>10s}  PENDING {unit} not measured yet; "
                       + ("on the unmet list" if listed else "NOT on the unmet list (docs/unmet.yaml): fails"))
            continue
        if row not in measured or measured[row][0] is None:
            out.append(f"{row:15s} {'-':>11s} {lim:9.4g} {brief:9.4g} {'-':>10s}  MISSING {unit}")
            ok = False
            continue
        v, cond = measured[row]
        good = specmod.passes(spec, row, v)
        ok &= good
        out.append(f"{row:15s} {v:11.4g} {lim:9.4g} {brief:9.4g} {specmod.margin(spec, row, v):10.4g}  "
                   f"{'PASS' if good else 'FAIL':6s}  {unit} {cond}")
    return out, ok
