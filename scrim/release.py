"""`make release`: each cell's views and datasheets packaged under build/release/<cell>/.

Refused, with one line per row, while the unmet list (docs/unmet.yaml) holds any row: a shelf
release carries no figure that is not met. The GDS comes from the signed-off layout in
build/layout/ok/ (never committed); the small views and datasheets from the repository.
"""
import argparse
import shutil
import sys
from pathlib import Path

from . import env, paths, unmet

# views of a cell folder that a top level uses, by glob inside cells/<cell>/
VIEWS = ("spec.yaml", "cace/*.yaml", "xschem/*.sym", "lef/*.lef", "veriloga/*.va", "docs/*")
# the shelf's datasheets (th_boot's; they move into the cell folders with the flow/cell split)
SHELF_DOCS = ("docs/datasheet_*.md", "docs/layout.md", "docs/model_check.md", "docs/cace/*")


def cells(root=paths.ROOT):
    """Cells found by convention: every folder of cells/ with a spec table."""
    return sorted(p.parent.name for p in (root / "cells").glob("*/spec.yaml"))


def package(out, root=paths.ROOT, gds_dir=None):
    """Copy every cell's views, its GDS and the datasheets into out/<cell>/; the files written."""
    out = Path(out)
    gds_dir = Path(gds_dir or paths.BUILD / "layout" / "ok")
    written = []
    for cell in cells(root):
        dst = out / cell
        src = root / "cells" / cell
        gds = gds_dir / f"{cell}.gds"
        if not gds.is_file():
            raise env.EnvError(f"no signed-off GDS for {cell} ({gds}): run `make signoff` first")
        files = [gds] + [f for g in VIEWS for f in sorted(src.glob(g)) if f.is_file()]
        files += [f for g in SHELF_DOCS for f in sorted(root.glob(g)) if f.is_file()]
        for f in files:
            rel = f.name if f == gds else (f.relative_to(src) if f.is_relative_to(src) else f.relative_to(root))
            (dst / rel).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(f, dst / rel)
            written.append(dst / rel)
    return written


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--unmet", default=str(unmet.UNMET))
    ap.add_argument("--out", default=str(paths.BUILD / "release"))
    ap.add_argument("--gds-dir", default=None)
    a = ap.parse_args(argv)
    try:
        rows = unmet.load(a.unmet)
        if rows:
            for line in unmet.release_blockers(rows):
                print(line, file=sys.stderr)
            return 1
        shutil.rmtree(a.out, ignore_errors=True)
        files = package(a.out, gds_dir=a.gds_dir)
    except env.EnvError as e:
        print(f"scrim: {e}", file=sys.stderr)
        return 2
    print(f"scrim: release of {', '.join(cells())} in {a.out} ({len(files)} files)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
