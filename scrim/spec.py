"""The spec table: one file per cell (cells/<cell>/spec.yaml) read by the datasheet and every check.

`load` validates every row before anything uses it; a malformed row is one SpecError naming the
cell and the row (`python -m scrim.spec [FILE]` prints it as one line and exits 2).
"""
import math
import sys
from pathlib import Path

import yaml

from . import cells, env, paths

BOUNDS = ("min", "max")
ORIGINS = ("specification", "project")
# every field a row may carry; any other is refused (an earlier form of the table carried a
# revised limit beside the specification's figure, with a status: a limit never changes, so no
# field may hold a second figure)
ROW_FIELDS = ("specification", "limit", "unit", "bound", "conditions", "signed", "variables",
              "resolution", "resolution_reason", "target", "target_reason", "origin", "reason", "note")


class SpecError(env.EnvError):
    """A spec table the flow cannot use; the message names the cell and the row."""


def _number(x):
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def _text(x):
    return isinstance(x, str) and bool(x.strip())


def row_problems(name, r):
    """What is wrong with one spec row (empty when it is usable)."""
    if not isinstance(r, dict):
        return ["not a mapping"]
    out = []
    if "limit" not in r or r["limit"] is None:
        out.append("no limit")
    elif not _number(r["limit"]):
        out.append(f"limit {r['limit']!r} is not a number")
    if not _text(r.get("specification")):
        out.append("no specification (the specification's own wording of the row)")
    if r.get("bound") not in BOUNDS:
        out.append(f"bound {r.get('bound')!r} is neither min nor max")
    if not _text(r.get("unit")):
        out.append("no unit")
    for f in r:
        if f not in ROW_FIELDS:
            out.append(f"unknown field {f!r} (a row holds one limit, which never changes: no revision, "
                       "no second figure)")
    if r.get("origin", "specification") not in ORIGINS:
        out.append(f"origin {r.get('origin')!r} is neither specification nor project")
    if r.get("origin") == "project" and not _text(r.get("reason")):
        out.append("a project row without its written reason")
    if "resolution" in r:
        if not (_number(r["resolution"]) and r["resolution"] >= 0):
            out.append(f"resolution {r['resolution']!r} is not a non-negative number")
        elif not _text(r.get("resolution_reason")):
            out.append("a resolution without its resolution_reason")
    if "target" in r:
        if not _number(r["target"]):
            out.append(f"target {r['target']!r} is not a number")
        elif _number(r.get("limit")) and r.get("bound") in BOUNDS:
            inside = r["target"] < r["limit"] if r["bound"] == "max" else r["target"] > r["limit"]
            if not inside:
                out.append(f"target {r['target']:g} is not tighter than the limit {r['limit']:g}")
        if not _text(r.get("target_reason")):
            out.append("a target without its target_reason")
    v = r.get("variables", [name])
    if not (isinstance(v, list) and v and all(isinstance(x, str) for x in v)):
        out.append(f"variables {v!r} is not a list of datasheet variable names")
    return out


def validate(s, where="spec.yaml"):
    """Raise SpecError naming the cell and the first malformed row."""
    if not isinstance(s, dict) or not isinstance(s.get("rows"), dict) or not s["rows"]:
        raise SpecError(f"{where}: no rows")
    cell = s.get("cell") or "?"
    for name, r in s["rows"].items():
        bad = row_problems(name, r)
        if bad:
            raise SpecError(f"{where}: cell {cell}, row {name}: " + "; ".join(bad))
    return s


def load(path=None):
    """The validated spec table at `path` (None: the current cell's spec.yaml)."""
    path = Path(path or cells.current().spec)
    try:
        s = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise SpecError(f"{path}: cannot read the spec table ({type(e).__name__})") from None
    where = path.relative_to(paths.ROOT) if path.is_relative_to(paths.ROOT) else path
    return validate(s, str(where))


def limits(spec):
    """{row: (limit, target or None, bound, unit)}."""
    return {k: (r["limit"], r.get("target"), r["bound"], r["unit"]) for k, r in spec["rows"].items()}


def variables(spec, row):
    """The datasheet variables judged against a row (default: the row's own name)."""
    return list(spec["rows"][row].get("variables", [row]))


def worst_of(spec, row):
    """How the worst of a row's values is taken: max, min, or absmax for a signed figure held
    to a max bound on its magnitude (the pedestal)."""
    r = spec["rows"][row]
    if r["bound"] == "min":
        return "min"
    return "absmax" if r.get("signed") else "max"


def passes(spec, row, value):
    """Inside the limit; a row with a `resolution` is judged at that resolution."""
    lim, _, bound, _ = limits(spec)[row]
    res = spec["rows"][row].get("resolution", 0.0)
    return value <= lim + res if bound == "max" else value >= lim - res


def meets_target(spec, row, value):
    """Inside the row's design target (at the row's resolution); True for a row without one."""
    _, target, bound, _ = limits(spec)[row]
    if target is None:
        return True
    res = spec["rows"][row].get("resolution", 0.0)
    return value <= target + res if bound == "max" else value >= target - res


def margin(spec, row, value):
    """Positive when the value is inside the limit (in the row's unit)."""
    lim, _, bound, _ = limits(spec)[row]
    return lim - value if bound == "max" else value - lim


FROZEN_FIELDS = ("specification", "limit", "bound", "unit", "conditions", "resolution", "origin")


def frozen_view(spec):
    """What the freeze covers: each row's wording, limit, bound, unit, conditions, resolution and
    origin (targets and notes are the design's and may move)."""
    return {k: {f: r.get(f) for f in FROZEN_FIELDS} for k, r in sorted(spec["rows"].items())}


def freeze_violations(spec, frozen):
    """Rows whose frozen fields differ from the frozen copy; rows added or removed."""
    now = frozen_view(spec)
    out = [f"row {k} removed" for k in frozen if k not in now]
    out += [f"row {k} added after the freeze" for k in now if k not in frozen]
    for k in set(now) & set(frozen):
        for f, v in frozen[k].items():
            if now[k].get(f) != v:
                out.append(f"row {k}: {f} changed from {v!r} to {now[k].get(f)!r} (a limit never changes)")
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        s = load(argv[0] if argv else None)
    except SpecError as e:
        print(f"scrim: {e}", file=sys.stderr)
        return 2
    print(f"scrim: spec of {s.get('cell')}: {len(s['rows'])} rows, every row well-formed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
