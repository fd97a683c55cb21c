"""The invariants scrim/post.py asserts on every transient, on planted waveforms: a quiet hold,
a clean sleep tail and a device inside its limit read as such; a drooping hold, a static current
in sleep and an overvoltage at a single instant are caught. The stress is judged at every instant
(no duration filter): on a DUT of many devices, one sample one resolution past the judged level on
one terminal pair of one device fails the row through scrim.spec.passes, and a hair inside it
passes, for every kind of pair and both signs, the monitor naming the device, the pair and the
time. The nets and sources the invariants read come from a cell's manifest (here a planted one)."""
from pathlib import Path

import numpy as np
import pytest

from scrim import cells, post, spec, summary

VDD = 1.8
NETS = ("vhold", "trk", "slp")                 # hold, track, sleep
SOURCES = {"vdd": "vdd", "vin": "vin", "vtrk": "trk", "vslp": "slp", "vss": "vss"}
NETLIST = """* planted DUT
.subckt dut vin trk slp vhold vdd vss
XM1 vin g vhold vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
+ nf=1
XC1 vhold vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends
"""


def waves(droop=0.0, i_sleep=0.0, glitch=None):
    t = np.arange(0, 1200e-9, 0.1e-9)
    trk = np.where((t > 100e-9) & (t < 150e-9), VDD, 0.0)        # one track window
    slp = np.where(t > 600e-9, VDD, 0.0)                          # sleep tail of 600 ns
    vhold = np.full_like(t, 0.9) + np.where(t > 170e-9, droop * (t - 170e-9) / 400e-9, 0.0)
    vhold = np.where(t > 570e-9, vhold[np.searchsorted(t, 570e-9)], vhold)
    g = np.where(trk > 0, 1.9, 0.0)
    if glitch:
        a, b, v = glitch
        g = np.where((t > a) & (t < b), v, g)
    return {"time": t, "trk": trk, "slp": slp, "vhold": vhold, "vin": np.full_like(t, 0.9),
            "vdd": np.full_like(t, VDD), "vss": 0 * t, "x1.g": g,
            "i(vdd)": -np.where(t > 600e-9, i_sleep, 1e-13), "i(vin)": 0 * t, "i(vtrk)": 0 * t,
            "i(vslp)": 0 * t}


def test_hold_invariant():
    assert post.hold_invariant(waves(), VDD, *NETS) == (0.0, 1)
    got, n = post.hold_invariant(waves(droop=5e-3), VDD, *NETS)
    assert n == 1 and abs(got - 5e-3) < 1e-4


def test_sleep_invariant():
    assert post.sleep_invariant(waves(), VDD, SOURCES, "trk", "slp") < 1e-12
    assert abs(post.sleep_invariant(waves(i_sleep=1e-9), VDD, SOURCES, "trk", "slp") - 1.8e-9) < 1e-12


def test_sources_and_cell_come_from_the_manifest(tmp_path):
    """Every pin but the outputs has a source (supplies first, grounds last, as the sleep power
    sums them); the cell of a bench is the one its DUT subcircuit names."""
    cell = _planted_cell(tmp_path)
    assert post.supply_sources(cell) == {"vcc": "vcc", "va": "a", "vclk": "clk", "vgnd": "gnd"}
    dut = tmp_path / "dut.spice"
    dut.write_text(".subckt other a b\n.ends\n.subckt plant a clk q vcc gnd\n.ends\n")
    assert post.dut_name(dut) == "plant"


def _planted_cell(tmp_path):
    d = tmp_path / "plant"
    d.mkdir()
    (d / "manifest.yaml").write_text(
        "name: plant\ndescription: planted\n"
        "pins:\n  a: {direction: in, kind: signal}\n  clk: {direction: in, kind: clock}\n"
        "  q: {direction: out, kind: signal}\n  vcc: {direction: inout, kind: power}\n"
        "  gnd: {direction: inout, kind: ground}\n"
        "nets: {hold: q, track: clk, sleep: clk}\n")
    return cells.Cell(d)


def test_stress_monitor(tmp_path):
    dut = tmp_path / "dut.spice"
    dut.write_text(NETLIST)
    pins, devs = post.dut_devices(dut)
    assert pins == ["vin", "trk", "slp", "vhold", "vdd", "vss"]
    assert devs == {"XM1": ["vin", "g", "vhold", "vss"], "XC1": ["vhold", "vss"]}
    worst, d = post.stress_monitor(waves(), dut)
    assert abs(worst - 1.9) < 1e-9 and d["device"] == "XM1"
    # every instant counts: 2.5 V for 0.5 ns is the figure; the printed held figure leaves it out
    # and keeps an excursion held for 2 ns
    worst, d = post.stress_monitor(waves(glitch=(300e-9, 300.5e-9, 2.5)), dut)
    assert worst == 2.5 and d["held"]["value"] < 1.91
    worst, d = post.stress_monitor(waves(glitch=(300e-9, 302e-9, 2.5)), dut)
    assert worst == 2.5 and d["held"]["value"] > 2.4
    assert d["held"]["device"] == "XM1" and d["held"]["pair"] == {"terminals": ["g", "b"], "nets": ["g", "vss"]}


def test_held_figure_is_held_per_pair(tmp_path):
    # a 0.6 ns glitch on gate-source followed by 0.6 ns at the same level on gate-drain: no single
    # pair holds it for 1 ns, so the printed held figure leaves it out (the envelope over pairs
    # would splice them); the stress itself is the glitch
    dut = tmp_path / "dut.spice"
    dut.write_text(NETLIST)
    w = waves()
    t = w["time"]
    w["x1.g"] = np.where((t > 300e-9) & (t < 300.6e-9), 2.5, w["x1.g"])
    w["vin"] = np.where((t > 300.6e-9) & (t < 301.2e-9), 2.5, w["vin"])
    worst, d = post.stress_monitor(w, dut)
    assert d["held"]["value"] < 1.91 and worst == 2.5


def test_dut_devices_follows_extracted_subckts_to_the_cell_nets():
    """An extracted netlist keeps each device in its own subckt: the stress monitor must see the
    device's four terminals on the cell's nets, not the subckt's local names, and not the
    substrate port Magic adds (no terminal of the model)."""
    pins, devs = post.dut_devices(Path(__file__).parent / "cases" / "extracted_hier.spice")
    assert pins == ["vin", "trk", "slp", "vhold", "vdd", "vss"]
    assert devs == {"XMS/X0": ["vin", "gb", "vhold", "bb"], "XCB/X0": ["bt", "bb"]}


def test_stress_names_device_pair_time_and_excursions(tmp_path):
    """The stress at every instant: a 0.5 ns 2.5 V gate glitch is the figure, on XM1's gate
    against its bulk (vss), at the glitch's time, above a 1.98 V level for the stretch between
    the interpolated crossings (the waveform's 0.1 ns steps: 0.5 ns plus the two edges' shares
    above 1.98 V); a second, shorter excursion on the same pair counts in the total, and a longer
    one at a lower level on another pair is the longest of any pair while the worst stays where
    it is."""
    dut = tmp_path / "dut.spice"
    dut.write_text(NETLIST)
    w = waves(glitch=(300e-9, 300.5e-9, 2.5))
    t = w["time"]
    w["x1.g"] = np.where((t > 400e-9) & (t < 400.2e-9), 2.2, w["x1.g"])       # second, shorter
    value, pk = post.stress_monitor(w, dut, level=1.98)
    assert pk["held"]["value"] < 1.91
    assert value == pk["value"] == 2.5 and pk["device"] == "XM1" and pk["level"] == 1.98
    # vhold (the source) is at 0.9 V, vss (the bulk) at 0: g-b is the 2.5 V pair, g-s 1.6 V
    assert pk["pair"] == {"terminals": ["g", "b"], "nets": ["g", "vss"]} and pk["signed"] == 2.5
    assert 300e-9 < pk["time"] < 300.5e-9
    # each edge of the glitch is one 0.1 ns step from the last point below to the first above
    edge = 0.1e-9 * (2.5 - 1.98) / (2.5 - 0.0)
    one = (t[t < 300.5e-9][-1] - t[t > 300e-9][0]) + 2 * edge
    two = (t[t < 400.2e-9][-1] - t[t > 400e-9][0]) + 2 * 0.1e-9 * (2.2 - 1.98) / 2.2
    assert abs(pk["above"]["longest"] - one) < 1e-15
    assert abs(pk["above"]["total"] - (one + two)) < 1e-15 and pk["above"]["count"] == 2
    assert pk["longest_above"]["device"] == "XM1" and abs(pk["longest_above"]["duration"] - one) < 1e-15
    # a lower but longer excursion elsewhere: vin 2.1 V for 3 ns on XM1's drain, against its gate
    # (0 V in hold; the first pair of the tie with d-b)
    w["vin"] = np.where((t > 500e-9) & (t < 503e-9), 2.1, w["vin"])
    pk = post.stress_monitor(w, dut, level=1.98)[1]
    assert pk["value"] == 2.5 and pk["pair"]["terminals"] == ["g", "b"]
    lon = pk["longest_above"]
    three = (t[t < 503e-9][-1] - t[t > 500e-9][0]) + 2 * 0.1e-9 * (2.1 - 1.98) / (2.1 - 0.9)   # vin from 0.9 V
    assert lon["pair"] == {"terminals": ["d", "g"], "nets": ["vin", "g"]}
    assert abs(lon["duration"] - three) < 1e-15 and three > 2.8e-9
    assert abs(lon["start"] - (t[t > 500e-9][0] - 0.1e-9 * (2.1 - 1.98) / (2.1 - 0.9))) < 1e-15


def test_stress_without_a_level_or_devices(tmp_path):
    """No stress limit (a cell without a spec row judging `stress`): the figure and its place
    only; a DUT without devices reads -1, the held figure too."""
    dut = tmp_path / "dut.spice"
    dut.write_text(NETLIST)
    value, pk = post.stress_monitor(waves(), dut)
    assert value == pk["value"] == 1.9 and "above" not in pk and pk["level"] is None
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt dut vin vhold\n.ends\n")
    value, d = post.stress_monitor(waves(), empty, level=1.98)
    assert value == -1.0 and d["device"] is None and d["held"] == {"value": -1.0, "device": None, "pair": None}


def test_stress_level_is_the_limit_of_the_row_judging_stress(tmp_path):
    cell = _planted_cell(tmp_path)
    assert post.stress_level(cell) is None             # no spec table
    cell.spec.write_text(
        "cell: plant\nconditions: {}\nrows:\n"
        "  overvoltage:\n    specification: s\n    limit: 3.6\n    unit: V\n    bound: max\n"
        "    variables: [stress]\n    resolution_reason: the solver's, planted\n"
        "  gain:\n    specification: s\n    limit: 2.0\n    unit: V\n    bound: min\n")
    assert post.stress_level(cell) == 3.6
    # judged at a resolution: the level is where the row starts to fail
    cell.spec.write_text(cell.spec.read_text().replace("    variables: [stress]\n",
                                                       "    variables: [stress]\n    resolution: 0.004\n"))
    assert post.stress_level(cell) == 3.6 + 0.004
    assert post.INVARIANTS == ["stress", "hold_inv", "sleep_inv", "stress_held"]


# ------------------------------------------------------------------ one pair among many devices

MANY = Path(__file__).parent / "cases" / "stress_many.spice"
LIMIT, RESOLUTION = 1.98, 1.98e-5     # the figures of a stress row judged at the solver's resolution
HAIR = 1e-9                           # V: far above float rounding at 2 V (4e-16), far under the resolution
MID = LIMIT / 2
# (device, terminal a, terminal b) of every kind of pair: a FET's six, a capacitor's plates; the
# planted devices have nets of their own (tests/cases/stress_many.spice)
PLANTS = [("XM1", "d", "g"), ("XM2", "d", "s"), ("XM3", "d", "b"), ("XM1", "g", "s"), ("XM2", "g", "b"),
          ("XM3", "s", "b"), ("XC1", "t1", "t2")]


def _stress_cell(tmp_path):
    cell = _planted_cell(tmp_path)
    cell.spec.write_text(
        "cell: plant\nconditions: {}\nrows:\n"
        f"  stress:\n    specification: s\n    limit: {LIMIT}\n    unit: V\n    bound: max\n"
        f"    resolution: {RESOLUTION}\n    resolution_reason: the solver's, planted\n")
    return cell


def many_waves(plants=()):
    """Waveforms of the many-device DUT: a and b complementary rail-to-rail squares (XM4..XM6, XC2,
    XC3 see exactly 1.98 V on their rail-to-rail pairs), every net of XM1..XM3 and XC1 at mid
    supply; each plant (device, a, b, voltage, sample index) moves that pair's two nets at that
    one sample, a up and b down by half the voltage each, so that only that pair of the device
    sees it (its other pairs see half)."""
    t = np.arange(0, 200e-9, 0.1e-9)
    a = np.where((t % 40e-9) < 20e-9, LIMIT, 0.0)
    w = {"time": t, "a": a, "b": LIMIT - a, "vdd": np.full_like(t, LIMIT), "vss": 0 * t}
    _, devs = post.dut_devices(MANY)
    for n in ("d1", "g1", "s1", "b1", "d2", "g2", "s2", "b2", "d3", "g3", "s3", "b3", "t1", "u1"):
        w[f"x1.{n}"] = np.full_like(t, MID)
    for dev, ta, tb, volts, k in plants:
        names = ["d", "g", "s", "b"] if len(devs[dev]) == 4 else ["t1", "t2"]
        na, nb = (devs[dev][names.index(x)] for x in (ta, tb))
        w[f"x1.{na}"][k] = MID + volts / 2
        w[f"x1.{nb}"][k] = MID - volts / 2
    return w


@pytest.mark.parametrize("device,ta,tb", PLANTS, ids=[f"{d}-{a}-{b}" for d, a, b in PLANTS])
@pytest.mark.parametrize("sign", [1, -1], ids=["a_above_b", "a_below_b"])
@pytest.mark.parametrize("past", [True, False], ids=["just_past", "just_inside"])
def test_one_pair_of_one_device_at_one_instant(tmp_path, device, ta, tb, sign, past):
    """One sample one resolution past the judged level (+ a hair) on one pair of one device among
    nine fails the stress row through scrim.spec.passes; a hair under it passes. The monitor
    names the device, the pair (terminals and nets, in terminal order), the sample's time and the
    sign; the other devices, three of them at exactly 1.98 V rail to rail, pass."""
    cell = _stress_cell(tmp_path)
    s = spec.load(cell.spec)
    level = post.stress_level(cell)
    assert level == LIMIT + RESOLUTION
    volts = level + (HAIR if past else -HAIR)
    k = 1234                                          # 123.4 ns, a in its low half
    w = many_waves([(device, ta, tb, sign * volts, k)])
    _, devs = post.dut_devices(MANY)
    value, d = post.stress_monitor(w, MANY, level)
    assert value == pytest.approx(volts, abs=1e-12)
    assert spec.passes(s, "stress", value) is not past
    names = ["d", "g", "s", "b"] if len(devs[device]) == 4 else ["t1", "t2"]
    nets = [devs[device][names.index(x)] for x in (ta, tb)]
    assert d["device"] == device and d["pair"] == {"terminals": [ta, tb], "nets": nets}
    assert d["time"] == w["time"][k] and np.sign(d["signed"]) == sign
    assert d["above"]["count"] == (1 if past else 0)
    # only the planted pair moves past the limit: the device's other pairs see half of it
    per = d["per_device"]
    others = [n for n in per if n != device]
    assert len(others) == 8 and all(spec.passes(s, "stress", per[n]["peak"]) for n in others)
    assert max(per[n]["peak"] for n in others) == LIMIT       # the rail-to-rail pairs, inside
    v = {n: w[f"x1.{n}"] for n in devs[device]}
    over = [(i, j) for i in range(len(names)) for j in range(i + 1, len(names))
            if np.max(np.abs(v[devs[device][i]] - v[devs[device][j]])) > LIMIT]
    assert over == [(names.index(ta), names.index(tb))]
    where = summary.peak_where(d)
    assert f"device {device} {ta}-{tb} ({nets[0]} to {nets[1]}) at 123.40 ns" in where, where
    assert ("+" if sign > 0 else "-") + f"{volts:.6g} V" in where, where


def test_the_worst_of_several_plants_is_named(tmp_path):
    """Two plants at different instants: a hair inside on XM1 d-g, a hair past on XC1 (later in
    the netlist, earlier in time): the row fails on XC1 at its instant."""
    cell = _stress_cell(tmp_path)
    level = post.stress_level(cell)
    w = many_waves([("XM1", "d", "g", level - HAIR, 1500), ("XC1", "t1", "t2", -(level + HAIR), 700)])
    value, d = post.stress_monitor(w, MANY, level)
    assert not spec.passes(spec.load(cell.spec), "stress", value)
    assert d["device"] == "XC1" and d["time"] == w["time"][700] and d["signed"] < 0
    assert d["per_device"]["XM1"]["peak"] == pytest.approx(level - HAIR, abs=1e-12)
