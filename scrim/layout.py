"""The layout flow, for any cell of the shelf: Python computes the floorplan and the routing and
writes one Magic Tcl script that draws the whole cell; Magic runs it in batch and writes
<cell>.mag and <cell>.gds into build/<cell>/layout/<variant>/ (never committed).

    python -m scrim.layout [--variant NAME]

What the flow does (build): read the cell's sizing table and its floorplan figures
(design_inputs.yaml `layout:`), generate every device with the kit's Magic generators
(scrim.devices; the figures of the kit are scrim.kit's), call the cell's floorplan hook
(cells/<cell>/floorplan.py: `device_specs`, `draw`, optionally `li_gate_devices`), which places,
routes (scrim.router on met1/met2, through `Plan.route`) and returns a drawing, and write that
drawing as Magic Tcl (`tcl`). Pins are labelled as ports in the order of the cell's manifest;
every other net gets a plain label (extraction and the shield check name nets by them).

Variants (planted faults for the checks, in build/ only): the floorplan module's VARIANTS.
"""
import argparse
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import cells, devices, env, magic, router
from .kit import sky130 as kit


def nm(um):
    """um -> integer nm on the manufacturing grid."""
    return int(round(um * 1000 / kit.STEP)) * kit.STEP


@dataclass
class Drawing:
    shapes: list = field(default_factory=list)       # (layer, rect, net)
    instances: list = field(default_factory=list)    # (inst, cell, x, y)
    labels: list = field(default_factory=list)       # (text, layer, rect, port index or None)

    def add(self, layer, rect, net=None):
        self.shapes.append((layer, tuple(int(v) for v in rect), net))

    def via(self, kind, x, y, net, pad=None):
        """A contact of `kind` at (x, y) as Magic draws it (the cut with its minimum
        enclosure) and the metal pads on both sides that the enclosure rules ask for."""
        lo, hi = kit.VIA_STACK[kind]
        half, pads = kit.VIA_SIZE[kind]
        self.add(kind, (x - half, y - half, x + half, y + half), net)
        for m, (px, py) in zip((lo, hi), pads):
            px, py = max(px, (pad or (0, 0))[0]), max(py, (pad or (0, 0))[1])
            self.add(m, (x - px, y - py, x + px, y + py), net)


def bbox(rects):
    rects = list(rects)
    return (min(r[0] for r in rects), min(r[1] for r in rects),
            max(r[2] for r in rects), max(r[3] for r in rects))


def grow(r, d, dy=None):
    dy = d if dy is None else dy
    return (r[0] - d, r[1] - dy, r[2] + d, r[3] + dy)


def minus(r, h):
    """Rectangle r without rectangle h, as up to four rectangles."""
    if h[0] >= r[2] or h[2] <= r[0] or h[1] >= r[3] or h[3] <= r[1]:
        return [r]
    out = []
    if h[1] > r[1]:
        out.append((r[0], r[1], r[2], h[1]))
    if h[3] < r[3]:
        out.append((r[0], h[3], r[2], r[3]))
    y0, y1 = max(r[1], h[1]), min(r[3], h[3])
    if h[0] > r[0]:
        out.append((r[0], y0, h[0], y1))
    if h[2] < r[2]:
        out.append((h[2], y0, r[2], y1))
    return out


def frame(inner, outer):
    return minus(outer, inner)


def shift(r, x, y):
    return (r[0] + x, r[1] + y, r[2] + x, r[3] + y)


def load(cell=None):
    """(sizing table, design_inputs `layout:`) of the cell (default: the current one)."""
    cell = cell or cells.current()
    sizing = yaml.safe_load(cell.sizing_table.read_text())
    fp = yaml.safe_load(cell.design_inputs.read_text())["layout"]
    return sizing, fp


def floorplan(cell=None):
    """The cell's floorplan module (cells/<cell>/floorplan.py); a cell without one has no layout."""
    cell = cell or cells.current()
    mod = cell.module("floorplan")
    if mod is None:
        raise env.EnvError(f"cell {cell.name} has no floorplan.py: no layout to build")
    return mod


def variants(cell=None):
    """{variant: what it plants} of the cell's floorplan ('ok' is the design)."""
    return floorplan(cell).VARIANTS


def out_dir(variant="ok", cell=None):
    """The folder a layout variant is built in: build/<cell>/layout/<variant>."""
    return (cell or cells.current()).build / "layout" / variant


class Plan:
    """What every floorplan keeps while it places and routes: the drawing, the router's
    terminals (net -> list of terminals; a terminal is a list of equivalent (layer, x, y)
    nodes), the via1s drawn at pins, the keep-outs, the devices' origins and the rails. A cell's
    floorplan subclasses it and draws; `route` then connects every net's terminals."""

    def __init__(self, sizing, fp, geoms, variant="ok", cell=None):
        self.s, self.fp, self.g, self.variant = sizing, fp, geoms, variant
        self.cell = cell or cells.current()
        self.pins = self.cell.pins                            # ports, in the manifest's order
        self.clock_nets = tuple(self.cell.nets("clock") or ())
        self.P = nm(fp["grid"])
        self.d = Drawing()
        self.terms = {}          # net -> list of terminals; a terminal is a list of (layer, x, y)
        self.pin_vias = {}       # (x, y) -> net: via1 drawn at a pin
        self.keepouts = []       # (rect, nets or None for all)
        self.place = {}          # inst -> (ox, oy)
        self.rails = {}

    # -- geometry ----------------------------------------------------------------------------
    def up(self, v):
        return -(-v // self.P) * self.P

    def down(self, v):
        return (v // self.P) * self.P

    def port(self, net):
        """Magic's port index of a pin: its place in the manifest's pin list, from 1."""
        return self.pins.index(net) + 1

    def term(self, net, nodes):
        self.terms.setdefault(net, []).append(nodes)

    def pin_via(self, net, x, y):
        self.d.via("via1", x, y, net)
        self.pin_vias[(x, y)] = net
        self.term(net, [(router.M2, x, y)])

    def nets_of(self, inst):
        return self.s["devices"][inst]

    def rail(self, net, x0, x1, y):
        """A met1 rail (drawn by the caller) is one terminal of `net`: any node on it will do."""
        nodes = [(router.M1, x, y) for x in range(self.up(x0 + 130), x1 - 130 + 1, self.P)]
        self.term(net, nodes)
        self.rails[net] = (x0, y - 150, x1, y + 150)

    def net_labels(self):
        """A (non-port) label on every internal net: extraction and the shield check name the
        nets by them. Put on a pin via's met2 pad, or on the net's rail."""
        named = {t for t, *_ in self.d.labels}
        for (x, y), net in sorted(self.pin_vias.items()):
            if net not in named:
                self.d.labels.append((net, "metal2", (x - 50, y - 50, x + 50, y + 50), None))
                named.add(net)
        for net, r in self.rails.items():
            if net not in named:
                self.d.labels.append((net, "metal1", r, None))
                named.add(net)

    # -- routing ---------------------------------------------------------------------------------
    def close_edges(self, grid):
        """Nodes of the routing grid that no net may use besides the drawing's own (the cell's
        edges, where its ring runs); the floorplan says which (default: none)."""

    def route(self):
        """Route every net with more than one terminal on met1/met2 (scrim.router) over a grid
        of pitch P covering the cell (W x H), round what is drawn and the keep-outs."""
        P = self.P
        sp = kit.SPACING
        grid = router.Grid(0, 0, self.W // P + 1, self.H // P + 1, P)
        # obstacles: every met1/met2 shape, its net may use the nodes it covers
        for layer, rect, net in self.d.shapes:
            if layer in ("metal1", "metal2"):
                grid.block_rect(router.M1 if layer == "metal1" else router.M2, rect, net, sp[layer])
        for inst, (ox, oy) in self.place.items():
            g = self.g[inst]
            for r in sum((g.rects.get(k, []) for k in kit.PAD_LAYERS), []):
                grid.block_rect(router.M1, shift(r, ox, oy), None, sp["metal1"])   # pins are reopened below
        for rect, nets in self.keepouts:
            if nets is None:
                for l in (router.M1, router.M2):
                    grid.block_rect(l, rect, None, 0)
            else:
                grid.keepout(rect, nets)
        self.close_edges(grid)
        for (x, y), net in self.pin_vias.items():
            grid.fixed_vias[grid.ij(x, y)] = net
        for net, terms in self.terms.items():     # a pin's own nodes are open to its net
            for t in terms:
                for l, x, y in t:
                    if len(t) == 1:
                        grid.blocked[(l, *grid.ij(x, y))] = {net}
        for net, terms in self.terms.items():
            if len(terms) < 2:
                continue
            grid.pins[net] = [[(l, *grid.ij(x, y)) for l, x, y in t] for t in terms]
        order = sorted(grid.pins, key=lambda n: -sum(len(t) == 1 for t in grid.pins[n]))
        paths = router.route(grid, order)
        for net, ps in paths.items():
            for layer, rect in router.shapes(grid, ps):
                self.d.add(layer, rect, net)
        self.paths = paths
        return self


def fill_notches(shapes):
    """Same-net fill between two shapes of one layer that face each other closer than the
    layer's spacing: Magic merges them silently, the KLayout deck flags the notch (m1.2)."""
    fills = []
    for layer, sp in kit.NOTCH.items():
        rs = [(r, n) for lyr, r, n in shapes if lyr == layer and n]
        for i, (a, na) in enumerate(rs):
            for b, nb in rs[i + 1:]:
                if na != nb:
                    continue
                x0, x1, y0, y1 = max(a[0], b[0]), min(a[2], b[2]), max(a[1], b[1]), min(a[3], b[3])
                if x1 > x0 and 0 < y0 - y1 < sp:        # one above the other
                    fills.append((layer, (x0, y1, x1, y0), na))
                elif y1 > y0 and 0 < x0 - x1 < sp:      # side by side
                    fills.append((layer, (x1, y0, x0, y1), na))
    return fills


def tcl(fl, name):
    """The Magic script that draws the cell `name` from the drawing of `fl` (.d, .W, .H)."""
    um = lambda v: f"{v / 1000:.3f}um"
    box = lambda r: f"box {um(r[0])} {um(r[1])} {um(r[2])} {um(r[3])}"
    out = ["drc off", "snap internal", f"load {name} -force", "box 0 0 0 0"]
    for inst, cell, x, y in fl.d.instances:
        out += [f"getcell {cell} child 0 0 parent {um(x)} {um(y)}", f"identify {inst}", "select clear"]
    shapes = fl.d.shapes + fill_notches(fl.d.shapes)
    for layer in kit.PAINT_ORDER:
        for lyr, r, _ in shapes:
            if lyr == layer:
                out += [box(r), f"paint {layer}"]
    for text, layer, r, port in fl.d.labels:
        out += [box(r), f"label {text} c {layer}"]
        if port:
            out += [f"port make {port}"]
    out += [f"box 0 0 {um(fl.W)} {um(fl.H)}", "property FIXED_BBOX [box values]",
            f"save {name}", f"gds write {name}.gds"]
    return "\n".join(out)


def build(variant="ok", out=None):
    """Generate the current cell's devices, let its floorplan place, route and draw, and have
    Magic write the cell into out_dir(variant) (or `out`); returns the drawing's floorplan
    object with .dir (the folder with <cell>.mag and .gds), .W and .H (nm)."""
    env.check(("magic",))
    cell = cells.current()
    plan = floorplan(cell)
    for need in ("device_specs", "draw"):
        if not callable(getattr(plan, need, None)):
            raise env.EnvError(f"cell {cell.name}: floorplan.py has no {need}(): no layout to build")
    sizing, fp = load(cell)
    out = Path(out or out_dir(variant, cell))
    if out.exists():
        shutil.rmtree(out)              # Magic would re-read stale .mag files
    out.mkdir(parents=True)
    specs = plan.device_specs(sizing, fp, variant)
    li_gate = list(getattr(plan, "li_gate_devices", lambda sizing, fp: [])(sizing, fp))
    geoms = devices.generate({k: v for k, v in specs.items() if k not in li_gate}, out)
    for inst in li_gate:
        geoms[inst] = devices.li_gate_fet(inst, specs[inst], out, set(g.cell for g in geoms.values()))
    fl = plan.draw(sizing, fp, geoms, variant)
    magic.run(tcl(fl, cell.name), out, "draw")
    fl.dir = out
    return fl


def _variant(ap, argv):
    """(current cell, variant) from the command line; an unknown variant is argparse's error."""
    a = ap.parse_args(argv)
    cell = cells.current()
    known = variants(cell)
    if a.variant not in known:
        ap.error(f"argument --variant: invalid choice: {a.variant!r} (choose from "
                 + ", ".join(repr(v) for v in sorted(known)) + ")")
    return cell, a.variant


def check_cli(doc, argv, check):
    """Command line of a layout check: --variant NAME (built first if its GDS is missing);
    check(folder) returns (passed, text). Exit 0 on a pass, 1 on a fail, 2 when a tool fails."""
    ap = argparse.ArgumentParser(description=doc.splitlines()[0])
    ap.add_argument("--variant", default="ok")
    try:
        cell, variant = _variant(ap, argv)
        folder = out_dir(variant, cell)
        if not (folder / f"{cell.name}.gds").is_file():
            build(variant)
        passed, text = check(folder)
    except (env.EnvError, router.RoutingError) as e:
        print(f"scrim: {e}", file=sys.stderr)
        return 2
    print(text)
    return 0 if passed else 1


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--variant", default="ok")
    try:
        cell, variant = _variant(ap, argv)
        fl = build(variant)
    except (env.EnvError, router.RoutingError) as e:
        print(f"scrim: {e}", file=sys.stderr)
        return 2
    print(f"scrim: {fl.dir / (cell.name + '.mag')}: {fl.W / 1000:.2f} x {fl.H / 1000:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
