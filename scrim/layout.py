"""Layout of th_boot: Python computes the floorplan and the routing and writes one Magic Tcl
script that draws the whole cell; Magic runs it in batch and writes th_boot.mag and th_boot.gds
into build/layout/<variant>/ (never committed).

    python -m scrim.layout [--variant NAME]

What is drawn (floorplan in design_inputs.yaml `layout:`, sizes from sizing.yaml):
- every transistor by the kit's device generator, each with its own tap ring; rows of nfets
  (p-substrate, vss), vdd pfets (one n-well) and the switch group (MS, MIN, MXN, MPR) in an
  isolated p-well (body bb) inside a deep n-well with its n-well ring (0.4 out, 1.03 in) tied
  to the vdd n-well; the boost pfets (MP, MCHG) in their own n-well at bt, under CB;
- the MIM capacitors CH and CB by the generator, hold capacitor top-left;
- the hold node: the switch's source (vhold) leaves on met1 away from its gate, climbs a via
  stack to met4 and runs into CH's top plate. The shield: CH's met3 bottom plate (vss) is
  extended under the whole met4 route (floor), and a vss met4 ring surrounds the top plate and
  continues as two rails along the route and around the stack. No clock net comes within
  `shield_keep` of any hold-node shape (router keep-outs round the route, the stub with the
  source pad, and the plate; the input vin is kept off the stub beside the device too);
- the switch's gate (gb) leaves its device on li: MS is generated with its poly contact on li
  only and no li on the gate side of its guard ring (switch_gen), and its li runs out of the
  device along the drain column to a met1/via1 pin `switch_gate_drop` rows further out, so that
  gb's met1 and met2 keep `shield_keep` from the source (vhold) as the shield check asks;
- a p-tap guard ring (vss) around the whole cell, its bottom side the vss rail;
- routing by scrim.router on met1/met2, pins labelled as in the schematic, internal nets too.

Variants (planted faults for the checks, in build/ only): see VARIANTS.
"""
import argparse
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import devices, env, magic, paths, router

OUT = paths.BUILD / "layout"
CELL = paths.CELL_NAME
PORTS = ["vin", "trk", "slp", "vhold", "vdd", "vss"]
# Nets that move at the clock edges: the logic phases and the bootstrap's gate-drive nodes
# (trk, the internal phases, the boosted gate and the nodes that switch with it).
CLOCK_NETS = ("trk", "slp", "trkb", "trki", "n2", "holdi", "holdb", "holdb_pd", "gb", "xg", "bt", "yp")
HAND_ROUTED = ("vhold",)    # drawn by Floorplan.hold (stack and shielded met4), not by the router
TAP_W = 290          # guard-ring tap width
VIA_STACK = {"via1": ("metal1", "metal2"), "via2": ("metal2", "metal3"), "via3": ("metal3", "metal4")}
# half-size of the contact as Magic paints it, and the half-sizes (x, y) of the pads below and
# above: via1 0.26 with 0.26 x 0.32 pads (via.5a), via2 0.28 with met2 +0.045 one way (via2.4a)
# and met3 +0.025 (met3.4), via3 0.32 with met4 +0.005 (via3.4)
VIA_SIZE = {"via1": (130, ((130, 160), (130, 160))), "via2": (140, ((190, 190), (190, 190))),
            "via3": (160, ((190, 190), (190, 190)))}
SHIELD_GAP, SHIELD_W = 450, 400   # met4 shield off the hold node (wide-metal spacing 0.4, met4.5a/b), its width
STACK_M3 = (250, 250)     # met3 pad of a via stack: met3 minimum area 0.24 um2 (met3.6)
CAPM_11 = 1340            # MIM top plate to another capacitor's (unrelated) met3: Magic's capm.11
STEP = 5                  # manufacturing grid
VARIANTS = {
    "ok": "the cell as designed",
    "noring": "no guard ring around the cell (the ring and shield check must fail)",
    "noshield": "no met3 floor and no met4 ring/rails around the hold node (the shield check must fail)",
    "open_boost": "the boost net bt opened between CB's top plate and the boost pfets (LVS must fail)",
    "short": "vhold shorted to the boosted gate gb on li, the switch's source contact to its gate contact (LVS must fail)",
    "missize": "the switch MS drawn at W = 2 x its schematic width (LVS must report a property error)",
    "mimspace": "CB alone moved towards CH until its top plate is 1.335 um from CH's bottom plate, one grid step "
                "under capm.11, the capacitor-to-capacitor spacing that binds here (Magic must flag it; "
                "KLayout's deck has no such rule)",
    "mimstack": "CB alone moved down until its top plate is 1.335 um from the bt via stack's met3 pad, one grid "
                "step under Magic's capm.11 and KLayout's capm.2b_a (1.195 um from its bottom plate): both decks must flag it",
    "clocknear": "a met1 spur of the boosted gate gb run from its pin to 0.5 um from the switch's source pad, vhold (the shield check must fail)",
    "floatplate": "CH's bottom plate left without its tie to vss (the shield check must fail)",
}


def nm(um):
    return int(round(um * 1000 / 5)) * 5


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
        lo, hi = VIA_STACK[kind]
        half, pads = VIA_SIZE[kind]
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


def load():
    sizing = yaml.safe_load(paths.SIZING_TABLE.read_text())
    fp = yaml.safe_load(paths.DESIGN_INPUTS.read_text())["layout"]
    return sizing, fp


def device_specs(sizing, fp, variant="ok"):
    """{instance: (kind, type, params, face)} for the device generator."""
    face = {}
    for row in fp["rows"]:
        for d in row["devices"]:
            face[d] = row["face"]
    for d in fp["boost"]["devices"]:
        face[d] = fp["boost"]["face"]
    specs = {}
    for n, d in sizing["devices"].items():
        d = dict(d)
        if variant == "missize" and n == fp["hold"]["switch"]:
            d["w"] = round(2 * d["w"], 3)
        specs[n] = ("fet", d["type"], d, face[n])
    for n, c in sizing["capacitors"].items():
        specs[n] = ("cap", c["type"], c, None)
    return specs


class Floorplan:
    """Places devices, rails, wells, capacitors and the hold-node shield; collects router pins."""

    def __init__(self, sizing, fp, geoms, variant="ok"):
        self.s, self.fp, self.g, self.variant = sizing, fp, geoms, variant
        self.P = nm(fp["grid"])
        self.d = Drawing()
        self.terms = {}          # net -> list of terminals; a terminal is a list of (layer, x, y)
        self.pin_vias = {}       # (x, y) -> net: via1 drawn at a pin
        self.keepouts = []       # (rect, nets or None for all)
        self.place = {}          # inst -> (ox, oy)
        self.rails = {}

    # -- helpers ----------------------------------------------------------------------------
    def up(self, v):
        return -(-v // self.P) * self.P

    def down(self, v):
        return (v // self.P) * self.P

    def term(self, net, nodes):
        self.terms.setdefault(net, []).append(nodes)

    def pin_via(self, net, x, y):
        self.d.via("via1", x, y, net)
        self.pin_vias[(x, y)] = net
        self.term(net, [(router.M2, x, y)])

    def nets_of(self, inst):
        return self.s["devices"][inst]

    # -- one transistor ---------------------------------------------------------------------
    def fet(self, inst, x_left_min, y_anchor, rail_net, anchor="pad"):
        """Place `inst` with its left pad on the first grid column right of x_left_min (its
        ring no further left than that) and its pads' centre row fixed by y_anchor: for
        anchor 'pad' the pad row is the first grid row >= y_anchor plus what the ring needs;
        for anchor 'gate' the gate pin row is y_anchor. Returns the device's ring bbox."""
        g, P = self.g[inst], self.P
        dv = self.nets_of(inst)
        face = g.face
        xl_rel = (g.left[0] + g.left[2]) // 2
        yc_rel = (g.left[1] + g.left[3]) // 2
        ox = self.up(x_left_min - g.ring[0] + xl_rel) - xl_rel
        top_rel, bot_rel = g.left[3] - yc_rel, yc_rel - g.left[1]
        dg = max(2 * P, self.up((top_rel if face == "up" else bot_rel) + 300))
        if anchor == "gate":
            yc = y_anchor - dg if face == "up" else y_anchor + dg
        else:   # the ring's rail side sits at or above y_anchor (face up) / gate side (down)
            yc = self.up(y_anchor - (g.ring[1] - yc_rel)) if face == "up" else \
                self.up(y_anchor - (g.ring[1] - yc_rel))
        oy = yc - yc_rel
        self.place[inst] = (ox, oy)
        self.d.instances.append((inst, g.cell, ox, oy))
        A = lambda r: shift(r, ox, oy)
        left, right, gate, rail = A(g.left), A(g.right), A(g.gate), A(g.rail)
        xl = ox + xl_rel
        xr = self.up(ox + (g.right[0] + g.right[2]) // 2)
        # terminals: the rail net's pad is strapped to the ring's rail, the others get a via
        d_net, s_net = dv["d"], dv["s"]
        if d_net == rail_net and s_net != rail_net:
            lnet, rnet = d_net, s_net
        else:
            lnet, rnet = s_net, d_net
        for net, pad, x in ((lnet, left, xl), (rnet, right, xr)):
            self.d.add("metal1", (min(pad[0], x - 130), yc - 160, max(pad[2], x + 130), yc + 160), net)
            self.d.add("metal1", pad, net)
            if net == rail_net:
                # the tie as wide as the pad's strap: a narrower one leaves notches (same-net
                # met1 spacing, m1.2 in the KLayout deck) where the strap nearly meets the rail
                self.d.add("metal1", (min(pad[0], x - 130), min(pad[1], rail[1]),
                                      max(pad[2], x + 130), max(pad[3], rail[3])), net)
            elif net not in HAND_ROUTED:
                self.pin_via(net, x, yc)
        # gate pin: strap from the gate pad to a via on the chosen column, beyond the pads
        gcol = xr if self.fp.get("gate_column", {}).get(inst) == "right" else xl
        yg = yc + dg if face == "up" else yc - dg
        if inst == self.fp["hold"]["switch"]:
            self.switch_gate(dv["g"], gate, gcol, yg, face)
        else:
            if face == "up":
                strap = (min(gate[0], gcol - 130), gate[1], max(gate[2], gcol + 130), yg + 160)
            else:
                strap = (min(gate[0], gcol - 130), yg - 160, max(gate[2], gcol + 130), gate[3])
            self.d.add("metal1", strap, dv["g"])
            self.pin_via(dv["g"], gcol, yg)
        self.d.add("metal1", rail, dv["b"] if rail_net is None else rail_net)
        return A(g.ring), A(g.well), rail, yg

    def switch_gate(self, net, head, gcol, yg, face):
        """The main switch's gate leaves its device on li: its poly contact (li only, no met1 in
        the device: switch_gen) runs on li along the gate column, across the guard ring's open
        side, to an mcon/met1/via1 pin `switch_gate_drop` grid rows beyond the usual gate pin
        row. The gate's met1 and met2 then keep shield_keep from the switch's source (vhold)."""
        drop = self.fp["switch_gate_drop"] * self.P
        yp = yg - drop if face == "down" else yg + drop
        x0, x1 = gcol - 85, gcol + 85
        self.d.add("locali", (min(head[0], x0), head[1], max(head[2], x1), head[3]), net)
        self.d.add("locali", (x0, yp - 85, x1, head[3]) if face == "down" else (x0, head[1], x1, yp + 85), net)
        self.d.add("viali", (x0, yp - 85, x1, yp + 85), net)
        self.pin_via(net, gcol, yp)
        self.switch_pin = (gcol, yp)

    # -- the cell ------------------------------------------------------------------------------
    def build(self):
        fp, P, d = self.fp, self.P, self.d
        margin = nm(fp["guard_margin"])
        gap = nm(fp["ring_gap"])
        x_in = TAP_W + margin                         # left edge of anything inside the ring
        rows = {r["name"]: r for r in fp["rows"]}

        # row 1: nfets over p-substrate, rail = the guard ring's bottom side (vss)
        y_rail_n = P                                   # vss rail centre row
        rn = rows["nlogic"]
        x, rings, wells, tops = x_in, [], [], []
        for inst in rn["devices"]:
            ring, well, rail, yg = self.fet(inst, x, y_rail_n + 150 + 300, rn["rail"])
            d.add("metal1", (rail[0], y_rail_n - 150, rail[2], rail[3]), rn["rail"])   # join
            x = ring[2] + gap
            rings.append(ring), wells.append(well), tops.append(yg)
        row_n_right = x - gap
        ygate_n = max(tops)

        # row 2: vdd pfets, gates down at one row, rail above
        rp = rows["plogic"]
        yg_p = ygate_n + rp["channel_below"] * P
        x, p_rings, p_wells = x_in, [], []
        for inst in rp["devices"]:
            ring, well, rail, _ = self.fet(inst, x, yg_p, rp["rail"], anchor="gate")
            x = ring[2] + gap
            p_rings.append((inst, ring, rail)), p_wells.append(well)
        row_p_right = x - gap
        y_rail_p = self.up(max(r[3] for _, _, r in p_rings) + 150)
        for _, ring, rail in p_rings:
            d.add("metal1", (rail[0], rail[1], rail[2], y_rail_p + 150), rp["rail"])
        d.add("metal1", (x_in, y_rail_p - 150, row_p_right, y_rail_p + 150), rp["rail"])
        self.rail(rp["rail"], x_in, row_p_right, y_rail_p)
        nwell_p = bbox(p_wells)
        d.add("nwell", nwell_p)

        # row 3: the switch group in an isolated p-well (deep n-well), gates down, rail (bb) above
        ri = rows["iso"]
        yg_i = y_rail_p + ri["channel_below"] * P
        din, dout = nm(fp["dnwell_inside"]), nm(fp["dnwell_outside"])
        # the vhold stack stands left of the deep n-well, over the p-substrate (vss): over the
        # switch's p-well (bb) its wires would couple to bb, which falls by vin at the hold edge
        self.stack_x = x_in + STACK_M3[0] + SHIELD_GAP + SHIELD_W     # room for the met4 rails
        hole_x0 = self.stack_x + STACK_M3[0] + nm(fp["vhold_stack_gap"]) + dout + din
        x = hole_x0 + nm(fp["iso_hole_margin"])
        i_rings, i_wells = [], []
        for inst in ri["devices"]:
            ring, well, rail, _ = self.fet(inst, x, yg_i, ri["rail"], anchor="gate")
            x = ring[2] + gap
            i_rings.append((inst, ring, rail)), i_wells.append(well)
        iso_core = bbox([r for _, r, _ in i_rings])
        # the p-well (bb) is kept to the devices and their margin: its junction to the deep
        # n-well loads bb; the bb rail runs above it, over the n-well ring
        hole = grow(iso_core, nm(fp["iso_hole_margin"]))
        hole = (hole_x0, hole[1], hole[2], hole[3])
        y_rail_i = self.up(hole[3] + 150 + 100)
        for _, ring, rail in i_rings:
            d.add("metal1", (rail[0], rail[1], rail[2], y_rail_i + 150), ri["rail"])
        rail_i = (iso_core[0], y_rail_i - 150, iso_core[2], y_rail_i + 150)
        d.add("metal1", rail_i, ri["rail"])
        self.rail(ri["rail"], iso_core[0], iso_core[2], y_rail_i)
        dnw = grow(hole, din)
        nw_out = grow(dnw, dout)
        d.add("dnwell", dnw)
        for r in ((nw_out[0], nw_out[1], nw_out[2], hole[1]), (nw_out[0], hole[3], nw_out[2], nw_out[3]),
                  (nw_out[0], hole[1], hole[0], hole[3]), (hole[2], hole[1], nw_out[2], hole[3])):
            d.add("nwell", r)
        # one vdd n-well from the pfet row up to the deep n-well's ring
        d.add("nwell", (max(nwell_p[0], nw_out[0]), nwell_p[3] - 10,
                        min(nwell_p[2], nw_out[2]), nw_out[1] + 10))
        self.dnwell = dnw

        # hold capacitor above the switch group, vhold stack between them
        self.hold(nw_out, x_in)
        # boost pfets and CB to the right of CH, 4.5 um above the deep n-well
        self.boost()

        # cell outline and the guard ring
        right = max(row_n_right, row_p_right, nw_out[2], self.right_extent) + margin
        top = max(self.top_extent, nw_out[3]) + margin
        W, H = self.up(right + TAP_W), self.up(top + TAP_W)
        self.W, self.H = W, H
        self.guard_ring(W, H, y_rail_n)
        # rows of nfets: rail on the guard ring's bottom side
        self.rail(rn["rail"], TAP_W, W - TAP_W, y_rail_n)
        self.io_pins(ygate_n, y_rail_p)
        self.net_labels()
        return self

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

    def rail(self, net, x0, x1, y):
        """A met1 rail (drawn by the caller) is one terminal of `net`: any node on it will do."""
        nodes = [(router.M1, x, y) for x in range(self.up(x0 + 130), x1 - 130 + 1, self.P)]
        self.term(net, nodes)
        self.rails[net] = (x0, y - 150, x1, y + 150)

    def guard_ring(self, W, H, y_rail):
        """p-tap ring (tap 0.29 wide, a licon strip along its middle, li over it) on the cell
        outline; its bottom side carries mcons to the vss rail."""
        d, T, c = self.d, TAP_W, (TAP_W - 170) // 2
        if self.variant != "noring":
            sides = ((0, 0, W, T), (0, H - T, W, H), (0, 0, T, H), (W - T, 0, W, H))
            for r in sides:
                d.add("psubdiff", r, "vss")
                d.add("locali", r, "vss")
            for r in ((T + 300, c, W - T - 300, c + 170), (T + 300, H - c - 170, W - T - 300, H - c),
                      (c, T + 300, c + 170, H - T - 300), (W - c - 170, T + 300, W - c, H - T - 300)):
                d.add("psubdiffcont", r, "vss")
            d.add("viali", (T + 300, c, W - T - 300, c + 170), "vss")
        d.add("metal1", (0, 0, W, y_rail + 150), "vss")
        self.d.labels.append(("vss", "metal1", (0, 0, W, y_rail + 150), PORTS.index("vss") + 1))
        vr = self.rails["vdd"]
        self.d.labels.append(("vdd", "metal1", vr, PORTS.index("vdd") + 1))

    def io_pins(self, ygate_n, y_rail_p):
        """vin, trk, slp enter on met2 at the left edge."""
        P = self.P
        rows = {"trk": ygate_n + 3 * P, "slp": ygate_n + 5 * P, "vin": y_rail_p + 4 * P}
        for net, y in rows.items():
            self.d.add("metal2", (0, y - 70, P, y + 70), net)
            self.d.labels.append((net, "metal2", (0, y - 70, 140, y + 70), PORTS.index(net) + 1))
            self.term(net, [(router.M2, P, y)])

    # -- hold capacitor, vhold route and its shield ---------------------------------------------
    def hold(self, nw_out, x_in):
        fp, d = self.fp, self.d
        ch, ms = self.g[fp["hold"]["cap"]], fp["hold"]["switch"]
        g, (ox, oy) = self.g[ms], self.place[ms]
        ys = oy + (g.left[1] + g.left[3]) // 2            # pad row of the switch
        xs = self.stack_x
        pad = shift(g.left, ox, oy)
        self.stub = (xs - 130, ys - 160, pad[2], ys + 160)
        d.add("metal1", self.stub, "vhold")   # source out, away from gb
        for kind in ("via1", "via2", "via3"):
            d.via(kind, xs, ys, "vhold", pad=STACK_M3 if kind != "via1" else None)
        # CH: bottom plate's lower edge above the deep n-well's ring
        cx = x_in - ch.bottom[0]
        cy = nw_out[3] + 300 - ch.bottom[1]
        self.d.instances.append((fp["hold"]["cap"], ch.cell, cx, cy))
        plate, top4, capm = shift(ch.bottom, cx, cy), shift(ch.top_m4, cx, cy), shift(ch.capm, cx, cy)
        self.ch = {"plate": plate, "top": top4, "capm": capm}
        hw = 250
        route = self.vhold_route = (xs - hw, ys - hw, xs + hw, top4[1] + 100)
        d.add("metal4", route, "vhold")
        # the pin label sits on the route (paint of this cell under it); a copy of the top plate's
        # met4 in this cell would carry a substrate capacitance that the subcell's met3 hides
        d.labels.append(("vhold", "metal4", route, PORTS.index("vhold") + 1))
        keep = nm(fp["shield_keep"])
        # nothing else on met1/met2 near the stack; no clock net within shield_keep of it
        self.keepouts.append((grow((xs, ys, xs, ys), 160 + 140 + 300), None))
        self.keepouts.append((grow(route, keep + 200), CLOCK_NETS))
        # nor of the met1 stub and the switch's source pad (a routed wire's half width and pad
        # fit in the 0.2 um beyond shield_keep)
        self.keepouts.append((grow(bbox([self.stub, pad]), keep + 200), CLOCK_NETS))
        # and the input, which moves in hold, off the stub beside the device (its pin is the
        # switch's drain, right of the source pad)
        self.keepouts.append(((self.stub[0] - keep - 200, self.stub[1] - keep - 200, pad[0],
                               self.stub[3] + keep + 200), ("vin",)))
        if self.variant != "noshield":
            # met3 floor: the bottom plate continued under the route, a hole around the stack
            floor = (route[0] - 600, route[1] - 600, route[2] + 600, plate[1] + 10)
            for r in minus(floor, grow((xs, ys, xs, ys), STACK_M3[0] + 300)):
                d.add("metal3", r, "vss")
            # met4 ring around the top plate, open where the route leaves, rails down the route
            g1, w = SHIELD_GAP, SHIELD_W
            ring_in = grow(top4, g1)
            ring_out = grow(ring_in, w)
            ring_out = (ring_out[0], ring_out[1], max(ring_out[2], plate[2]), ring_out[3])  # over CH's via3 strip: tied to the plate
            opening = (route[0] - g1, ring_out[1] - 10, route[2] + g1, ring_in[1] + 10)
            for r in frame(ring_in, ring_out):
                for q in minus(r, opening):
                    d.add("metal4", q, "vss")
            u_in = grow(route, g1)
            u_out = grow(u_in, w)
            for r in frame((u_in[0], u_in[1], u_in[2], ring_in[1]), (u_out[0], u_out[1], u_out[2], ring_in[1])):
                d.add("metal4", r, "vss")
            # the ring sits over the plate's met3 on no side: tie it down with via3 on the floor
            d.via("via3", (u_out[0] + u_in[0]) // 2, (u_out[1] + route[1]) // 2 + 200, "vss", pad=STACK_M3)
        # bottom plate to vss: the generator's met4 strip (via3 to the plate) on CH's right side,
        # a met4 tab out to a via3/via2 stack right of the plate (2 um from capm), a met2 pin
        vx = self.up(plate[2] + 400 + 250)
        vy = self.up(plate[1] + 250)
        d.add("metal4", (plate[2] - 400, vy - 190, vx + 190, vy + 190), "vss")
        if self.variant != "floatplate":
            for kind in ("via3", "via2"):
                d.via(kind, vx, vy, "vss", pad=STACK_M3)
            self.term("vss", [(router.M2, vx, vy)])
        self.keepouts.append((plate, None))          # nothing routes under the hold capacitor
        self.keepouts.append((grow(plate, keep + 200), CLOCK_NETS))   # nor a clock net beside it
        self.ch["shield"] = ring_out if self.variant != "noshield" else plate
        self.right_extent = plate[2]
        self.top_extent = max(plate[3], ring_out[3] if self.variant != "noshield" else plate[3])
        self.ch_right = plate[2]
        self.stack = (xs, ys)

    # -- boost pfets under CB ---------------------------------------------------------------------
    def boost(self):
        fp, d = self.fp, self.d
        b = fp["boost"]
        cb = self.g[b["cap"]]
        x0 = self.ch_right + 1000
        # gate pins 1.4 um above the n-well's lowest point allowed: the pfets' n-well reaches
        # 0.64 um below their gate pins (nwell.7, 4.5 um to the deep n-well: Magic's deck checks it)
        y_gate = self.up(self.dnwell[3] + nm(fp["dnwell_to_nwell"]) + 1400)
        x, rings, wells = x0, [], []
        for inst in b["devices"]:
            ring, well, rail, _ = self.fet(inst, x, y_gate, b["rail"], anchor="gate")
            x = ring[2] + nm(fp["ring_gap"])
            rings.append((ring, rail)), wells.append(well)
        y_rail = self.up(max(r[3] for _, r in rings) + 150)
        for ring, rail in rings:
            d.add("metal1", (rail[0], rail[1], rail[2], y_rail + 150), b["rail"])
        nwb = bbox(wells)
        d.add("nwell", nwb)
        # CB above the pfets' rail, bt stack at the rail's right end outside the plate
        # capm to another capacitor's met3 >= 1.34 um (capm.11); the vss met4 ring around CH
        # keeps 0.4 um to CB's metal
        cbx = max((nwb[0] + nwb[2]) // 2 - (cb.bottom[0] + cb.bottom[2]) // 2,
                  self.ch["plate"][2] + 1440 - cb.capm[0], self.ch["shield"][2] + 500 - cb.bottom[0])
        # the bt stack sits under CB's left part: its met3 pad keeps 1.34 um from capm (capm.11)
        sx = self.up(cbx + cb.top_m4[0] + 450)
        cby = y_rail + 250 + 1340 + 100 - cb.capm[1]
        # planted faults mimspace, mimstack: CB alone moved one grid step inside a MIM spacing rule;
        # everything else stays where the design has it
        self.cb_move = (0, 0)
        if self.variant == "mimspace":      # towards CH: its top plate to CH's bottom plate
            self.cb_move = (self.ch["plate"][2] + CAPM_11 - STEP - (cbx + cb.capm[0]), 0)
        if self.variant == "mimstack":      # down: its top plate to the bt stack's met3 pad
            self.cb_move = (0, y_rail + STACK_M3[1] + CAPM_11 - STEP - (cby + cb.capm[1]))
        self.d.instances.append((b["cap"], cb.cell, cbx + self.cb_move[0], cby + self.cb_move[1]))
        plate, top4 = shift(cb.bottom, cbx, cby), shift(cb.top_m4, cbx, cby)
        rail_b = (bbox(r for r, _ in rings)[0], y_rail - 150, max(sx + 130, rings[-1][1][2]), y_rail + 150)
        d.add("metal1", rail_b, b["rail"])
        self.rails[b["rail"]] = rail_b
        if self.variant != "open_boost":
            # bt: rail -> via1/2/3 -> met4 up into CB's top plate
            for kind in ("via1", "via2", "via3"):
                d.via(kind, sx, y_rail, "bt", pad=STACK_M3 if kind != "via1" else None)
            d.add("metal4", (sx - 250, y_rail - 250, sx + 250, top4[1] + 200), "bt")
        # CB bottom plate (bb): the generator's met4 strip on its right side, a met4 tab out to a
        # via3/via2 stack right of the plate, a met2 pin there
        bx = self.up(plate[2] + 400 + 250)
        by = self.up((plate[1] + plate[3]) // 2)
        d.add("metal4", (plate[2] - 400, by - 190, bx + 190, by + 190), "bb")
        for kind in ("via3", "via2"):
            d.via(kind, bx, by, "bb", pad=STACK_M3)
        self.term("bb", [(router.M2, bx, by)])
        self.right_extent = max(self.right_extent, plate[2], bx + 400, nwb[2])
        self.top_extent = max(self.top_extent, plate[3])

    # -- routing ---------------------------------------------------------------------------------
    def route(self):
        P = self.P
        grid = router.Grid(0, 0, self.W // P + 1, self.H // P + 1, P)
        # obstacles: every met1/met2 shape, its net may use the nodes it covers
        for layer, rect, net in self.d.shapes:
            if layer in ("metal1", "metal2"):
                grid.block_rect(router.M1 if layer == "metal1" else router.M2, rect, net, 140)
        for inst, (ox, oy) in self.place.items():
            g = self.g[inst]
            for r in g.rects.get("metal1", []) + g.rects.get("viali", []):
                grid.block_rect(router.M1, shift(r, ox, oy), None, 140)   # pins are reopened below
        for rect, nets in self.keepouts:
            if nets is None:
                for l in (router.M1, router.M2):
                    grid.block_rect(l, rect, None, 0)
            else:
                grid.keepout(rect, nets)
        # the guard ring's sides: keep routing inside (pins cross it on purpose)
        for j in range(grid.ny):
            for i in (0, grid.nx - 1):
                for l in (router.M1, router.M2):
                    grid.blocked[(l, i, j)] = set()
        for i in range(grid.nx):
            for j in (grid.ny - 1,):
                for l in (router.M1, router.M2):
                    grid.blocked[(l, i, j)] = set()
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

    # -- faults drawn after routing --------------------------------------------------------------
    def faults(self):
        inst = self.fp["hold"]["switch"]
        g, (ox, oy) = self.g[inst], self.place[inst]
        src = shift(g.left, ox, oy)            # the switch's source pad (vhold)
        if self.variant == "clocknear":
            # the switch's gate pin (gb) drawn out on met1 along its column towards the source
            x, y = self.switch_pin
            self.d.add("metal1", (x - 130, y, x + 130, src[1] - 500), "gb")
        if self.variant == "short":
            # the switch's source contact joined to its gate contact on li, inside the device
            head, cx = shift(g.gate, ox, oy), (src[0] + src[2]) // 2
            self.d.add("locali", (cx - 85, head[1], cx + 85, src[1] + 50), "short")
        return self


NOTCH = {"metal1": 140, "metal2": 140}     # nm, m1.2 / m2.2 spacing


def fill_notches(shapes):
    """Same-net fill between two shapes of one layer that face each other closer than the
    layer's spacing: Magic merges them silently, the KLayout deck flags the notch (m1.2)."""
    fills = []
    for layer, sp in NOTCH.items():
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


def tcl(fl):
    """The Magic script that draws the cell."""
    um = lambda v: f"{v / 1000:.3f}um"
    box = lambda r: f"box {um(r[0])} {um(r[1])} {um(r[2])} {um(r[3])}"
    out = ["drc off", "snap internal", f"load {CELL} -force", "box 0 0 0 0"]
    for inst, cell, x, y in fl.d.instances:
        out += [f"getcell {cell} child 0 0 parent {um(x)} {um(y)}", f"identify {inst}", "select clear"]
    order = ["dnwell", "nwell", "psubdiff", "psubdiffcont", "locali", "viali", "metal1", "metal2", "metal3",
             "metal4", "via1", "via2", "via3"]
    shapes = fl.d.shapes + fill_notches(fl.d.shapes)
    for layer in order:
        for lyr, r, _ in shapes:
            if lyr == layer:
                out += [box(r), f"paint {layer}"]
    for text, layer, r, port in fl.d.labels:
        out += [box(r), f"label {text} c {layer}"]
        if port:
            out += [f"port make {port}"]
    out += [f"box 0 0 {um(fl.W)} {um(fl.H)}", "property FIXED_BBOX [box values]",
            f"save {CELL}", f"gds write {CELL}.gds"]
    return "\n".join(out)


def switch_gen(face):
    """Generator parameters of the main switch beyond devices.gencell_args: its poly contact
    on li only (no mcon and met1 in the device, viagate 0), and no li or contacts on the side
    of its guard ring that faces the gate contact (full_metal 0, gbc/gtc 0), so that the gate
    leaves the device on li (Floorplan.switch_gate)."""
    return f"viagate 0 full_metal 0 {'gtc' if face == 'up' else 'gbc'} 0"


def switch_device(spec, out, taken):
    """Generate the main switch (spec as device_specs gives it) in its own scratch folder, copy
    its cell into `out` and return its devices.FetGeom; the gate is the li of its poly contact."""
    kind, typ, d, face = spec
    work = Path(out) / "switch_gen"
    work.mkdir()
    args = devices.gencell_args(kind, d, face) + " " + switch_gen(face)
    log = magic.run("\n".join([
        "drc off", "cellname rename (UNNAMED) scratch", "load scratch", "box 0 0 0 0",
        f"magic::gencell sky130::sky130_fd_pr__{typ} SW {args}", "load scratch",
        'puts "CELLOF SW [instance list celldef SW]"', "writeall force"]), work, "devices")
    cell = [ln.split()[2] for ln in log.splitlines() if ln.startswith("CELLOF SW ")][0]
    if cell in taken:
        raise env.EnvError(f"generated switch cell {cell} has the name of another device cell")
    shutil.copyfile(work / f"{cell}.mag", Path(out) / f"{cell}.mag")
    r = magic.read_mag(work / f"{cell}.mag")
    pads = devices.components(r.get("metal1", []) + r.get("viali", []))
    diff = devices.rect_union_bbox(r.get("ndiff", []) + r.get("pdiff", []))
    sd = sorted((p for p in pads if diff[1] <= (p[1] + p[3]) / 2 <= diff[3]), key=lambda p: p[0] + p[2])
    rail = [p for p in pads if p[0] < diff[0] and p[2] > diff[2]]
    heads = [c for c in devices.components(r.get("locali", []) + r["polycont"])
             if any(devices.touching(c, pc) for pc in r["polycont"])]
    assert len(sd) == 2 and len(rail) == 1 and len(heads) == 1, (cell, pads, heads)
    ring = devices.rect_union_bbox(sum((r.get(k, []) for k in ("psubdiff", "nsubdiff", "psubdiffcont",
                                                                 "nsubdiffcont")), []))
    well = devices.rect_union_bbox(r.get("pwell", []) + r.get("nwell", []))
    return devices.FetGeom(cell, face, sd[0], sd[1], heads[0], rail[0], ring, well, diff, r)


def build(variant="ok", out=None):
    """Generate the devices, place, route and draw; returns the Floorplan (with .dir)."""
    env.check(("magic",))
    sizing, fp = load()
    out = Path(out or OUT / variant)
    if out.exists():
        shutil.rmtree(out)              # Magic would re-read stale .mag files
    out.mkdir(parents=True)
    specs = device_specs(sizing, fp, variant)
    sw = fp["hold"]["switch"]
    geoms = devices.generate({k: v for k, v in specs.items() if k != sw}, out)
    geoms[sw] = switch_device(specs[sw], out, set(g.cell for g in geoms.values()))
    fl = Floorplan(sizing, fp, geoms, variant).build().route().faults()
    magic.run(tcl(fl), out, "draw")
    fl.dir = out
    return fl


def check_cli(doc, argv, check):
    """Command line of a layout check: --variant NAME (built first if its GDS is missing);
    check(folder) returns (passed, text). Exit 0 on a pass, 1 on a fail, 2 when a tool fails."""
    ap = argparse.ArgumentParser(description=doc.splitlines()[0])
    ap.add_argument("--variant", default="ok", choices=sorted(VARIANTS))
    a = ap.parse_args(argv)
    try:
        folder = OUT / a.variant
        if not (folder / f"{CELL}.gds").is_file():
            build(a.variant)
        passed, text = check(folder)
    except (env.EnvError, router.RoutingError) as e:
        print(f"scrim: {e}", file=sys.stderr)
        return 2
    print(text)
    return 0 if passed else 1


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--variant", default="ok", choices=sorted(VARIANTS))
    a = ap.parse_args(argv)
    try:
        fl = build(a.variant)
    except (env.EnvError, router.RoutingError) as e:
        print(f"scrim: {e}", file=sys.stderr)
        return 2
    print(f"scrim: {fl.dir / (CELL + '.mag')}: {fl.W / 1000:.2f} x {fl.H / 1000:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
