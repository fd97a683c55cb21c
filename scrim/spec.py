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
MAX_REVISION = 2.0      # the brief: a limit is revised once, by a factor of 2 at most


class SpecError(env.EnvError):
    """A spec table the flow cannot use; the message names the cell and the row."""


def _number(x):
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def row_problems(name, r):
    """What is wrong with one spec row (empty when it is usable)."""
    if not isinstance(r, dict):
        return ["not a mapping"]
    out = []
    for f in ("limit", "brief_limit"):
        if f not in r or r[f] is None:
            out.append(f"no {f}")
        elif not _number(r[f]):
            out.append(f"{f} {r[f]!r} is not a number")
    if r.get("bound") not in BOUNDS:
        out.append(f"bound {r.get('bound')!r} is neither min nor max")
    if not isinstance(r.get("unit"), str) or not r["unit"].strip():
        out.append("no unit")
    if "resolution" in r and not (_number(r["resolution"]) and r["resolution"] >= 0):
        out.append(f"resolution {r['resolution']!r} is not a non-negative number")
    if not out and r["limit"] != r["brief_limit"]:
        lim, brief = abs(r["limit"]), abs(r["brief_limit"])
        if (lim == 0 or brief == 0 or max(lim / brief, brief / lim) > MAX_REVISION
                or (r["limit"] > 0) != (r["brief_limit"] > 0)):
            out.append(f"limit {r['limit']:g} is revised from the brief's {r['brief_limit']:g} by more "
                       f"than {MAX_REVISION:g}x")
        if r.get("status") != "revised" or not r.get("reason"):
            out.append("limit differs from the brief without status revised and a written reason")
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
    """{row: (limit, brief_limit, bound, unit)}."""
    return {k: (r["limit"], r["brief_limit"], r["bound"], r["unit"]) for k, r in spec["rows"].items()}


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


def margin(spec, row, value):
    """Positive when the value is inside the limit (in the row's unit)."""
    lim, _, bound, _ = limits(spec)[row]
    return lim - value if bound == "max" else value - lim


def frozen_view(spec):
    """What the freeze covers: each row's limits, bound, unit, status and reason."""
    return {k: {f: r.get(f) for f in ("brief_limit", "limit", "bound", "unit", "conditions", "resolution", "status", "reason")}
            for k, r in sorted(spec["rows"].items())}


def freeze_violations(spec, frozen):
    """Rows whose frozen fields differ from the frozen copy; rows added or removed."""
    now = frozen_view(spec)
    out = [f"row {k} removed" for k in frozen if k not in now]
    out += [f"row {k} added after the freeze" for k in now if k not in frozen]
    for k in set(now) & set(frozen):
        for f, v in frozen[k].items():
            if now[k].get(f) != v:
                out.append(f"row {k}: {f} changed from {v!r} to {now[k].get(f)!r}")
    for k, r in spec["rows"].items():
        if r["limit"] != r["brief_limit"] and (r.get("status") != "revised" or not r.get("reason")):
            out.append(f"row {k}: limit differs from the brief without a written reason")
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
