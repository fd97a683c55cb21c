"""Single devices of th_boot drawn by the kit's Magic device generators, and what the layout
needs to know of each: where its source/drain pads, gate pad and guard-ring rail are.

The kit's generators (magic::gencell sky130::...) draw one transistor with its own guard ring
(p-tap for an nfet, n-tap in n-well for a pfet) or one MIM capacitor. Pass 1 of the layout
generator runs them once in a scratch cell and reads the .mag files back; pass 2 places the same
cells with getcell. Coordinates are integers in nm, relative to the device's origin.
"""
from dataclasses import dataclass, field
from pathlib import Path

from . import magic

SD_LAYERS = ("metal1", "viali")


def rect_union_bbox(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects),
            max(r[2] for r in rects), max(r[3] for r in rects))


def touching(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def components(rects):
    """Groups of touching rectangles (union-find), each as its bounding box."""
    parent = list(range(len(rects)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i in range(len(rects)):
        for j in range(i + 1, len(rects)):
            if touching(rects[i], rects[j]):
                parent[find(i)] = find(j)
    groups = {}
    for i, r in enumerate(rects):
        groups.setdefault(find(i), []).append(r)
    return [rect_union_bbox(g) for g in groups.values()]


@dataclass
class FetGeom:
    """Pads of one generated transistor (nm, device origin). `face` is the side of its gate
    contact: 'up' (topc) or 'down' (botc); the guard ring's met1 rail is on the other side."""
    cell: str
    face: str
    left: tuple          # met1 bbox of the left source/drain pad
    right: tuple
    gate: tuple          # met1 bbox of the gate contact pad
    rail: tuple          # met1 bbox of the guard-ring rail (vias to the ring on one side)
    ring: tuple          # outer bbox of the tap ring (psubdiff/nsubdiff)
    well: tuple          # pwell or nwell bbox
    diff: tuple
    rects: dict = field(repr=False, default=None)


@dataclass
class CapGeom:
    cell: str
    capm: tuple          # MIM top-plate outline (mimcap)
    bottom: tuple        # met3 bottom plate bbox
    top_m4: tuple        # met4 over the top-plate contact
    rects: dict = field(repr=False, default=None)


def gencell_args(kind, d, face=None):
    """Parameters of magic::gencell for a FET (guard ring with its met1 rail on the side away
    from the gate) or a MIM capacitor."""
    if kind == "cap":
        return f"w {d['w']} l {d['l']}"
    up = face == "up"
    return (f"w {d['w']} l {d['l']} nf {d['nf']} m {d['mult']} topc {int(up)} botc {int(not up)} "
            f"viagb {100 if up else 0} viagt {0 if up else 100}")


def fet_geom(cell, face, rects):
    pads = components(rects.get("metal1", []) + rects.get("viali", []))
    diff = rect_union_bbox(rects.get("ndiff", []) + rects.get("pdiff", []))
    ring = rect_union_bbox(rects.get("psubdiff", []) + rects.get("nsubdiff", []) +
                           rects.get("psubdiffcont", []) + rects.get("nsubdiffcont", []))
    well = rect_union_bbox(rects.get("pwell", []) + rects.get("nwell", []))
    cy = lambda r: (r[1] + r[3]) / 2
    cx = lambda r: (r[0] + r[2]) / 2
    sd = [p for p in pads if diff[1] <= cy(p) <= diff[3]]
    other = [p for p in pads if not diff[1] <= cy(p) <= diff[3]]
    rail = [p for p in other if p[0] < diff[0] and p[2] > diff[2]]
    gate = [p for p in other if p not in rail]
    assert len(sd) == 2 and len(rail) == 1 and len(gate) == 1, (cell, pads)
    left, right = sorted(sd, key=cx)
    return FetGeom(cell, face, left, right, gate[0], rail[0], ring, well, diff, rects)


def cap_geom(cell, rects):
    return CapGeom(cell, rect_union_bbox(rects["mimcap"]), rect_union_bbox(rects["metal3"]),
                   rect_union_bbox([r for r in rects["metal4"]
                                    if touching(r, rect_union_bbox(rects["mimcapcontact"]))]),
                   rects)


def generate(specs, workdir):
    """specs: {instance: (kind, type, params dict, face)}. Runs the kit generators once in a
    scratch cell in workdir (which must be clean: Magic re-reads stale .mag files) and returns
    {instance: FetGeom | CapGeom}."""
    # one generator call per distinct device (the kit reuses a cell for equal parameters and
    # then places no new instance)
    keys = {inst: (kind, typ, gencell_args(kind, d, face)) for inst, (kind, typ, d, face) in specs.items()}
    first = {}
    for inst, k in keys.items():
        first.setdefault(k, inst)
    lines = ["drc off", "cellname rename (UNNAMED) scratch"]
    for k, inst in first.items():
        lines += ["load scratch", "box 0 0 0 0",
                  f"magic::gencell sky130::sky130_fd_pr__{k[1]} {inst} {k[2]}",
                  "load scratch", f'puts "CELLOF {inst} [instance list celldef {inst}]"']
    lines.append("writeall force")
    log = magic.run("\n".join(lines), workdir, "devices")
    cells = dict(ln.split()[1:3] for ln in log.splitlines() if ln.startswith("CELLOF "))
    out = {}
    for inst, (kind, typ, d, face) in specs.items():
        cell = cells[first[keys[inst]]]
        rects = magic.read_mag(Path(workdir) / f"{cell}.mag")
        out[inst] = cap_geom(cell, rects) if kind == "cap" else fet_geom(cell, face, rects)
    return out
