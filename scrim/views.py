"""Shelf views of the current cell written from its layout: the LEF abstract.

    python -m scrim.views [--variant ok]

LEF: Magic's `lef write -hide` on build/<cell>/layout/<variant>/<cell>.mag: macro size = the
cell's bounding box, one pin per port label with its layer and shape, every routing layer used
inside the cell as an obstruction (hidden detail). Written to cells/<cell>/lef/<cell>.lef (a
small view, committed). `check_lef` reads it back: every pin of the schematic symbol is a LEF
pin and the SIZE is the layout's bounding box.
"""
import argparse
import re
import sys
from pathlib import Path

from . import cells, env, layout, magic, paths


def write_lef(variant="ok", out=None):
    """Magic writes the LEF of the current cell's layout (built first if missing) to `out`
    (default: the cell's lef/<cell>.lef); returns (path, bbox in um)."""
    cell = cells.current()
    out = out or cell.lef
    mag = layout.out_dir(variant, cell) / f"{cell.name}.mag"
    if not mag.is_file():
        layout.build(variant)
    folder = cell.build / "views" / variant
    tmp = folder / f"{cell.name}.lef"
    log = magic.run("\n".join([
        f"path search +{mag.parent}", f"load {cell.name}", "select top cell",
        'puts "SCRIM-BBOX [box values]"',     # internal units (5 nm at magscale 1 2)
        f"lef write {tmp} -hide"]), folder, "lef")
    m = re.search(r"SCRIM-BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)", log)
    if not m or not tmp.is_file():
        raise env.EnvError(f"magic wrote no LEF; see {folder / 'lef.log'}")
    bbox = tuple(int(v) * magic.UNIT_NM / 1000 for v in m.groups())
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(tmp.read_text())
    return Path(out), bbox


def read_lef(path=None):
    """(size (w, h) um, {pin: [(layer, (x0, y0, x1, y1))]}, obstruction layers) of a LEF
    (default: the current cell's)."""
    text = Path(path or cells.current().lef).read_text()
    size = tuple(float(v) for v in re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", text).groups())
    pins = {}
    for name, body in re.findall(r"^\s*PIN (\S+)\n(.*?)^\s*END \1\b", text, re.M | re.S):
        shapes, layer = [], None
        for ln in body.splitlines():
            f = ln.split()
            if f[:1] == ["LAYER"]:
                layer = f[1]
            elif f[:1] == ["RECT"]:
                shapes.append((layer, tuple(float(v) for v in f[1:5])))
        pins[name] = shapes
    obs = re.search(r"^\s*OBS\n(.*?)^\s*END\s*$", text, re.M | re.S)
    layers = re.findall(r"LAYER (\S+) ;", obs.group(1)) if obs else []
    return size, pins, layers


def symbol_pins(path=None):
    """{pin: direction} of an xschem symbol (default: the current cell's)."""
    return dict(re.findall(r"\{name=(\S+) dir=(\S+)\}", Path(path or cells.current().symbol).read_text()))


def check_lef(path=None, bbox=None):
    """Problems (empty when none): a symbol pin missing from the LEF or without shapes, a size
    other than the bounding box (when given)."""
    size, pins, _ = read_lef(path)
    bad = [f"pin {p} not in the LEF" for p in symbol_pins() if not pins.get(p)]
    if bbox:
        w, h = bbox[2] - bbox[0], bbox[3] - bbox[1]
        if abs(size[0] - w) > 1e-3 or abs(size[1] - h) > 1e-3:
            bad.append(f"LEF size {size[0]} x {size[1]} um, layout {w:.3f} x {h:.3f} um")
    return bad


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--variant", default="ok")
    a = ap.parse_args(argv)
    try:
        path, bbox = write_lef(a.variant)
    except env.EnvError as e:
        print(f"scrim: {e}", file=sys.stderr)
        return 2
    bad = check_lef(path, bbox)
    size, pins, obs = read_lef(path)
    print(f"scrim: wrote {path.relative_to(paths.ROOT)}: {size[0]} x {size[1]} um, pins "
          + ", ".join(f"{p} ({'/'.join(sorted({l for l, _ in s}))})" for p, s in pins.items())
          + f"; obstructions on {', '.join(sorted(set(obs)))}")
    for b in bad:
        print(f"scrim: LEF: {b}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
