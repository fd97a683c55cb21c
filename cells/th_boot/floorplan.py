"""th_boot's floorplan: where every device, well, rail, capacitor and the hold node's shield go,
and the planted layout faults. scrim.layout (the flow) generates the devices, calls `draw` and
writes the drawing as Magic Tcl; scrim.signoff runs the checks of FAULT_CHECK on every variant
and asks `report_sections` for the report's floorplan text.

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
  only and no li on the gate side of its guard ring (li_gate_devices), and its li runs out of
  the device along the drain column to a met1/via1 pin `switch_gate_drop` rows further out, so
  that gb's met1 and met2 keep `shield_keep` from the source (vhold) as the shield check asks;
- a p-tap guard ring (vss) around the whole cell, its bottom side the vss rail;
- routing by scrim.router on met1/met2, pins labelled as in the manifest, internal nets too.
"""
from pathlib import Path

from scrim import cells, router
from scrim.kit import sky130 as kit
from scrim.layout import Plan, bbox, frame, grow, minus, nm, shift

HERE = Path(__file__).resolve().parent


def own_cell():
    """This folder's cell (the floorplan draws for its own cell, whichever is current)."""
    return cells.Cell(HERE)


HAND_ROUTED = ("vhold",)    # drawn by Floorplan.hold (stack and shielded met4), not by the router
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
# planted fault -> the check that must catch it (scrim.signoff.CHECK_NAMES)
# drc_capm: both decks flag a MIM spacing rule and nothing else; drc_capm_magic: Magic flags a
# MIM spacing rule and nothing else, KLayout nothing but a MIM spacing rule (its deck has no
# rule for a MIM top plate 1.34 um from another capacitor's bottom plate: see VARIANTS)
FAULT_CHECK = {"open_boost": "lvs", "short": "lvs", "missize": "lvs_property", "mimspace": "drc_capm_magic",
               "mimstack": "drc_capm", "noring": "ring", "noshield": "shield", "clocknear": "shield",
               "floatplate": "shield"}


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


def li_gate_devices(sizing, fp):
    """The devices generated with their gate on li (scrim.devices.li_gate_fet): the hold switch."""
    return [fp["hold"]["switch"]]


class Floorplan(Plan):
    """Places devices, rails, wells, capacitors and the hold-node shield; collects router pins
    (scrim.layout.Plan keeps them and routes)."""

    def __init__(self, sizing, fp, geoms, variant="ok"):
        super().__init__(sizing, fp, geoms, variant, cell=own_cell())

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
        the device: li_gate_devices, the kit's li_gate_params) runs on li along the gate column,
        across the guard ring's open side, to an mcon/met1/via1 pin `switch_gate_drop` grid rows
        beyond the usual gate pin row. The gate's met1 and met2 then keep shield_keep from the
        switch's source (vhold)."""
        drop = self.fp["switch_gate_drop"] * self.P
        yp = yg - drop if face == "down" else yg + drop
        h = kit.CONTACT // 2
        x0, x1 = gcol - h, gcol + h
        self.d.add("locali", (min(head[0], x0), head[1], max(head[2], x1), head[3]), net)
        self.d.add("locali", (x0, yp - h, x1, head[3]) if face == "down" else (x0, head[1], x1, yp + h), net)
        self.d.add("viali", (x0, yp - h, x1, yp + h), net)
        self.pin_via(net, gcol, yp)
        self.switch_pin = (gcol, yp)

    # -- the cell ------------------------------------------------------------------------------
    def build(self):
        fp, P, d = self.fp, self.P, self.d
        margin = nm(fp["guard_margin"])
        gap = nm(fp["ring_gap"])
        x_in = kit.TAP_W + margin                         # left edge of anything inside the ring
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
        self.stack_x = x_in + kit.STACK_M3[0] + kit.SHIELD_GAP + kit.SHIELD_W     # room for the met4 rails
        hole_x0 = self.stack_x + kit.STACK_M3[0] + nm(fp["vhold_stack_gap"]) + dout + din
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
        W, H = self.up(right + kit.TAP_W), self.up(top + kit.TAP_W)
        self.W, self.H = W, H
        self.guard_ring(W, H, y_rail_n)
        # rows of nfets: rail on the guard ring's bottom side
        self.rail(rn["rail"], kit.TAP_W, W - kit.TAP_W, y_rail_n)
        self.io_pins(ygate_n, y_rail_p)
        self.net_labels()
        return self

    def guard_ring(self, W, H, y_rail):
        """p-tap ring (tap 0.29 wide, a licon strip along its middle, li over it) on the cell
        outline; its bottom side carries mcons to the vss rail."""
        d, T, k = self.d, kit.TAP_W, kit.CONTACT
        c = (T - k) // 2
        if self.variant != "noring":
            sides = ((0, 0, W, T), (0, H - T, W, H), (0, 0, T, H), (W - T, 0, W, H))
            for r in sides:
                d.add("psubdiff", r, "vss")
                d.add("locali", r, "vss")
            for r in ((T + 300, c, W - T - 300, c + k), (T + 300, H - c - k, W - T - 300, H - c),
                      (c, T + 300, c + k, H - T - 300), (W - c - k, T + 300, W - c, H - T - 300)):
                d.add("psubdiffcont", r, "vss")
            d.add("viali", (T + 300, c, W - T - 300, c + k), "vss")
        d.add("metal1", (0, 0, W, y_rail + 150), "vss")
        self.d.labels.append(("vss", "metal1", (0, 0, W, y_rail + 150), self.port("vss")))
        vr = self.rails["vdd"]
        self.d.labels.append(("vdd", "metal1", vr, self.port("vdd")))

    def io_pins(self, ygate_n, y_rail_p):
        """vin, trk, slp enter on met2 at the left edge."""
        P = self.P
        rows = {"trk": ygate_n + 3 * P, "slp": ygate_n + 5 * P, "vin": y_rail_p + 4 * P}
        for net, y in rows.items():
            self.d.add("metal2", (0, y - 70, P, y + 70), net)
            self.d.labels.append((net, "metal2", (0, y - 70, 140, y + 70), self.port(net)))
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
            d.via(kind, xs, ys, "vhold", pad=kit.STACK_M3 if kind != "via1" else None)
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
        d.labels.append(("vhold", "metal4", route, self.port("vhold")))
        keep = nm(fp["shield_keep"])
        # nothing else on met1/met2 near the stack; no clock net within shield_keep of it
        self.keepouts.append((grow((xs, ys, xs, ys), 160 + 140 + 300), None))
        self.keepouts.append((grow(route, keep + 200), self.clock_nets))
        # nor of the met1 stub and the switch's source pad (a routed wire's half width and pad
        # fit in the 0.2 um beyond shield_keep)
        self.keepouts.append((grow(bbox([self.stub, pad]), keep + 200), self.clock_nets))
        # and the input, which moves in hold, off the stub beside the device (its pin is the
        # switch's drain, right of the source pad)
        self.keepouts.append(((self.stub[0] - keep - 200, self.stub[1] - keep - 200, pad[0],
                               self.stub[3] + keep + 200), ("vin",)))
        if self.variant != "noshield":
            # met3 floor: the bottom plate continued under the route, a hole around the stack
            floor = (route[0] - 600, route[1] - 600, route[2] + 600, plate[1] + 10)
            for r in minus(floor, grow((xs, ys, xs, ys), kit.STACK_M3[0] + 300)):
                d.add("metal3", r, "vss")
            # met4 ring around the top plate, open where the route leaves, rails down the route
            g1, w = kit.SHIELD_GAP, kit.SHIELD_W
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
            d.via("via3", (u_out[0] + u_in[0]) // 2, (u_out[1] + route[1]) // 2 + 200, "vss", pad=kit.STACK_M3)
        # bottom plate to vss: the generator's met4 strip (via3 to the plate) on CH's right side,
        # a met4 tab out to a via3/via2 stack right of the plate (2 um from capm), a met2 pin
        vx = self.up(plate[2] + 400 + 250)
        vy = self.up(plate[1] + 250)
        d.add("metal4", (plate[2] - 400, vy - 190, vx + 190, vy + 190), "vss")
        if self.variant != "floatplate":
            for kind in ("via3", "via2"):
                d.via(kind, vx, vy, "vss", pad=kit.STACK_M3)
            self.term("vss", [(router.M2, vx, vy)])
        self.keepouts.append((plate, None))          # nothing routes under the hold capacitor
        self.keepouts.append((grow(plate, keep + 200), self.clock_nets))   # nor a clock net beside it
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
            self.cb_move = (self.ch["plate"][2] + kit.CAPM_11 - kit.STEP - (cbx + cb.capm[0]), 0)
        if self.variant == "mimstack":      # down: its top plate to the bt stack's met3 pad
            self.cb_move = (0, y_rail + kit.STACK_M3[1] + kit.CAPM_11 - kit.STEP - (cby + cb.capm[1]))
        self.d.instances.append((b["cap"], cb.cell, cbx + self.cb_move[0], cby + self.cb_move[1]))
        plate, top4 = shift(cb.bottom, cbx, cby), shift(cb.top_m4, cbx, cby)
        rail_b = (bbox(r for r, _ in rings)[0], y_rail - 150, max(sx + 130, rings[-1][1][2]), y_rail + 150)
        d.add("metal1", rail_b, b["rail"])
        self.rails[b["rail"]] = rail_b
        if self.variant != "open_boost":
            # bt: rail -> via1/2/3 -> met4 up into CB's top plate
            for kind in ("via1", "via2", "via3"):
                d.via(kind, sx, y_rail, "bt", pad=kit.STACK_M3 if kind != "via1" else None)
            d.add("metal4", (sx - 250, y_rail - 250, sx + 250, top4[1] + 200), "bt")
        # CB bottom plate (bb): the generator's met4 strip on its right side, a met4 tab out to a
        # via3/via2 stack right of the plate, a met2 pin there
        bx = self.up(plate[2] + 400 + 250)
        by = self.up((plate[1] + plate[3]) // 2)
        d.add("metal4", (plate[2] - 400, by - 190, bx + 190, by + 190), "bb")
        for kind in ("via3", "via2"):
            d.via(kind, bx, by, "bb", pad=kit.STACK_M3)
        self.term("bb", [(router.M2, bx, by)])
        self.right_extent = max(self.right_extent, plate[2], bx + 400, nwb[2])
        self.top_extent = max(self.top_extent, plate[3])

    # -- routing ---------------------------------------------------------------------------------
    def close_edges(self, grid):
        """The guard ring's sides: keep routing inside (pins cross it on purpose); the bottom
        side is the vss rail, a terminal."""
        for j in range(grid.ny):
            for i in (0, grid.nx - 1):
                for l in (router.M1, router.M2):
                    grid.blocked[(l, i, j)] = set()
        for i in range(grid.nx):
            for j in (grid.ny - 1,):
                for l in (router.M1, router.M2):
                    grid.blocked[(l, i, j)] = set()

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


def draw(sizing, fp, geoms, variant="ok"):
    """Place, route and draw th_boot (variant: a key of VARIANTS); the flow writes the result."""
    return Floorplan(sizing, fp, geoms, variant).build().route().faults()


def report_sections(r):
    """The layout report's text on th_boot's floorplan and hold-node shield (scrim.signoff
    writes the size, the checks and the faults table round it); `r` is signoff.design()'s
    result for the design."""
    from scrim import shieldcheck
    fl = r["fl"]
    keep = fl.fp["shield_keep"]
    near = shieldcheck.nearest_clock(fl.dir / f"{fl.cell.name}.gds")
    return [
        "## Floorplan",
        "",
        "Bottom to top: the nfet logic row on the guard ring's vss side; routing channel; the vdd pfet row "
        "(one n-well); channel; the switch group (MS, MIN, MXN, MPR) in an isolated p-well at bb inside a "
        "deep n-well, whose n-well ring (0.4 um outside, 1.03 um inside) is one well with the pfet row's "
        "n-well at vdd; above it the hold capacitor CH (top left) and, right of it and 4.5 um above the deep "
        "n-well, the boost pfets MP and MCHG in their own n-well at bt under the boost capacitor CB. Every "
        "transistor carries its own tap ring (its body: vss, vdd, bb or bt), and a p-tap ring at vss runs "
        "round the whole cell.",
        "",
        "## Hold node and its shield",
        "",
        "Coupling path guarded against: a clock edge on trk, the internal phases (trkb, trki, holdi, holdb, "
        "n2) or the bootstrap's gate-drive nodes (gb, xg, bt, yp) moves by up to vdd (gb by about 2 x vdd) in "
        "a nanosecond; through the fringe and overlap capacitance between its wires and vhold's wires or "
        "CH's top plate it pushes a charge C_c dV onto the hold node, an extra pedestal at the hold edge "
        "and a disturbance during the hold window (1 fF against the 430 fF hold node at 1.8 V is 4 mV, "
        "above the pedestal limit).",
        "",
        "How the layout breaks it:",
        "- CH's bottom plate (met3) is vss and lies under the whole top plate: everything below met3 sees "
        "the shield, not the hold node.",
        "- The switch's source leaves on met1 to the side away from its gate (gb) and out of the deep "
        "n-well, climbs a via stack to met4 over the p-substrate (over the switch's p-well its wires "
        "would couple to bb, which falls by vin at the hold edge), and runs on met4 straight into CH's top "
        f"plate: {(fl.vhold_route[3] - fl.vhold_route[1]) / 1000:.1f} um of met4 and "
        f"{(fl.stub[2] - fl.stub[0]) / 1000:.1f} um of met1.",
        "- A vss met4 ring surrounds the top plate 0.45 um off its edge and continues as two rails along the "
        "met4 route and round the stack; CH's met3 bottom plate continues under the route as a floor (a hole "
        "only round the stack's own pad). Lateral fringe from the route and the plate ends on vss.",
        "- No clock-net shape on any conductor comes within "
        f"{keep} um of any hold-node shape on any layer vhold uses (the switch's source diffusion and "
        "contact, the met1 stub, the stack, the met4 route, the top plate), but for the one exemption of "
        "the check: the switch's own gate (gb on poly, licon and li inside MS's device box). Router "
        "keep-outs for the clock nets round the route, the stub with the source pad and the plate; nothing "
        f"at all is routed under CH. Closest clock-net shape: {near[1] if near[0] is not None else 'none within 3 um'}.",
        "- The boosted gate gb leaves the switch on li: the kit generator draws MS's poly contact without "
        "mcon and met1 and leaves the gate side of MS's guard ring without li, and gb's li runs down the "
        "drain column, across that side and out of the device, to its mcon/met1/via1 pin "
        f"{fl.fp['switch_gate_drop']} grid rows below the other gate pins; the input vin is kept off the stub "
        "beside the device (router keep-out).",
        "",
        "The check (scrim/shieldcheck.py) reads the GDS with net names and asserts: a closed p-tap ring at "
        "vss around every device; no clock-net shape on any conductor within the keep-off distance "
        "(Euclidean, in the plane, across layers) of any shape of the hold node on any layer it uses, the "
        "switch's own gate inside its device box exempt (the module docstring says which shapes and why); "
        "CH's top plate wholly over vss met3; vss met4 over the whole 0.5-0.8 um collar of vhold's met4; "
        "vss met3 under vhold's met4 but for the stack's hole.",
        "",
    ]
