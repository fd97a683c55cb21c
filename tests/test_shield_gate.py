"""The shield check's keep-off gate (scrim.shieldcheck, rule 1) on synthetic GDS written here
with klayout.db, net labels as the layout flow writes them (text on the layer's label purpose,
x/5): a clock-net shape just inside shield_keep of the hold node fails and just outside passes,
on every conductor layer the hold net is on and for every clock net; the only exemption, the
hold switch's own gate inside its own device, is as narrow as the docstring of
scrim.shieldcheck says. The design (keep-off distance, nets, switch) is given to the check here,
not read from a cell: a hold net vhold, ground vss, switch MS with gate gb, capacitor CH, twelve
clock nets. A few seconds. (That the layers tested are those a real layout puts its hold net on:
tests/th_boot/test_th_boot_shield.py.)

The rest of the check (Frame: the hold capacitor over its bottom plate, the collar, the floor,
the ring) is drawn round every cell whose passing side is asserted, so that a pass is the whole
check's `ok`. One route carries every clock net on every clock layer a hair outside the keep-off;
each (net, layer) in turn a hair inside it is the one finding. The collar's edges, the floor's
hole, the plate's edge and the ring's edge are each planted a hair past and a hair inside, and
one bare spot, patch, gap or stray shape among a clean rest fails alone, at its place."""
import re

import pytest

from scrim import shieldcheck

KEEP = 1.0           # um, the keep-off distance given to the check
JUST = 0.01          # um
CLOCK_NETS = ("trk", "slp", "trkb", "trki", "n2", "holdi", "holdb", "holdb_pd", "gb", "xg", "bt", "yp")
DESIGN = {"keep": KEEP, "clock_nets": CLOCK_NETS, "switch": "MS", "gate_net": "gb", "hold": "vhold",
          "ground": "vss", "cap": "CH"}
TOP = "synth"
L, TEXT = shieldcheck.L, shieldcheck.TEXT
# the conductor layers a layout puts the hold net on (tests/th_boot/test_th_boot_shield.py
# checks them against the real layout), and every conductor layer a clock net can be on
VHOLD_LAYERS = ("diff", "li", "met1", "met2", "met3", "met4", "capm")
CLOCK_LAYERS = ("diff", "poly", "li", "met1", "met2", "met3", "met4", "capm")
SHOWN = {"diff": "diff"}
PITCH = 3.0          # um between probes along the hold node


class Synth:
    """A small GDS: rectangles (um) on shieldcheck's layers, labels, named instances."""

    def __init__(self):
        import klayout.db as db
        self.db = db
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(TOP)

    def rect(self, layer, x0, y0, x1, y1, cell=None):
        (cell or self.top).shapes(self.ly.layer(*L[layer])).insert(self.db.DBox(x0, y0, x1, y1))

    def label(self, net, layer, x, y, cell=None):
        (cell or self.top).shapes(self.ly.layer(*TEXT[layer])).insert(self.db.DText(net, x, y))

    def named(self, x0, y0, x1, y1, net, layer, cell=None, low=False):
        """A shape of `net` on `layer` with the label pad it needs at its (x1, y1) corner, or at
        its (x1, y0) corner if `low`: the label on the layer itself, or on li over a licon
        (diff, poly), or on met4 over a via3 (capm). The pad lies inside the shape's footprint."""
        self.rect(layer, x0, y0, x1, y1, cell)
        cx, cy = x1 - 0.25, (y0 + 0.25) if low else (y1 - 0.25)
        if layer in ("diff", "poly"):
            self.rect("licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085, cell)
            self.rect("li", cx - 0.15, cy - 0.15, cx + 0.15, cy + 0.15, cell)
            self.label(net, "li", cx, cy, cell)
        elif layer == "capm":
            self.rect("via3", cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1, cell)
            self.rect("met4", cx - 0.2, cy - 0.2, cx + 0.2, cy + 0.2, cell)
            self.label(net, "met4", cx, cy, cell)
        else:
            self.label(net, layer, cx, cy, cell)

    def instance(self, cell, name, x, y):
        inst = self.top.insert(self.db.DCellInstArray(cell.cell_index(), self.db.DTrans(self.db.DVector(x, y))))
        inst.set_property(shieldcheck.INSTANCE_NAME, name)

    def write(self, path):
        self.ly.write(str(path))
        return path


# --- the rest of the check drawn round a synthetic cell ------------------------------------
STEP = 0.005         # um, the manufacturing grid: "a hair" for the collar, floor, plate and ring
MARGIN = 2.0         # um from the cell's own shapes to what the frame adds round them
RING_W = 0.5         # um, the tap ring's width
HOLD, GROUND = DESIGN["hold"], DESIGN["ground"]
COLLAR, STACK_HOLE = shieldcheck.COLLAR, shieldcheck.STACK_HOLE


def nm(v):
    """um to the synthetic layouts' database unit (1 nm)."""
    return int(round(v * 1000))


def region(x0, y0, x1, y1):
    import klayout.db as db
    return db.Region(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))


def at(x, y):
    """A finding's location as the check prints it: um from the layout's database units."""
    return f"({nm(x) * 0.001:.2f}, {nm(y) * 0.001:.2f})"


class Frame:
    """Everything the full check asks of a cell besides keep-off, drawn round a Synth's own
    shapes, so that the check passes but for what a test plants:
    - a piece of the hold net left of the shapes: the hold capacitor's 5 x 5 um top plate
      (`plate`, capm) with its met4 (`cover`, 0.3 um inside it) on a via3;
    - the ground met3 (`g3`): under every met4 of the hold net grown to the collar's outer
      edge and under every capm of it, but for `hole` round the hold net's met3;
    - the ground met4 collar (`g4`): round every met4 of the hold net from `collar[0]` to
      `collar[1]` um;
    - a far met1 piece of every clock net (each one is present, far from the hold net);
    - a closed tap ring (`ring`, RING_W wide, `inner` its hole's box in um) under p+ implant
      (`psdm`) on the net `ring_net`, MARGIN round everything.
    The hold net of the Synth's own shapes is found by the check's own extraction. A test
    changes the regions or adds shapes (`extra`: (layer, region)) before write()."""

    def __init__(self, s, path):
        import klayout.db as db
        self.s = s
        own = s.write(path.with_name(path.stem + "_own.gds"))
        _, ly, top, l2n, circ, lay, _ = shieldcheck._extract(own)
        nets = shieldcheck.nets_named(circ, HOLD)

        def hold_on(layer):
            return shieldcheck.shapes_of(db, l2n, nets, lay[layer])

        b = top.bbox()
        x0, y0, x1, y1 = (v * ly.dbu for v in (b.left, b.bottom, b.right, b.top))
        px, py = x0 - MARGIN - COLLAR[1] - 5.0, (y0 + y1) / 2 - 2.5
        self.plate = region(px, py, px + 5.0, py + 5.0)
        self.cover = region(px + 0.3, py + 0.3, px + 4.7, py + 4.7)
        self.via3 = region(px + 2.4, py + 2.4, px + 2.6, py + 2.6)
        self.hold_m4 = (hold_on("met4") + self.cover).merged()
        self.hold_m3 = hold_on("met3")
        self.hold_capm = (hold_on("capm") + self.plate).merged()
        self.grounds()
        low = min(y0, py) - MARGIN - 0.5
        self.roll = [(net, px + PITCH * i, low) for i, net in enumerate(CLOCK_NETS)]
        self.inner = (px - COLLAR[1] - MARGIN, low - MARGIN,
                      max(x1, px + PITCH * len(CLOCK_NETS)) + MARGIN, max(y1, py + 5.0) + COLLAR[1] + MARGIN)
        xa, ya, xb, yb = self.inner
        self.ring = region(xa - RING_W, ya - RING_W, xb + RING_W, yb + RING_W) - region(*self.inner)
        self.psdm = self.ring.dup()
        self.ring_net = GROUND
        self.extra = []

    def grounds(self, collar=COLLAR, hole=STACK_HOLE):
        """The ground met3 and met4 for a collar from collar[0] to collar[1] um and a floor hole
        of `hole` um round the hold net's met3."""
        self.g3 = (self.hold_m4.sized(nm(COLLAR[1])) + self.hold_capm) - self.hold_m3.sized(nm(hole))
        self.g4 = self.hold_m4.sized(nm(collar[1])) - self.hold_m4.sized(nm(collar[0]))

    def write(self, path):
        s = self.s
        shapes = [("capm", self.plate), ("met4", self.cover), ("via3", self.via3), ("met3", self.g3),
                  ("met4", self.g4), ("tap", self.ring), ("psdm", self.psdm)] + self.extra
        for layer, r in shapes:
            s.top.shapes(s.ly.layer(*L[layer])).insert(r)
        c = self.via3.bbox().center()
        s.label(HOLD, "met4", c.x / 1000, c.y / 1000)
        for r, layer in ((self.g3, "met3"), (self.g4, "met4")):
            for poly in r.merged().each():          # every piece of the ground labelled
                c = poly.decompose_convex()[0].bbox().center()
                s.label(GROUND, layer, c.x / 1000, c.y / 1000)
        for net, x, y in self.roll:
            s.named(x, y, x + 0.5, y + 0.5, net, "met1")
        xa, ya, xb, yb = self.inner
        cx, cy = xa - RING_W / 2, (ya + yb) / 2      # the ring's contact, on its left side
        s.rect("licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        s.rect("li", cx - 0.15, cy - 0.15, cx + 0.15, cy + 0.15)
        s.label(self.ring_net, "li", cx, cy)
        return s.write(path)


def full_check(s, path, plant=None):
    """(ok, findings) of the whole check on the Synth's shapes inside a Frame, after `plant`
    (a function of the Frame) has changed it."""
    f = Frame(s, path)
    if plant:
        plant(f)
    return shieldcheck.check(f.write(path), **DESIGN)


def probes(s, vhold_layer, clock_layer, gap):
    """vhold: a bar 0.5 um high on `vhold_layer`; above it one probe per clock net on
    `clock_layer`, its near edge `gap` um from the bar."""
    n = len(CLOCK_NETS)
    s.named(0, 0, PITCH * (n + 1), 0.5, "vhold", vhold_layer)
    for i, net in enumerate(CLOCK_NETS):
        x = PITCH * (i + 1)
        s.named(x, 0.5 + gap, x + 0.5, 0.5 + gap + 3.0, net, clock_layer)


@pytest.mark.parametrize("vhold_layer", VHOLD_LAYERS)
def test_every_clock_net_on_every_layer_fails_just_inside_and_passes_just_outside(tmp_path, vhold_layer):
    for clock_layer in CLOCK_LAYERS:
        for gap, flagged in ((KEEP - JUST, True), (KEEP + JUST, False)):
            s = Synth()
            probes(s, vhold_layer, clock_layer, gap)
            ok, f = full_check(s, tmp_path / f"{clock_layer}_{gap}.gds")
            assert ok == (not flagged) and (f == []) == ok, (vhold_layer, clock_layer, gap, f)
            for net in CLOCK_NETS:
                hit = [x for x in f if f"clock net {net} on {clock_layer} " in x]
                assert bool(hit) == flagged, (vhold_layer, clock_layer, gap, net, f)
                if flagged:
                    assert f"{gap:.3f} um from the hold node's {vhold_layer}" in hit[0], hit


def test_distance_is_euclidean_at_corners(tmp_path):
    """A probe off the bar's corner: 0.7 x 0.7 um apart is 0.99 um (fails), 0.72 x 0.72 is
    1.018 um (passes), although both lie within 1 um in x and in y."""
    for d, flagged in ((0.7, True), (0.72, False)):
        s = Synth()
        s.named(0, 0, 2, 0.5, "vhold", "met1")
        s.named(2 + d, 0.5 + d, 3 + d, 3.5 + d, "gb", "met2")
        ok, f = full_check(s, tmp_path / f"c{d}.gds")
        assert ok == (not flagged), f
        assert f == ([f"shield: clock net gb on met2 {2 ** 0.5 * d:.3f} um from the hold node's met1 (keep {KEEP} um) "
                      f"at {at(2 + d, 0.5 + d)}"] if flagged else []), f


def test_overlap_and_touch_on_other_layers_fail(tmp_path):
    s = Synth()
    s.named(0, 0, 4, 0.5, "vhold", "met1")
    s.named(1, -1, 1.5, 3, "trk", "met2")              # crosses over vhold's met1
    s.named(3, 0.5, 3.5, 3, "slp", "li")               # abuts it from below in the plane
    ok, f = full_check(s, tmp_path / "x.gds")
    assert not ok and len(f) == 2, f
    assert any("clock net trk on met2 0.000 um" in x for x in f), f
    assert any("clock net slp on li 0.000 um" in x for x in f), f


# --- the main switch's own gate ----------------------------------------------------------
def switch(s, name="MS", head_met1=False):
    """A switch device in its own cell, as the kit's generator draws MS (W 0.42, L 0.15, gate
    contact below the diffusion, on li only), placed with instance name `name` at (10, 10):
    source diffusion and its li at vhold, gate poly over the diffusion and its poly contact and
    li head at gb. Returns the instance's box in the top cell (the cell's extent)."""
    c = s.ly.create_cell("sky130_fd_pr__nfet_01v8_SYN")
    s.rect("psdm", -1.0, -1.05, 1.0, 1.05, c)                 # the cell's extent (implant)
    s.rect("diff", -0.365, -0.055, 0.365, 0.365, c)           # source | channel | drain
    s.rect("poly", -0.075, -0.2, 0.075, 0.495, c)             # gate over the diffusion
    s.rect("poly", -0.165, -0.495, 0.165, -0.165, c)          # its contact head
    s.rect("licon", -0.085, -0.415, 0.085, -0.245, c)
    s.rect("li", -0.165, -0.415, 0.165, -0.245, c)            # gate li head, 0.175 from the source li
    s.rect("licon", -0.305, 0.07, -0.135, 0.24, c)           # source contact
    s.rect("li", -0.305, -0.075, -0.135, 0.385, c)
    if head_met1:                                            # a met1 pad on the gate head
        s.rect("mcon", -0.085, -0.415, 0.085, -0.245, c)
        s.rect("met1", -0.145, -0.445, 0.145, -0.215, c)
    s.instance(c, name, 10, 10)
    s.label("vhold", "li", 10 - 0.22, 10 + 0.3)
    return (9.0, 8.95, 11.0, 11.05)


def gb_runner(s):
    """gb's li leaving the gate head down the column right of the source, out of the device
    box, to an mcon and met1 pad 2.6 um below the box: where it leaves the box (y 8.95) it is
    1.003 um from the source li's corner (9.865, 9.925) and 1.010 um from the source diffusion."""
    x0, x1 = 10.1, 10.27
    s.rect("li", 10 - 0.165, 10 - 0.415, x1, 10 - 0.245)      # head to the runner
    s.rect("li", x0, 6.0, x1, 10 - 0.245)                      # down the column, out of the box
    s.rect("mcon", x0, 6.0, x1, 6.17)
    s.rect("met1", x0 - 0.05, 5.9, x1 + 0.05, 6.3)
    s.label("gb", "met1", 10.185, 6.1)


def test_the_switch_gate_inside_its_device_is_exempt(tmp_path):
    s = Synth()
    switch(s)
    gb_runner(s)
    assert full_check(s, tmp_path / "ms.gds") == (True, [])


def test_no_exemption_without_the_switch_instance(tmp_path):
    s = Synth()
    switch(s, name="MX")                                      # same device, another instance
    gb_runner(s)
    ok, f = full_check(s, tmp_path / "mx.gds")
    assert not ok and all(x.startswith("shield: clock net gb on ") for x in f), f
    for layer in ("poly", "licon", "li"):
        assert any(f"clock net gb on {layer} " in x for x in f), (layer, f)


def test_gate_met1_inside_the_device_is_not_exempt(tmp_path):
    s = Synth()
    switch(s, head_met1=True)
    gb_runner(s)
    ok, f = full_check(s, tmp_path / "m1.gds")
    assert not ok and all(x.startswith("shield: clock net gb on ") for x in f), f
    assert any("clock net gb on met1 " in x for x in f) and any("clock net gb on mcon " in x for x in f), f
    assert not any(f"clock net gb on {layer} " in x for x in f for layer in shieldcheck.GATE_EXEMPT), f


def stub_near_gb_met1(s):
    """vhold's met1 stub leaving the source contact to the left; gb's met1 (from the runner's
    pad) run up to 0.5 um under it, outside the switch's box."""
    s.rect("mcon", 9.695, 10.15, 9.865, 10.32)
    s.rect("met1", 6.0, 10.1, 9.9, 10.4)
    s.rect("met1", 6.0, 5.9, 10.37, 6.3)
    s.rect("met1", 6.0, 5.9, 6.5, 9.6)


@pytest.mark.parametrize("extra, what", [
    (stub_near_gb_met1, "gb on met1 0.500 um from the hold node's met1"),
    # another clock net's poly inside the switch's box, 0.16 um (0.085 x 0.135) from the source diffusion
    (lambda s: s.named(9.05, 10.5, 9.55, 11.0, "xg", "poly"), "xg on poly 0.160 um from the hold node's diff"),
    # gb's poly run out of the box below the source
    (lambda s: s.rect("poly", 9.835, 8.5, 10.0, 9.6), "gb on poly 0.975 um from the hold node's li"),
])
def test_everything_else_near_the_switch_is_checked(tmp_path, extra, what):
    s = Synth()
    switch(s)
    gb_runner(s)
    extra(s)
    ok, f = full_check(s, tmp_path / "e.gds")
    assert not ok and all(x.startswith("shield: clock net ") for x in f), f
    assert any(what in x for x in f), f


def test_gb_runner_just_outside_the_box(tmp_path):
    """gb's li, once out of the switch's box, keeps shield_keep like any other clock shape:
    a li bar of gb under the box's bottom edge (y 8.95), 0.99 and 1.01 um from the source li
    (x 9.695..9.865, bottom y 9.925) in the plane."""
    for d, flagged in ((KEEP - JUST, True), (KEEP + JUST, False)):
        s = Synth()
        switch(s)
        top = 9.925 - d                      # the bar's top edge, straight below the source li
        s.rect("li", 9.7, top - 0.3, 9.86, top)
        s.rect("li", 9.7, top - 0.3, 12.5, top - 0.14)
        s.rect("mcon", 12.2, top - 0.3, 12.37, top - 0.13)
        s.rect("met1", 12.15, top - 0.35, 12.42, top - 0.08)
        s.label("gb", "met1", 12.28, top - 0.2)
        ok, f = full_check(s, tmp_path / f"b{d}.gds")
        assert ok == (not flagged) and (f == []) == ok, (d, f)
        assert any("clock net gb on li" in x for x in f) == flagged, (d, f)


def test_findings_name_the_designs_nets(tmp_path):
    """The check knows no net by name: a hold net hq, ground g0 and capacitor C9 given to it
    are the ones its findings name (a bare top plate: no floor, no collar, no ring)."""
    s = Synth()
    s.named(0, 0, 4, 4, "hq", "capm")
    ok, f = shieldcheck.check(s.write(tmp_path / "n.gds"), **{**DESIGN, "hold": "hq", "ground": "g0", "cap": "C9"})
    assert not ok and "ring: no closed tap ring in the layout" in f
    assert "shield: C9's top plate is not wholly over a g0 met3 bottom plate" in f
    assert any(x.startswith("shield: g0 met4 does not surround hq's met4") for x in f), f
    ok, f = shieldcheck.check(s.write(tmp_path / "m.gds"), **{**DESIGN, "hold": "nothere"})
    assert not ok and "shield: no net named nothere in the layout" in f


# --- one item among many: the whole check on one route -----------------------------------
# Every clock net on every clock layer beside one met4 route of the hold net, each (net, layer)
# a piece of its own: a net in unconnected pieces carries its label on each, and every piece is
# measured. The frame round it holds the capacitor, collar, floor and ring, all at their limits.
ROUTE_PROBES = tuple((net, layer) for net in CLOCK_NETS for layer in CLOCK_LAYERS)
PROBE_PITCH = 1.5
ROUTE_END = PROBE_PITCH * (len(ROUTE_PROBES) // 2 + 1)   # um; the route runs from x 0, y 0..0.5


def route(offender=None):
    """vhold's met4 route ending on its via stack (met3 pad, via3) at ROUTE_END, and one probe
    per (net, layer) of ROUTE_PROBES, alternately above and below it, KEEP + JUST from it but
    the `offender`, KEEP - JUST."""
    s = Synth()
    s.named(0, 0, ROUTE_END, 0.5, "vhold", "met4")
    s.rect("met3", ROUTE_END - 0.5, 0, ROUTE_END, 0.5)
    s.rect("via3", ROUTE_END - 0.35, 0.15, ROUTE_END - 0.15, 0.35)
    for i, (net, layer) in enumerate(ROUTE_PROBES):
        gap = KEEP - JUST if (net, layer) == offender else KEEP + JUST
        x = PROBE_PITCH * (i // 2 + 1)
        if i % 2:
            s.named(x, -gap - 3.0, x + 0.5, -gap, net, layer, low=True)
        else:
            s.named(x, 0.5 + gap, x + 0.5, 3.5 + gap, net, layer)
    return s


def test_the_route_with_every_clock_piece_just_outside_keep_passes(tmp_path):
    """All limits at once: every probe KEEP + JUST from the route, the collar exactly 0.5-0.8 um,
    the floor's hole exactly STACK_HOLE, the plate exactly over its bottom plate, the ring's
    contents inside it: no finding. Each probe does stand a hair outside KEEP: measured with a
    keep-off of KEEP + 2 JUST, every one of them is found, once, at KEEP + JUST."""
    gds = tmp_path / "route.gds"
    assert full_check(route(), gds) == (True, [])
    wide = shieldcheck.keep_off(shieldcheck._extract(gds), KEEP + 2 * JUST, CLOCK_NETS, "MS", "gb", "vhold")
    found = [re.match(r"shield: clock net (\S+) on (\S+) ([0-9.]+) um from the hold node's met4 ", f) for f in wide]
    assert all(found) and len(found) == len(ROUTE_PROBES), wide
    assert sorted(m.groups()[:2] for m in found) == sorted(ROUTE_PROBES)
    assert {m.group(3) for m in found} == {f"{KEEP + JUST:.3f}"}


@pytest.mark.parametrize("net, layer", ROUTE_PROBES)
def test_one_clock_piece_a_hair_inside_keep_fails_alone(tmp_path, net, layer):
    """One (net, layer) KEEP - JUST from the route among all the others KEEP + JUST from it: the
    check fails with one finding, naming that net and layer (the passing side, every probe at
    KEEP + JUST, is the test above)."""
    ok, f = full_check(route(offender=(net, layer)), tmp_path / "route.gds")
    assert not ok and len(f) == 1, f
    assert f[0].startswith(f"shield: clock net {net} on {layer} {KEEP - JUST:.3f} um from the hold node's met4 "
                           f"(keep {KEEP} um) at "), f


# --- the collar --------------------------------------------------------------------------
COLLAR_BARE = f"shield: {GROUND} met4 does not surround {HOLD}'s met4 ("


@pytest.mark.parametrize("collar, passed", [
    (COLLAR, True),                                         # exactly the band
    ((COLLAR[0] - STEP, COLLAR[1] + STEP), True),           # a hair wider on both edges
    ((COLLAR[0] + STEP, COLLAR[1]), False),                 # starts a hair beyond the inner edge
    ((COLLAR[0], COLLAR[1] - STEP), False),                 # stops a hair short of the outer edge
])
def test_collar_edges(tmp_path, collar, passed):
    ok, f = full_check(route(), tmp_path / "c.gds", lambda fr: fr.grounds(collar=collar))
    assert ok == passed, f
    if passed:
        assert f == []
    else:
        assert len(f) == 1 and f[0].startswith(COLLAR_BARE) and \
            f"of the {COLLAR[0]}-{COLLAR[1]} um collar bare" in f[0], f


# one bare spot of the collar, each on one side of the route: (x0, y0, x1, y1) um
COLLAR_SPOTS = {
    "cut below": (10.0, -COLLAR[1], 10.0 + STEP, -COLLAR[0]),
    "cut above": (20.0, 0.5 + COLLAR[0], 20.0 + STEP, 0.5 + COLLAR[1]),
    "cut at the route's end": (ROUTE_END + COLLAR[0], 0.2, ROUTE_END + COLLAR[1], 0.2 + STEP),
    "pinhole mid-band": (30.0, -0.65, 30.0 + STEP, -0.65 + STEP),
    "notch at the inner edge": (40.0, -COLLAR[0] - STEP, 40.3, -COLLAR[0]),
    "notch at the outer edge": (50.0, -COLLAR[1], 50.3, -COLLAR[1] + STEP),
}


@pytest.mark.parametrize("spot", COLLAR_SPOTS)
def test_one_bare_spot_in_the_collar_fails(tmp_path, spot):
    """The route collared everywhere but one spot a hair wide: one finding, at that spot."""
    x0, y0, x1, y1 = COLLAR_SPOTS[spot]

    def plant(fr):
        fr.g4 -= region(x0, y0, x1, y1)
    ok, f = full_check(route(), tmp_path / "c.gds", plant)
    assert not ok and len(f) == 1 and f[0].startswith(COLLAR_BARE), f
    assert f[0].endswith(f"first near {at(x0, y0)})"), f


def test_a_bare_spot_on_the_plates_side_of_the_collar_fails(tmp_path):
    """The collar round the hold capacitor's met4 (left of everything) counts as the route's."""
    spot = {}

    def plant(fr):
        b = fr.cover.bbox()
        x, y = b.left / 1000, (b.bottom + b.top) / 2000
        fr.g4 -= region(x - COLLAR[1], y, x - COLLAR[0], y + STEP)
        spot["at"] = at(x - COLLAR[1], y)
    ok, f = full_check(route(), tmp_path / "c.gds", plant)
    assert not ok and len(f) == 1 and f[0].startswith(COLLAR_BARE) and f[0].endswith(f"first near {spot['at']})"), f


# --- the floor ---------------------------------------------------------------------------
FLOOR_BARE = f"shield: {HOLD}'s met4 route has no {GROUND} met3 floor under "


@pytest.mark.parametrize("hole, passed", [
    (STACK_HOLE, True), (STACK_HOLE - STEP, True), (STACK_HOLE + STEP, False)])
def test_floor_hole_round_the_via_stack(tmp_path, hole, passed):
    """The floor's hole round the stack's met3 pad (ROUTE_END - 0.5 .. ROUTE_END): a hair wider
    than STACK_HOLE leaves a sliver of the route bare on the pad's route side."""
    ok, f = full_check(route(), tmp_path / "f.gds", lambda fr: fr.grounds(hole=hole))
    assert ok == passed, f
    assert f == ([] if passed else [f"{FLOOR_BARE}0.00 um2 near {at(ROUTE_END - 0.5 - hole, 0)}"]), f


@pytest.mark.parametrize("x", [0.0, 25.0, ROUTE_END - 0.5 - STACK_HOLE - 0.3])
def test_one_bare_patch_of_the_floor_fails(tmp_path, x):
    """The route floored everywhere but one patch 0.1 x 0.1 um under it (at its start, its
    middle, and next to the stack's hole)."""
    def plant(fr):
        fr.g3 -= region(x, 0.2, x + 0.1, 0.3)
    ok, f = full_check(route(), tmp_path / "f.gds", plant)
    assert not ok and f == [f"{FLOOR_BARE}0.01 um2 near {at(x, 0.2)}"], f


# --- the top plate over its bottom plate ----------------------------------------------------
@pytest.mark.parametrize("reach, passed", [(0.0, True), (STEP, False)])
def test_top_plate_wholly_over_the_ground_met3(tmp_path, reach, passed):
    """The ground met3 cut away left of the plate up to its edge (passes) or a hair under it
    (fails): the plate's met4 lies 0.3 um inside the plate, so the floor is not touched."""
    def plant(fr):
        b = fr.plate.bbox()
        y = (b.bottom + b.top) / 2000
        fr.g3 -= region(b.left / 1000 - 2.0, y, b.left / 1000 + reach, y + 0.5)
    ok, f = full_check(route(), tmp_path / "p.gds", plant)
    assert ok == passed
    assert f == ([] if passed else [f"shield: {DESIGN['cap']}'s top plate is not wholly over a {GROUND} met3 bottom plate"]), f


# --- the ring ----------------------------------------------------------------------------
NOT_PTAP = "ring: not a p-tap everywhere (n-well over it or no p+ implant)"


def on_side(fr, side, depth, length=0.5, along=3.0):
    """A box `length` um along the ring's inner edge on `side`, `along` um from its corner,
    reaching from `length` um inside the hole to `depth` um into the ring (negative: short of
    the edge): (x0, y0, x1, y1) um."""
    xa, ya, xb, yb = fr.inner
    return {"bottom": (xa + along, ya - depth, xa + along + length, ya + length),
            "top": (xa + along, yb - length, xa + along + length, yb + depth),
            "left": (xa - depth, ya + along, xa + length, ya + along + length),
            "right": (xb - length, ya + along, xb + depth, ya + along + length)}[side]


SIDES = ("bottom", "top", "left", "right")


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("layer", ["diff", "poly", "nwell", "dnwell"])
@pytest.mark.parametrize("depth", [0.0, STEP])
def test_one_shape_a_hair_into_the_ring_fails(tmp_path, layer, side, depth):
    """One shape touching the ring's inner edge from inside passes; the same shape a hair into
    the ring is outside its inside: one finding at that sliver (an n-well there also puts the
    ring under n-well)."""
    box = {}

    def plant(fr):
        box["b"] = on_side(fr, side, depth)
        fr.extra.append((layer, region(*box["b"])))
    ok, f = full_check(route(), tmp_path / "r.gds", plant)
    if depth == 0:
        assert ok and f == [], f
        return
    x0, y0, x1, y1 = box["b"]
    sliver = {"bottom": (x0, y0), "top": (x0, y1 - depth), "left": (x0, y0), "right": (x1 - depth, y0)}[side]
    assert not ok and f == [f"ring: shapes outside the ring at {at(*sliver)}"] + ([NOT_PTAP] if layer == "nwell" else []), f


@pytest.mark.parametrize("outside, passed", [(False, True), (True, False)])
def test_a_tap_island_a_hair_inside_passes_a_hair_outside_fails(tmp_path, outside, passed):
    """A tap island a hair from the ring: inside its hole (passes) or outside its outer edge
    (fails, at the island)."""
    isl = {}

    def plant(fr):
        xa, ya, xb, yb = fr.inner
        y = ya if not outside else ya - RING_W - STEP - 0.5
        isl["b"] = (xa + 5.0, y + (STEP if not outside else 0), xa + 5.5, y + (STEP if not outside else 0) + 0.5)
        fr.extra.append(("tap", region(*isl["b"])))
        fr.extra.append(("psdm", region(*isl["b"])))
    ok, f = full_check(route(), tmp_path / "t.gds", plant)
    assert ok == passed
    assert f == ([] if passed else [f"ring: shapes outside the ring at {at(*isl['b'][:2])}"]), f


@pytest.mark.parametrize("side", SIDES)
def test_a_ring_with_one_gap_is_no_ring(tmp_path, side):
    """The ring cut open a hair wide on one side (the contact on its left side kept)."""
    def plant(fr):
        x0, y0, x1, y1 = on_side(fr, side, RING_W, length=STEP, along=1.0)
        fr.ring -= region(x0, y0, x1, y1)
    ok, f = full_check(route(), tmp_path / "g.gds", plant)
    assert not ok and f == ["ring: no closed tap ring in the layout"], f


@pytest.mark.parametrize("side", SIDES)
def test_n_well_over_one_part_of_the_ring_fails(tmp_path, side):
    """An n-well patch on the ring alone (not reaching its hole): not a p-tap there, and a well
    outside the ring's inside."""
    box = {}

    def plant(fr):
        x0, y0, x1, y1 = on_side(fr, side, RING_W, length=0.3)
        cut = {"bottom": (x0, y0, x1, y0 + RING_W), "top": (x0, y1 - RING_W, x1, y1),
               "left": (x0, y0, x0 + RING_W, y1), "right": (x1 - RING_W, y0, x1, y1)}[side]
        box["b"] = cut
        fr.extra.append(("nwell", region(*cut)))
    ok, f = full_check(route(), tmp_path / "n.gds", plant)
    assert not ok and f == [f"ring: shapes outside the ring at {at(*box['b'][:2])}", NOT_PTAP], f


@pytest.mark.parametrize("side", SIDES)
def test_p_implant_missing_over_one_part_of_the_ring_fails(tmp_path, side):
    """The ring's p+ implant with one hole a hair wide over the ring."""
    def plant(fr):
        x0, y0, x1, y1 = on_side(fr, side, RING_W / 2, length=STEP)
        fr.psdm -= region(x0, y0, x1, y1)
    ok, f = full_check(route(), tmp_path / "p.gds", plant)
    assert not ok and f == [NOT_PTAP], f


@pytest.mark.parametrize("net, passed", [(GROUND, True), ("vdd", False)])
def test_the_ring_is_on_the_ground(tmp_path, net, passed):
    def plant(fr):
        fr.ring_net = net
    ok, f = full_check(route(), tmp_path / "n.gds", plant)
    assert ok == passed
    assert f == ([] if passed else [f"ring: its net is {net}, not {GROUND}"]), f
