"""Guard-ring and hold-node shield check on the GDS (klayout.db, net-aware through
LayoutToNetlist and the net labels the generator writes).

Ring: the cell's tap (65/44) must contain a closed ring (a polygon with a hole) whose inside
holds every diffusion, tap, poly and well shape of the cell; the ring is p-tap (psdm, no n-well
over it) and its net is vss.

Shield (the coupling path it guards against: a clock edge on trk, the internal phases or the
bootstrap's gate-drive nodes couples charge into the hold node through the fringe and overlap
capacitance between their wires and vhold's wires or CH's top plate; Q = C_couple x dV lands
on C_hold as an extra pedestal or as hold-time noise):
  1. keep-off: no clock-net shape on any conductor (diffusion, poly, li, met1-met4) within
     `shield_keep` of the hold node's routing (vhold on met2-met4 and CH's top plate);
  2. CH's top plate (capm on vhold) lies wholly over met3 at vss (the bottom plate faces the
     substrate and everything below);
  3. collar: the band 0.5-0.8 um around vhold's met4 (top plate and route) is vss met4, so the
     lateral fringe of the route and of the plate ends on the shield;
  4. floor: under vhold's met4 route there is vss met3 everywhere but the via stack's own hole.

    python -m scrim.shieldcheck [--variant ok]      # exit 1 if anything is missing
"""
import sys

import yaml

from . import paths

L = {"diff": (65, 20), "tap": (65, 44), "nwell": (64, 20), "dnwell": (64, 18), "poly": (66, 20),
     "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
     "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
     "capm": (89, 44), "psdm": (94, 20)}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
COLLAR = (0.5, 0.8)     # um
STACK_HOLE = 0.35       # um around the vhold met3 pad of the via stack


def _extract(gds):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    top.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    raw = {k: l2n.make_layer(ly.layer(*v), k) for k, v in L.items()}
    sd = raw["diff"] - raw["poly"]
    via3_cap = raw["via3"] & raw["capm"]
    via3_m3 = raw["via3"] - raw["capm"]
    for name, reg in (("sd", sd), ("via3_cap", via3_cap), ("via3_m3", via3_m3)):
        l2n.register(reg, name)
    lay = dict(raw, sd=sd, via3_cap=via3_cap, via3_m3=via3_m3)
    conductors = ["sd", "tap", "poly", "licon", "li", "mcon", "met1", "via", "met2", "via2",
                  "met3", "via3_m3", "via3_cap", "met4", "capm"]
    for c in conductors:
        l2n.connect(lay[c])
    for a, b in (("sd", "licon"), ("tap", "licon"), ("poly", "licon"), ("licon", "li"),
                 ("li", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"),
                 ("met2", "via2"), ("via2", "met3"), ("met3", "via3_m3"), ("via3_m3", "met4"),
                 ("capm", "via3_cap"), ("via3_cap", "met4")):
        l2n.connect(lay[a], lay[b])
    for k, v in TEXT.items():
        t = l2n.make_text_layer(ly.layer(*v), k + "_text")
        l2n.connect(lay[k], t)
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(top.name)
    return db, ly, top, l2n, circ, lay


def check(gds, keep=None, clock_nets=None):
    """Returns (ok, [findings]) for the ring and the shield of the layout in `gds`."""
    from . import layout
    keep = keep if keep is not None else yaml.safe_load(paths.DESIGN_INPUTS.read_text())["layout"]["shield_keep"]
    clock_nets = clock_nets or layout.CLOCK_NETS
    db, ly, top, l2n, circ, lay = _extract(gds)
    dbu = ly.dbu
    um = lambda v: int(round(v / dbu))
    out = []

    def net_region(name, layer):
        net = circ.net_by_name(name)
        if net is None:
            return None
        return l2n.shapes_of_net(net, lay[layer], True)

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
        if net is None or net.name != "vss":
            out.append(f"ring: its net is {net.name if net else 'none'}, not vss")

    # --- shield ---------------------------------------------------------------------------
    vh = {k: net_region("vhold", k) for k in ("met2", "met3", "met4", "capm")}
    if any(v is None for v in vh.values()):
        out.append("shield: no net named vhold in the layout")
        return not out, out
    vss = {k: net_region("vss", k) for k in ("met3", "met4")}
    routing = vh["met2"] + vh["met3"] + vh["met4"] + vh["capm"]
    halo = routing.sized(um(keep))
    names = {n.name for n in circ.each_net() if n.name}
    for name in clock_nets:
        if name not in names:
            out.append(f"shield: no net named {name} (unlabelled, or merged with another net: "
                       + ", ".join(sorted(n for n in names if name in n.split(","))) + ")")
            continue
        for layer in ("sd", "poly", "li", "met1", "met2", "met3", "met4"):
            r = net_region(name, layer)
            if r is None:
                continue
            hit = r & halo
            if not hit.is_empty():
                b = hit.bbox()
                out.append(f"shield: clock net {name} on {layer} within {keep} um of the hold node "
                           f"at ({b.left * dbu:.2f}, {b.bottom * dbu:.2f})")
    if vh["capm"].is_empty():
        out.append("shield: no MIM top plate on vhold")
    elif not (vh["capm"] - (vss["met3"] or db.Region())).is_empty():
        out.append("shield: CH's top plate is not wholly over a vss met3 bottom plate")
    m4 = vh["met4"].merged()
    collar = m4.sized(um(COLLAR[1])) - m4.sized(um(COLLAR[0]))
    bare = collar - (vss["met4"] or db.Region())
    if not bare.is_empty():
        b = bare.bbox()
        out.append(f"shield: vss met4 does not surround vhold's met4 ({bare.area() * dbu * dbu:.2f} um2 "
                   f"of the {COLLAR[0]}-{COLLAR[1]} um collar bare, first near ({b.left * dbu:.2f}, {b.bottom * dbu:.2f}))")
    floor = m4 - (vss["met3"] or db.Region()) - vh["met3"].sized(um(STACK_HOLE))
    if not floor.is_empty():
        b = floor.bbox()
        out.append(f"shield: vhold's met4 route has no vss met3 floor under {floor.area() * dbu * dbu:.2f} um2 "
                   f"near ({b.left * dbu:.2f}, {b.bottom * dbu:.2f})")
    return not out, out


def main(argv=None):
    from . import layout

    def run(folder):
        ok, findings = check(folder / f"{paths.CELL_NAME}.gds")
        return ok, f"scrim: ring and shield {'OK' if ok else 'FAIL'}" + "".join(f"\n  {f}" for f in findings)
    return layout.check_cli(__doc__, argv, run)


if __name__ == "__main__":
    sys.exit(main())
