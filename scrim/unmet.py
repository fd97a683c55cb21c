"""The one list of figures not yet met: docs/unmet.yaml.

Every figure the shelf owes and does not meet yet stands here with its measured value and the
condition where it was measured, the target and where the target comes from. CI prints it as its
last output on every run; `make release` refuses while it holds a row; the spec check lets a row
stay unmeasured (PENDING) only while it is listed here. A row leaves the list only in the commit
that makes it true, with the measured figure in the commit message.

    python -m scrim.unmet            # the list as a table (exit 0; 2 when the file is malformed)
    python -m scrim.unmet --release  # one line per row and exit 1 while the list holds any
"""
import argparse
import sys
import textwrap
from pathlib import Path

import yaml

from . import env, paths

UNMET = paths.DOCS / "unmet.yaml"
FIELDS = ("cell", "row", "measured", "condition", "target", "source")


class UnmetError(env.EnvError):
    pass


def load(path=UNMET):
    """The rows of the list, each checked to carry every field."""
    path = Path(path)
    try:
        doc = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise UnmetError(f"{path}: cannot read the unmet list ({type(e).__name__})") from None
    rows = (doc or {}).get("unmet")
    if rows is None:
        rows = []
    if not isinstance(rows, list):
        raise UnmetError(f"{path}: 'unmet' is not a list")
    for i, r in enumerate(rows, 1):
        if not isinstance(r, dict):
            raise UnmetError(f"{path}: entry {i} is not a mapping")
        miss = [f for f in FIELDS if r.get(f) in (None, "")]
        if miss:
            raise UnmetError(f"{path}: entry {i} ({r.get('cell')} {r.get('row')}): no {', '.join(miss)}")
    return rows


def rows_of(cell, path=UNMET):
    """The row names the list holds for one cell."""
    return {r["row"] for r in load(path) if r["cell"] == cell}


def table(rows, width=110):
    """The list as text: one block per row."""
    if not rows:
        return ["unmet list: empty (every figure met)"]
    out = [f"unmet list: {len(rows)} row{'s' if len(rows) != 1 else ''} (docs/unmet.yaml)",
           f"{'cell':10s} {'row':22s} measured / condition / target / source"]
    for r in rows:
        head = f"{r['cell']:10s} {r['row']:22s}"
        for f in FIELDS[2:]:
            wrapped = textwrap.wrap(str(r[f]), width - 45) or [""]
            out.append(f"{head:33s} {f + ':':11s} {wrapped[0]}")
            out += [f"{'':45s} {w}" for w in wrapped[1:]]
            head = ""
    return out


def release_blockers(rows):
    """One line per row that stops a release."""
    return [f"release refused: {r['cell']} {r['row']} not met (measured {r['measured']}; target {r['target']})"
            for r in rows]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--file", default=str(UNMET))
    ap.add_argument("--release", action="store_true", help="refuse (exit 1) while the list holds a row")
    a = ap.parse_args(argv)
    try:
        rows = load(a.file)
    except UnmetError as e:
        print(f"scrim: {e}", file=sys.stderr)
        return 2
    if a.release:
        for line in release_blockers(rows):
            print(line, file=sys.stderr)
        return 1 if rows else 0
    print("\n".join(table(rows)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
