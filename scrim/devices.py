"""Single devices drawn by the kit's Magic device generators, and what the layout needs to know
of each: where its source/drain pads, gate pad and guard-ring rail are.

The kit's generators (magic::gencell, named by scrim.kit) draw one transistor with its own guard
ring (p-tap for an nfet, n-tap in n-well for a pfet) or one MIM capacitor. Pass 1 of the layout
generator runs them once in a scratch cell and reads the .mag files back; pass 2 places the same
cells with getcell. Coordinates are integers in nm, relative to the device's origin.
"""
import shutil
from dataclasses import dataclass, field
from pathlib import Path

from . import env, magic
from .kit import sky130 as kit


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
    from the gate) or a MIM capacitor: the kit's (scrim.kit)."""
    return kit.gencell_params(kind, d, face)


def _layers(rects, layers):
    return sum((rects.get(k, []) for k in layers), [])


def fet_geom(cell, face, rects):
    pads = components(_layers(rects, kit.PAD_LAYERS))
    diff = rect_union_bbox(_layers(rects, kit.DIFF_LAYERS))
    ring = rect_union_bbox(_layers(rects, kit.TAP_LAYERS))
    well = rect_union_bbox(_layers(rects, kit.WELL_LAYERS))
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
    mim = kit.MIM_LAYERS
    return CapGeom(cell, rect_union_bbox(rects[mim["top"]]), rect_union_bbox(rects[mim["bottom"]]),
                   rect_union_bbox([r for r in rects[mim["over"]]
                                    if touching(r, rect_union_bbox(rects[mim["contact"]]))]),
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
                  f"magic::gencell {kit.gencell(k[1])} {inst} {k[2]}",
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


def li_gate_fet(inst, spec, out, taken):
    """Generate the FET `inst` (spec as in `generate`) with its gate leaving the device on li
    (kit.li_gate_params: its poly contact on li only, no li on the gate side of its guard ring)
    in its own scratch folder, copy its cell into `out` and return its FetGeom; the gate is the
    li of its poly contact. `taken`: the cell names of the other devices (a clash is an error:
    this Magic process names its cell without knowing theirs)."""
    kind, typ, d, face = spec
    work = Path(out) / f"li_gate_{inst}"
    work.mkdir()
    args = gencell_args(kind, d, face) + " " + kit.li_gate_params(face)
    log = magic.run("\n".join([
        "drc off", "cellname rename (UNNAMED) scratch", "load scratch", "box 0 0 0 0",
        f"magic::gencell {kit.gencell(typ)} SW {args}", "load scratch",
        'puts "CELLOF SW [instance list celldef SW]"', "writeall force"]), work, "devices")
    cell = [ln.split()[2] for ln in log.splitlines() if ln.startswith("CELLOF SW ")][0]
    if cell in taken:
        raise env.EnvError(f"generated li-gate cell {cell} of {inst} has the name of another device cell")
    shutil.copyfile(work / f"{cell}.mag", Path(out) / f"{cell}.mag")
    r = magic.read_mag(work / f"{cell}.mag")
    pads = components(_layers(r, kit.PAD_LAYERS))
    diff = rect_union_bbox(_layers(r, kit.DIFF_LAYERS))
    sd = sorted((p for p in pads if diff[1] <= (p[1] + p[3]) / 2 <= diff[3]), key=lambda p: p[0] + p[2])
    rail = [p for p in pads if p[0] < diff[0] and p[2] > diff[2]]
    heads = [c for c in components(r.get(kit.LI, []) + r[kit.POLY_CONTACT])
             if any(touching(c, pc) for pc in r[kit.POLY_CONTACT])]
    assert len(sd) == 2 and len(rail) == 1 and len(heads) == 1, (cell, pads, heads)
    ring = rect_union_bbox(_layers(r, kit.TAP_LAYERS))
    well = rect_union_bbox(_layers(r, kit.WELL_LAYERS))
    return FetGeom(cell, face, sd[0], sd[1], heads[0], rail[0], ring, well, diff, r)
