"""`make release`: each cell's views and datasheets packaged under build/release/<cell>/.

Refused while the unmet list (docs/unmet.yaml) holds a row, one line per row: a shelf release
carries no figure that is not met. The one exception is a row with a complete out-of-reach record
(scrim.unmet: an analysis, at least three attempts each with its figure, the best figure): it is
printed, and does not block. Refused too while the list is not the reports' (scrim.unmet's check:
a miss of a committed report not listed, a listed figure that is not the report's), one line per
problem. The GDS comes from each cell's signed-off layout in build/<cell>/layout/ok/ (never
committed); the small views and the datasheets (the cell's docs/) from the cell's folder.
"""
import argparse
import shutil
import sys
from pathlib import Path

from . import cells as shelf, env, paths, unmet

# views of a cell folder that a top level uses, by glob inside cells/<cell>/; docs/ whole (the
# datasheets with their plots, the layout and model reports, CACE's document)
VIEWS = ("spec.yaml", "cace/*.yaml", "xschem/*.sym", "lef/*.lef", "lib/*.lib", "veriloga/*.va", "docs/**/*")


def cells(root=None):
    """The cells on the shelf (scrim.cells: every folder of cells/ with a manifest)."""
    return shelf.names(root)


def _gds(cell, gds_dir):
    if gds_dir:
        return Path(gds_dir) / f"{cell.name}.gds"
    from . import layout
    return layout.out_dir("ok", cell) / f"{cell.name}.gds"


def package(out, root=None, gds_dir=None):
    """Copy every cell's views, its GDS and its docs into out/<cell>/; the files written.
    root: the cells folder (default the shelf's); gds_dir: a folder of <cell>.gds instead of the
    cells' layouts."""
    out = Path(out)
    written = []
    for name, cell in shelf.discover(root).items():
        dst = out / name
        gds = _gds(cell, gds_dir)
        if not gds.is_file():
            raise env.EnvError(f"no signed-off GDS for {name} ({gds}): run `make signoff` first")
        files = [gds] + [f for g in VIEWS for f in sorted(cell.dir.glob(g)) if f.is_file()]
        for f in files:
            rel = f.name if f == gds else f.relative_to(cell.dir)
            (dst / rel).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(f, dst / rel)
            written.append(dst / rel)
    return written


def refusals(list_path=unmet.UNMET, shelf_path=unmet.SHELF, root=None):
    """(lines refusing the release, lines printed beside it): the check's problems and the
    blocking rows, one line each; the rows out of reach."""
    rows = unmet.load(list_path, root)
    out = [f"release refused: unmet list not current: {p}" for p in unmet.check(list_path, shelf_path, root)]
    return out + unmet.release_blockers(rows), unmet.out_of_reach_lines(rows)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--unmet", default=str(unmet.UNMET))
    ap.add_argument("--shelf", default=str(unmet.SHELF), help="the shelf's specification (docs/shelf.yaml)")
    ap.add_argument("--cells", default=None, help="the cells folder (default: the shelf's cells/)")
    ap.add_argument("--out", default=str(paths.BUILD / "release"))
    ap.add_argument("--gds-dir", default=None, help="a folder of <cell>.gds instead of each cell's layout")
    a = ap.parse_args(argv)
    try:
        refused, printed = refusals(a.unmet, a.shelf, a.cells)
        for line in printed:
            print(line)
        if refused:
            for line in refused:
                print(line, file=sys.stderr)
            return 1
        shutil.rmtree(a.out, ignore_errors=True)
        files = package(a.out, root=a.cells, gds_dir=a.gds_dir)
    except env.EnvError as e:
        print(f"scrim: {e}", file=sys.stderr)
        return 2
    print(f"scrim: release of {', '.join(cells(a.cells))} in {a.out} ({len(files)} files)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
