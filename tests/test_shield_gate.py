"""The shield check's keep-off gate (scrim.shieldcheck, rule 1) on synthetic GDS written here
with klayout.db, net labels as the layout flow writes them (text on the layer's label purpose,
x/5): a clock-net shape just inside shield_keep of the hold node fails and just outside passes,
on every conductor layer the hold net is on and for every clock net; the only exemption, the
hold switch's own gate inside its own device, is as narrow as the docstring of
scrim.shieldcheck says. The design (keep-off distance, nets, switch) is given to the check here,
not read from a cell: a hold net vhold, ground vss, switch MS with gate gb, capacitor CH, twelve
clock nets. A few seconds. (That the layers tested are those a real layout puts its hold net on:
tests/th_boot/test_th_boot_shield.py.)"""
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

    def named(self, x0, y0, x1, y1, net, layer, cell=None):
        """A shape of `net` on `layer` with the label pad it needs at its (x1, y1) corner: the
        label on the layer itself, or on li over a licon (diff, poly), or on met4 over a via3
        (capm). The pad lies inside the shape's footprint."""
        self.rect(layer, x0, y0, x1, y1, cell)
        cx, cy = x1 - 0.25, y1 - 0.25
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


def keep_findings(gds, **kw):
    """The keep-off findings of the full check (the synthetic cells have no ring and no
    shield: those findings are not the subject here)."""
    return [f for f in shieldcheck.check(gds, **{**DESIGN, **kw})[1] if f.startswith("shield: clock net")]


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
            f = keep_findings(s.write(tmp_path / f"{clock_layer}_{gap}.gds"))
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
        assert bool(keep_findings(s.write(tmp_path / f"c{d}.gds"))) == flagged


def test_overlap_and_touch_on_other_layers_fail(tmp_path):
    s = Synth()
    s.named(0, 0, 4, 0.5, "vhold", "met1")
    s.named(1, -1, 1.5, 3, "trk", "met2")              # crosses over vhold's met1
    s.named(3, 0.5, 3.5, 3, "slp", "li")               # abuts it from below in the plane
    f = keep_findings(s.write(tmp_path / "x.gds"))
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
    assert keep_findings(s.write(tmp_path / "ms.gds")) == []


def test_no_exemption_without_the_switch_instance(tmp_path):
    s = Synth()
    switch(s, name="MX")                                      # same device, another instance
    gb_runner(s)
    f = keep_findings(s.write(tmp_path / "mx.gds"))
    for layer in ("poly", "licon", "li"):
        assert any(f"clock net gb on {layer} " in x for x in f), (layer, f)


def test_gate_met1_inside_the_device_is_not_exempt(tmp_path):
    s = Synth()
    switch(s, head_met1=True)
    gb_runner(s)
    f = keep_findings(s.write(tmp_path / "m1.gds"))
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
    f = keep_findings(s.write(tmp_path / "e.gds"))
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
        f = keep_findings(s.write(tmp_path / f"b{d}.gds"))
        assert any("clock net gb on li" in x for x in f) == flagged, (d, f)


def test_findings_name_the_designs_nets(tmp_path):
    """The check knows no net by name: a hold net hq, ground g0 and capacitor C9 given to it
    are the ones its findings name (a bare top plate: no floor, no collar, no ring)."""
    s = Synth()
    s.named(0, 0, 4, 4, "hq", "capm")
    f = shieldcheck.check(s.write(tmp_path / "n.gds"), **{**DESIGN, "hold": "hq", "ground": "g0", "cap": "C9"})[1]
    assert "ring: no closed tap ring in the layout" in f
    assert "shield: C9's top plate is not wholly over a g0 met3 bottom plate" in f
    assert any(x.startswith("shield: g0 met4 does not surround hq's met4") for x in f), f
    f = shieldcheck.check(s.write(tmp_path / "m.gds"), **{**DESIGN, "hold": "nothere"})[1]
    assert "shield: no net named nothere in the layout" in f
