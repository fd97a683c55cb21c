"""The invariants scrim/post.py asserts on every transient, on planted waveforms: a quiet hold,
a clean sleep tail and a device inside its limit read as such; a drooping hold, a static current
in sleep and an overvoltage held for 2 ns are caught. The nets and sources the invariants read
come from a cell's manifest (here a planted one)."""
from pathlib import Path

import numpy as np

from scrim import cells, post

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
    # 2.5 V for 0.5 ns is an edge glitch; 2.5 V for 2 ns is held
    assert post.stress_monitor(waves(glitch=(300e-9, 300.5e-9, 2.5)), dut)[0] < 1.91
    assert post.stress_monitor(waves(glitch=(300e-9, 302e-9, 2.5)), dut)[0] > 2.4


def test_stress_is_held_per_pair(tmp_path):
    # a 0.6 ns glitch on gate-source followed by 0.6 ns at the same level on gate-drain: no single
    # pair holds it for 1 ns, so it is an edge glitch; the envelope over pairs would splice them
    dut = tmp_path / "dut.spice"
    dut.write_text(NETLIST)
    w = waves()
    t = w["time"]
    w["x1.g"] = np.where((t > 300e-9) & (t < 300.6e-9), 2.5, w["x1.g"])
    w["vin"] = np.where((t > 300.6e-9) & (t < 301.2e-9), 2.5, w["vin"])
    assert post.stress_monitor(w, dut)[0] < 1.91


def test_dut_devices_follows_extracted_subckts_to_the_cell_nets():
    """An extracted netlist keeps each device in its own subckt: the stress monitor must see the
    device's four terminals on the cell's nets, not the subckt's local names, and not the
    substrate port Magic adds (no terminal of the model)."""
    pins, devs = post.dut_devices(Path(__file__).parent / "cases" / "extracted_hier.spice")
    assert pins == ["vin", "trk", "slp", "vhold", "vdd", "vss"]
    assert devs == {"XMS/X0": ["vin", "gb", "vhold", "bb"], "XCB/X0": ["bt", "bb"]}


def test_stress_peak_names_device_pair_time_and_excursions(tmp_path):
    """The instantaneous peak (no hold time) of every terminal pair: a 0.5 ns 2.5 V gate glitch is
    out of the held figure but is the peak, on XM1's gate against its bulk (vss), at the glitch's
    time, above a 1.98 V level for the stretch between the interpolated crossings (the waveform's
    0.1 ns steps: 0.5 ns plus the two edges' shares above 1.98 V); a second, shorter excursion on
    the same pair counts in the total, and a longer one at a lower level on another pair is the
    longest of any pair while the peak stays where it is."""
    dut = tmp_path / "dut.spice"
    dut.write_text(NETLIST)
    w = waves(glitch=(300e-9, 300.5e-9, 2.5))
    t = w["time"]
    w["x1.g"] = np.where((t > 400e-9) & (t < 400.2e-9), 2.2, w["x1.g"])       # second, shorter
    held, d = post.stress_monitor(w, dut, level=1.98)
    pk = d["peak"]
    assert held < 1.91
    assert pk["value"] == 2.5 and pk["device"] == "XM1" and pk["level"] == 1.98
    # vhold (the source) is at 0.9 V, vss (the bulk) at 0: g-b is the 2.5 V pair, g-s 1.6 V
    assert pk["pair"] == {"terminals": ["g", "b"], "nets": ["g", "vss"]}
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
    pk = post.stress_monitor(w, dut, level=1.98)[1]["peak"]
    assert pk["value"] == 2.5 and pk["pair"]["terminals"] == ["g", "b"]
    lon = pk["longest_above"]
    three = (t[t < 503e-9][-1] - t[t > 500e-9][0]) + 2 * 0.1e-9 * (2.1 - 1.98) / (2.1 - 0.9)   # vin from 0.9 V
    assert lon["pair"] == {"terminals": ["d", "g"], "nets": ["vin", "g"]}
    assert abs(lon["duration"] - three) < 1e-15 and three > 2.8e-9
    assert abs(lon["start"] - (t[t > 500e-9][0] - 0.1e-9 * (2.1 - 1.98) / (2.1 - 0.9))) < 1e-15


def test_stress_peak_without_a_level_or_devices(tmp_path):
    """No stress limit (a cell without a spec row judging `stress`): the peak and its place only;
    a DUT without devices reads -1 like the held figure."""
    dut = tmp_path / "dut.spice"
    dut.write_text(NETLIST)
    pk = post.stress_monitor(waves(), dut)[1]["peak"]
    assert pk["value"] == 1.9 and "above" not in pk and pk["level"] is None
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt dut vin vhold\n.ends\n")
    held, d = post.stress_monitor(waves(), empty, level=1.98)
    assert held == -1.0 and d["peak"]["value"] == -1.0 and d["peak"]["device"] is None


def test_stress_level_is_the_limit_of_the_row_judging_stress(tmp_path):
    cell = _planted_cell(tmp_path)
    assert post.stress_level(cell) is None             # no spec table
    cell.spec.write_text(
        "cell: plant\nconditions: {}\nrows:\n"
        "  overvoltage:\n    brief: b\n    brief_limit: 3.6\n    limit: 3.6\n    unit: V\n    bound: max\n"
        "    variables: [stress]\n"
        "  gain:\n    brief: b\n    brief_limit: 2.0\n    limit: 2.0\n    unit: V\n    bound: min\n")
    assert post.stress_level(cell) == 3.6
    # judged at a resolution: the level is where the row starts to fail
    cell.spec.write_text(cell.spec.read_text().replace("    variables: [stress]\n",
                                                       "    variables: [stress]\n    resolution: 0.004\n"))
    assert post.stress_level(cell) == 3.6 + 0.004
    assert post.INVARIANTS[-1] == "stress_peak" and len(post.INVARIANTS) == 4
