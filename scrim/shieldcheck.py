"""Guard-ring and hold-node shield check on the GDS (klayout.db, net-aware through
LayoutToNetlist and the net labels the layout flow writes). Nets and devices are the current
cell's: the hold node is the manifest's `hold` net, the clock nets its `clock` nets, the ground
its ground pin; the hold switch, its capacitor and the keep-off distance come from
design_inputs.yaml `layout:` (hold.switch, hold.cap, shield_keep). Layers are the kit's. A net
is every piece of the layout that carries its label: pieces the layout does not connect are
separate nets of the same name in the extraction, and all of them are measured.

Ring: the cell's tap must contain a closed ring (a polygon with a hole) whose inside holds every
diffusion, tap, poly and well shape of the cell; the ring is p-tap (psdm, no n-well over it)
and its net is the ground.

Shield (the coupling path it guards against: a clock edge on a logic phase or on a bootstrap
gate-drive node couples charge into the hold node through the fringe and overlap capacitance
between their wires and the hold node's wires or the hold capacitor's top plate; Q = C_couple x
dV lands on the hold capacitor as an extra pedestal or as hold-time noise):
  1. keep-off: no clock-net shape on any conductor (diffusion, tap, poly, licon, li, mcon, met1,
     via, met2, via2, met3, via3, met4, capm) comes within `shield_keep` of any shape of the
     hold node on any layer it uses (its diffusion, li, met1 stub, via stack, met4 route and the
     capacitor's top plate: every conductor layer that carries the hold net in the GDS).
     Distances are Euclidean, in the plane, across layers; an overlap or a touch counts as 0;
  2. the hold capacitor's top plate (capm on the hold net) lies wholly over met3 at ground (the
     bottom plate faces the substrate and everything below);
  3. collar: the band 0.5-0.8 um around the hold net's met4 (top plate and route) is ground
     met4, so the lateral fringe of the route and of the plate ends on the shield;
  4. floor: under the hold net's met4 route there is ground met3 everywhere but the via stack's
     own hole.

The one exemption from 1 (GATE_EXEMPT): the hold switch's own gate against its own source.
Exempt shapes: those of the switch's gate net on poly, licon and li that lie inside the switch
instance's bounding box, and only those; exempt means they are left out of the clock shapes
measured (clipped at the box edge). The instance is the one named hold.switch, found by the
instance name Magic writes into the GDS (property 61); its box is the kit generator's cell as
placed (the implant round its tap ring). What lies in it: the switch's poly gate over its
diffusion, the poly end cap with its poly contact (licon), and the li of that contact up to the
box edge. Why: the hold node is the switch's source diffusion, 0.06 um from that gate poly by
construction, and the source contact and any conductor leaving it pass within 1 um of the gate
electrode and its contact inside a device 2 um wide; that coupling is the transistor's own
gate-source capacitance (overlap, fringe to its contacts), which the device model and the
extracted netlist carry and the pedestal figures include. Not exempt: the gate net outside the
box (its li runner too, where it leaves the box), its mcon, met1, vias and met2 anywhere (the
gate pad and its routing keep shield_keep from every hold-node shape, the source contact
included: the layout takes the gate out on li for that), every other clock net everywhere
(inside the box too), and no hold-node shape is ever exempt (source contact, met1 stub, stack,
route and plate are all measured). Without an instance of that name nothing is exempt.

    python -m scrim.shieldcheck [--variant ok]      # exit 1 if anything is missing
"""
import re
import sys

from . import cells, layout
from .kit import sky130 as kit

L = kit.GDS              # (layer, datatype) of the drawing layers
TEXT = kit.GDS_TEXT      # and of the label purposes
COLLAR = (0.5, 0.8)     # um
STACK_HOLE = 0.35       # um around the hold net's met3 pad of the via stack
# conductor layers as extracted (sd: diffusion outside poly; via3 split at the MIM top plate)
CONDUCTORS = kit.CONDUCTORS
SHOWN = kit.SHOWN
GATE_EXEMPT = ("poly", "licon", "li")    # the switch's gate net, inside the switch's bbox only
INSTANCE_NAME = 61                        # GDS property Magic writes the instance name into


def _extract(gds):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    boxes = {}
    for inst in top.each_inst():
        name = inst.property(INSTANCE_NAME)
        if name:
            boxes.setdefault(str(name), []).append(inst.bbox())
    top.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    raw = {k: l2n.make_layer(ly.layer(*v), k) for k, v in L.items()}
    derived = {name: (raw[a] - raw[b]) if op == "not" else (raw[a] & raw[b])
               for name, (a, op, b) in kit.DERIVED.items()}
    for name, reg in derived.items():
        l2n.register(reg, name)
    lay = dict(raw, **derived)
    for c in CONDUCTORS:
        l2n.connect(lay[c])
    for a, b in kit.CONNECT:
        l2n.connect(lay[a], lay[b])
    for k, v in TEXT.items():
        t = l2n.make_text_layer(ly.layer(*v), k + "_text")
        l2n.connect(lay[k], t)
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(top.name)
    return db, ly, top, l2n, circ, lay, boxes


def design(cell=None):
    """What the check needs of the cell: {keep (shield_keep, um), switch (the hold switch's
    instance), gate_net (its gate's net), cap (the hold capacitor), hold (the hold net), ground
    (the ground pin), clock_nets} from its manifest, design inputs and sizing."""
    cell = cell or cells.current()
    sizing, fp = layout.load(cell)
    sw = fp["hold"]["switch"]
    return {"keep": fp["shield_keep"], "switch": sw, "gate_net": sizing["devices"][sw]["g"],
            "cap": fp["hold"].get("cap"), "hold": cell.nets("hold"), "ground": cell.pins_of("ground")[0],
            "clock_nets": tuple(cell.nets("clock") or ())}


def keep_off(ex, keep, clock_nets, switch, gate_net, hold):
    """Findings of rule 1 (keep-off) on an extracted layout `ex` (_extract's result) for the
    hold net `hold`."""
    db, ly, top, l2n, circ, lay, boxes = ex
    dbu = ly.dbu
    out = []
    vh_nets = nets_named(circ, hold)
    if not vh_nets:
        return [f"shield: no net named {hold} in the layout"]
    vh = {c: shapes_of(db, l2n, vh_nets, lay[c]) for c in CONDUCTORS}
    vh = {c: r for c, r in vh.items() if not r.is_empty()}
    hold = db.Region()
    for r in vh.values():
        hold += r
    hold.merge()
    exempt = db.Region()
    for b in boxes.get(switch, []) if switch else []:
        exempt.insert(b)
    names = {n.name for n in circ.each_net() if n.name}
    d = int(round(keep / dbu))
    for name in clock_nets:
        if name not in names:
            out.append(f"shield: no net named {name} (unlabelled, or merged with another net: "
                       + ", ".join(sorted(n for n in names if name in n.split(","))) + ")")
            continue
        nets = nets_named(circ, name)
        for layer in CONDUCTORS:
            r = shapes_of(db, l2n, nets, lay[layer])
            if name == gate_net and layer in GATE_EXEMPT and not exempt.is_empty():
                r = r - exempt
            if r.is_empty():
                continue
            dist, where, victim = _nearest(db, r, hold, vh, d)
            if dist is not None:
                out.append(f"shield: clock net {name} on {SHOWN.get(layer, layer)} {dist * dbu:.3f} um from "
                           f"the hold node's {SHOWN.get(victim, victim)} (keep {keep} um) at "
                           f"({where[0] * dbu:.2f}, {where[1] * dbu:.2f})")
    return out


def nets_named(circ, name):
    """Every net of the extracted layout that carries the label `name`: pieces the layout does
    not connect are separate nets with the same name, and each of them is measured (not only
    the first one found)."""
    return [n for n in circ.each_net() if n.name == name]


def shapes_of(db, l2n, nets, layer):
    """The merged shapes of all `nets` on one extracted `layer`."""
    r = db.Region()
    for n in nets:
        r += l2n.shapes_of_net(n, layer, True)
    return r.merged()


def nearest_clock(gds, reach=3.0):
    """The closest approach of any clock-net shape (the exemption applied) to the hold node,
    as rule 1 measures it: (um, finding text), or (None, None) beyond `reach` um."""
    d = design()
    found = []
    for f in keep_off(_extract(gds), reach, d["clock_nets"], d["switch"], d["gate_net"], d["hold"]):
        m = re.search(r" on \S+ ([0-9.]+) um from", f)
        if m:
            found.append((float(m.group(1)), f.split("shield: clock net ", 1)[1].split(" (keep")[0]))
    return min(found) if found else (None, None)


def _nearest(db, r, hold, vh, d):
    """(distance, point, hold-node layer) of the closest approach of region r to the hold node
    under d (dbu, Euclidean; overlap or touch is 0), or (None, None, None)."""
    if not r.interacting(hold).is_empty():
        for c, v in vh.items():
            hit = r.interacting(v)
            if not hit.is_empty():
                b = (hit & v).bbox() if not (hit & v).is_empty() else hit.bbox()
                return 0, (b.left, b.bottom), c
    best = (None, None, None)
    if r.separation_check(hold, d, False, db.Metrics.Euclidian).is_empty():
        return best
    for c, v in vh.items():
        for ep in r.separation_check(v, d, False, db.Metrics.Euclidian).each():
            if best[0] is None or ep.distance() < best[0]:
                p = ep.first.p1
                best = (ep.distance(), (p.x, p.y), c)
    return best


def check(gds, keep=None, clock_nets=None, switch=None, gate_net=None, hold=None, ground=None, cap=None):
    """Returns (ok, [findings]) for the ring and the shield of the layout in `gds`. Every
    argument left None is the current cell's (design()): keep (shield_keep), clock_nets, the
    hold switch and its gate net, the hold net, the ground net, the hold capacitor's name (for
    the findings)."""
    given = {"keep": keep, "clock_nets": clock_nets, "switch": switch, "gate_net": gate_net,
             "hold": hold, "ground": ground, "cap": cap}
    if any(v is None for v in given.values()):
        d = design()
        given = {k: (d[k] if v is None else v) for k, v in given.items()}
    keep, clock_nets, switch, gate_net = given["keep"], given["clock_nets"], given["switch"], given["gate_net"]
    hold, ground = given["hold"], given["ground"]
    cap = given["cap"] or "the hold capacitor"
    ex = _extract(gds)
    db, ly, top, l2n, circ, lay, boxes = ex
    dbu = ly.dbu
    um = lambda v: int(round(v / dbu))
    out = []

    def net_region(name, layer):
        nets = nets_named(circ, name)
        return shapes_of(db, l2n, nets, lay[layer]) if nets else None

    # --- ring -----------------------------------------------------------------------------
    taps = lay["tap"].merged()
    ring = None
    for poly in taps.each():
        if poly.holes() and (ring is None or poly.bbox().area() > ring.bbox().area()):
            ring = poly
    if ring is None:
        out.append("ring: no closed tap ring in the layout")
    else:
        inside = db.Region(db.Polygon([p for p in ring.each_point_hull()])) - db.Region(ring)
        stuff = (lay["diff"] + lay["poly"] + lay["nwell"] + lay["dnwell"] + (lay["tap"] - db.Region(ring)))
        outside = stuff - inside
        if not outside.is_empty():
            b = outside.bbox()
            out.append(f"ring: shapes outside the ring at ({b.left * dbu:.2f}, {b.bottom * dbu:.2f})")
        if not (db.Region(ring) & lay["nwell"]).is_empty() or (db.Region(ring) - lay["psdm"]).area() > 0:
            out.append("ring: not a p-tap everywhere (n-well over it or no p+ implant)")
        p = ring.bbox().p1
        net = l2n.probe_net(lay["tap"], db.DPoint(p.x * dbu + 0.05, p.y * dbu + 0.05))
        if net is None or net.name != ground:
            out.append(f"ring: its net is {net.name if net else 'none'}, not {ground}")

    # --- shield ---------------------------------------------------------------------------
    out += keep_off(ex, keep, clock_nets, switch, gate_net, hold)
    vh = {k: net_region(hold, k) for k in ("met3", "met4", "capm")}
    if any(v is None for v in vh.values()):
        return not out, out
    gnd = {k: net_region(ground, k) for k in ("met3", "met4")}
    if vh["capm"].is_empty():
        out.append(f"shield: no MIM top plate on {hold}")
    elif not (vh["capm"] - (gnd["met3"] or db.Region())).is_empty():
        out.append(f"shield: {cap}'s top plate is not wholly over a {ground} met3 bottom plate")
    m4 = vh["met4"].merged()
    collar = m4.sized(um(COLLAR[1])) - m4.sized(um(COLLAR[0]))
    bare = collar - (gnd["met4"] or db.Region())
    if not bare.is_empty():
        b = bare.bbox()
        out.append(f"shield: {ground} met4 does not surround {hold}'s met4 ({bare.area() * dbu * dbu:.2f} um2 "
                   f"of the {COLLAR[0]}-{COLLAR[1]} um collar bare, first near ({b.left * dbu:.2f}, {b.bottom * dbu:.2f}))")
    floor = m4 - (gnd["met3"] or db.Region()) - vh["met3"].sized(um(STACK_HOLE))
    if not floor.is_empty():
        b = floor.bbox()
        out.append(f"shield: {hold}'s met4 route has no {ground} met3 floor under {floor.area() * dbu * dbu:.2f} um2 "
                   f"near ({b.left * dbu:.2f}, {b.bottom * dbu:.2f})")
    return not out, out


def main(argv=None):
    def run(folder):
        ok, findings = check(folder / f"{cells.current().name}.gds")
        return ok, f"scrim: ring and shield {'OK' if ok else 'FAIL'}" + "".join(f"\n  {f}" for f in findings)
    return layout.check_cli(__doc__, argv, run)


if __name__ == "__main__":
    sys.exit(main())
