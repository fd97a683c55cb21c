"""The measurement code of th_boot's independent cross-check decks (cells/th_boot/crosscheck.py),
on synthetic inputs: numpy waveforms built here with a known answer, and netlist snippets.

Contract: each measurement returns the known figure of its synthetic waveform (within a small
fraction of it), so that a measurement that is off by a factor of 2, that loses a sign, that
reads the step up as the step down or that takes a minimum for a maximum fails here. The
datasheet side reads the figure the datasheet judges (its settling, pedestal and SFDR variables,
not the per-step or per-level details), so that a datasheet judging the better step or level
(min for max) disagrees with the independent worst; Ron is read at the curve's own levels at
vin_min and vin_max; the Monte Carlo worst takes all 30 seeds of the spec. The area is the GDS's
box over its drawn layers, the guard ring included. No tolerance lets a factor of 2 through at any
point the committed report compares a figure (tol_abs included). The
flattening finds every device of a flat or hierarchical subcircuit with its terminals on the top
cell's nets, and the stress measurement names the known worst device and terminal pair at any
instant (and held >= 1 ns, printed), the larger of its two stimuli, whose sleep states take every
order of the slp and trk edges. No simulator runs here (the decks themselves run in the cross-check).
"""
import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest

from cells.th_boot import crosscheck as xc
from scrim.crosscheck import Point, Record


def approx(v, **k):
    """pytest.approx without its default absolute tolerance (1e-12 would hide a factor of 2 on
    femtofarads and picowatts)."""
    k.setdefault("abs", 0.0)
    if "rel" not in k and k["abs"] == 0.0:
        k["rel"] = 1e-6
    return pytest.approx(v, **k)


def wave(t, **vecs):
    w = {"time": np.asarray(t, float)}
    for k, v in vecs.items():
        w[f"v({k})" if not k.startswith(("i(", "v(")) else k] = np.asarray(v, float)
    return w


# ------------------------------------------------------------------ settling

def _serve(monkeypatch, folder, table):
    """Stand in for ngspice: every deck 'writes' `table` (time, vhold, vin, trk) as its wrdata."""
    def fake_run(workdir, name, text):
        np.savetxt(folder / f"{name}.txt", table, header="time v(vhold) v(vin) v(trk)", comments="")
        return ""
    monkeypatch.setattr(xc, "run_deck", fake_run)
    monkeypatch.setattr(xc, "header", lambda *a, **k: "")


def _settling_wave(v_from, v_to, err_end, t_start=0.0, t_end=50e-9, tau=2e-9):
    """vhold approaching vin = v_to exponentially from v_from, the error at t_end = err_end
    (signed: vhold - vin)."""
    t = np.linspace(t_start, t_end + 5e-9, 20001)
    # error e(t) = e0 exp(-(t - t_start)/tau) scaled so that e(t_end) = err_end
    e = err_end * np.exp(-(t - t_end) / tau)
    e = np.where(np.abs(e) > abs(v_to - v_from), np.sign(err_end) * abs(v_to - v_from), e)
    return wave(t, vhold=v_to + e, vin=np.full_like(t, v_to))


@pytest.mark.parametrize("err", [1e-3, -2e-4, 3e-7])
def test_settling_error_reads_the_signed_residue_at_the_window_end(err):
    w = _settling_wave(0.3, 1.5, err)
    got = xc.settling_error(w, 50e-9)
    assert got == approx(err, rel=1e-6)
    assert abs(got - 2 * err) > 0.4 * abs(err)          # a factor of 2 is visible
    assert abs(got + err) > abs(err)                     # so is a lost sign


def test_settling_deck_reports_up_and_down_on_their_own_windows(monkeypatch, tmp_path):
    """_deck_settling reads window 1 as the step up and window 2 as the step down: with a
    synthetic simulation that leaves 1 mV after the up step and 10 uV after the down step, the
    two figures come back on their own names."""
    tr = [xc.track_times(k) for k in range(3)]
    t = np.linspace(0, tr[2][1] + 10e-9, 200001)
    vin = np.where(t < tr[1][0] - 100e-9, 0.3, np.where(t < tr[2][0] - 100e-9, 1.5, 0.3))
    vhold = vin.copy()
    end_up, end_down = tr[1][1] - xc.EDGE / 2, tr[2][1] - xc.EDGE / 2
    vhold[np.abs(t - end_up) < 2e-9] -= 1e-3
    vhold[np.abs(t - end_down) < 2e-9] += 1e-5
    table = np.column_stack([t, vhold, vin, np.zeros_like(t)])

    _serve(monkeypatch, tmp_path, table)
    got = xc._deck_settling(Point("tt"), "unused", tmp_path)
    assert got["settling_up"] == approx(1e-3, rel=1e-6)
    assert got["settling_down"] == approx(1e-5, rel=1e-6)
    assert got["settling"] == approx(1e-3, rel=1e-6) and "step up" in got["settling.where"]   # the larger


# ------------------------------------------------------------------ pedestal

@pytest.mark.parametrize("ped", [-1.6e-3, 0.9e-3])
def test_pedestal_keeps_its_sign_and_size(ped):
    tf = 100e-9
    t = np.linspace(0, 200e-9, 40001)
    tracked = 1.5
    # tracked value up to the edge start, the charge injection over the 1 ns edge, then held
    # (with a 1 ns settling ring that the 15..25 ns mean must ignore)
    vh = np.where(t < tf - 0.5e-9, tracked,
                  np.where(t < tf + 0.5e-9, tracked + ped * (t - (tf - 0.5e-9)) / 1e-9,
                           tracked + ped + 0.2 * ped * np.exp(-(t - tf) / 1e-9) * np.cos(t * 1e10)))
    got = xc.pedestal_of(wave(t, vhold=vh), tf)
    assert got == approx(ped, rel=1e-3)
    assert got * ped > 0


@pytest.mark.parametrize("peds", [{0.3: -0.8e-3, 0.6: -1.0e-3, 0.9: -1.2e-3, 1.2: -1.4e-3, 1.5: -1.6e-3},
                                  {0.3: -0.8e-3, 0.6: +1.9e-3, 0.9: -1.2e-3, 1.2: -1.4e-3, 1.5: -1.6e-3}])
def test_pedestal_figures_come_back_per_level(monkeypatch, tmp_path, peds):
    """Each level's pedestal lands on its own figure name (a mix-up of levels fails), over the
    datasheet's five levels; the judged pedestal is the largest magnitude with its sign (a
    positive outlier at 0.6 V wins over the negative -1.6 mV at 1.5 V)."""
    assert xc.PED_LEVELS == (0.3, 0.6, 0.9, 1.2, 1.5) and sorted(xc.PED_ORDER) == list(xc.PED_LEVELS)
    trk, vin, reads, stop = xc._pedestal_stimulus(1.8)
    assert sorted(lv for lv, _ in reads) == list(xc.PED_LEVELS)
    t = np.linspace(0, stop, 400001)
    vh = np.zeros_like(t)
    level = np.full_like(t, xc.PED_ORDER[0])
    # vhold: the level of the window; after each read window's edge the pedestal is added
    vh[:] = xc.PED_ORDER[0]
    for lv, tf in reads:
        start = tf - 2 * xc.PERIOD + 50e-9
        vh[t >= start] = lv
        vh[t >= tf] = lv + peds[lv]
    table = np.column_stack([t, vh, level, np.zeros_like(t)])

    _serve(monkeypatch, tmp_path, table)
    got = xc._deck_pedestal(Point("tt"), "unused", tmp_path)
    for lv, p in peds.items():
        assert got[f"pedestal_{lv:g}"] == approx(p, rel=1e-3)
    worst = max(peds, key=lambda v: abs(peds[v]))
    assert got["pedestal"] == approx(peds[worst], rel=1e-3) and got["pedestal.where"].startswith(f"vin {worst:g} V")


# ------------------------------------------------------------------ SFDR

def _record(n, k, hd2_dbc, hd3_dbc, amp=0.6, mid=0.9, phase=0.3):
    j = np.arange(n)
    x = 2 * math.pi * k * j / n + phase
    a2 = amp * 10 ** (hd2_dbc / 20)
    a3 = amp * 10 ** (hd3_dbc / 20)
    return mid + amp * np.sin(x) + a2 * np.sin(2 * x + 0.7) + a3 * np.sin(3 * x - 0.2)


def test_sfdr_is_carrier_over_largest_spur():
    x = _record(53, 24, -61.0, -70.0)
    sf, spur = xc.sfdr_db(x, 24)
    assert sf == approx(61.0, abs=0.01)
    assert spur == 53 - 48                     # HD2 of bin 24 aliases to bin 5


def test_sfdr_sees_a_doubled_spur_and_the_larger_harmonic():
    base, _ = xc.sfdr_db(_record(53, 24, -61.0, -70.0), 24)
    doubled, _ = xc.sfdr_db(_record(53, 24, -61.0 + 20 * math.log10(2), -70.0), 24)
    assert base - doubled == approx(6.02, abs=0.05)
    # the worst spur is taken, not the smallest: HD3 larger than HD2
    sf, spur = xc.sfdr_db(_record(53, 24, -75.0, -58.0), 24)
    assert sf == approx(58.0, abs=0.01)
    assert spur == 72 - 53


# ------------------------------------------------------------------ hold: feedthrough, droop

@pytest.mark.parametrize("ratio", [2.7e-4, -8e-9])
def test_step_ratio_is_signed_dvhold_over_dvin(ratio):
    t = np.linspace(0, 40e-9, 40001)
    t1 = 10e-9
    dvin = -1.2
    vin = np.where(t < t1, 1.5, np.where(t < t1 + 1e-9, 1.5 + dvin * (t - t1) / 1e-9, 1.5 + dvin))
    vh = 1.498 + ratio * (vin - 1.5)
    dv, di = xc.step_ratio(wave(t, vhold=vh, vin=vin), t1, t1 + 1e-9)
    assert di == approx(dvin)
    assert dv / di == approx(ratio, rel=1e-6)


# ------------------------------------------------------------------ Ron, C, noise, supply, power

def test_ron_from_a_current_step():
    t = np.linspace(0, 60e-9, 60001)
    r, i = 3300.0, 1e-6
    t_on = 25e-9
    drop = np.where(t < t_on, 0.0, i * r * (1 - np.exp(-(t - t_on) / 1.7e-9)))
    w = wave(t, vin=np.full_like(t, 0.9), vhold=0.9 - drop)
    assert xc.ron_of(w, t_on, 48.5e-9, i) == approx(r, rel=1e-5)


def test_charge_capacitance():
    c, q = 515e-15, 10e-15
    t = np.linspace(0, 60e-9, 6001)
    v = 0.9 + np.clip((t - 20e-9) / 5e-9, 0, 1) * q / c
    assert xc.charge_capacitance(wave(t, vhold=v), 20e-9, 25e-9, q) == approx(c, rel=1e-6)


def test_ktc_noise_is_sqrt_kt_over_c():
    assert xc.ktc_noise(543e-15, 27.0) == approx(math.sqrt(1.380649e-23 * 300.15 / 543e-15), rel=1e-12)
    assert xc.ktc_noise(543e-15, 27.0) == approx(87.33e-6, rel=1e-3)
    assert xc.ktc_noise(543e-15 / 4, 27.0) == approx(2 * xc.ktc_noise(543e-15, 27.0), rel=1e-12)


def test_noise_deck_reports_ktc_of_the_smallest_c(monkeypatch):
    res = {0.3: {"noise": 80e-6, "noise_ratio": 0.94, "ktc_noise": xc.ktc_noise(520e-15, 85.0), "c_hold": 520e-15,
                 "vgb": 2.8, "weights": {}, "f3": 7e7},
           1.5: {"noise": 82e-6, "noise_ratio": 0.95, "ktc_noise": xc.ktc_noise(540e-15, 85.0), "c_hold": 540e-15,
                 "vgb": 2.9, "weights": {}, "f3": 7e7}}
    monkeypatch.setattr(xc, "_noise_one", lambda point, dut, wd, v: res[v])
    r = xc._deck_noise(Point("ff", "cap_nom", "nom", 1.98, 85.0), "unused", "unused")
    assert r["ktc_noise"] == xc.ktc_noise(520e-15, 85.0) and r["c_hold"] == 520e-15
    assert r["noise"] == 82e-6 and "520.00 fF" in r["ktc_noise.where"]


def test_noise_integration_of_a_one_pole_spectrum_and_its_band():
    fp, s0 = 90e6, 4e-17
    f = np.logspace(3, 13, 401)
    psd = s0 / (1 + (f / fp) ** 2)
    rms, f3 = xc.integrate_noise(f, psd)
    full = math.sqrt(s0 * fp * math.pi / 2)
    assert f3 == approx(fp, rel=0.01)
    assert rms == approx(full, rel=0.005)
    # a flat residual far above 1000 x the pole (not charge) stays out of the band
    psd2 = psd + 5e-22 * (f > 2e11)
    assert xc.integrate_noise(f, psd2)[0] == approx(rms, rel=1e-6)
    # twice the noise power reads sqrt(2) more, not the same
    assert xc.integrate_noise(f, 2 * psd)[0] == approx(math.sqrt(2) * rms, rel=1e-6)


def test_supply_current_from_the_charge_accumulator():
    t = np.linspace(0, 1e-6, 1001)
    i_dd = 2.9e-7
    q = -i_dd * t / xc.QDD_C            # v(qdd) falls by the delivered charge / C
    w = {"time": t, "v(qdd)": q}
    assert xc.supply_from_charge(w, 0.1e-6, 0.9e-6) == approx(i_dd, rel=1e-9)


def test_source_power_is_delivered_into_the_cell():
    t = np.linspace(0, 100e-9, 101)
    w = {"time": t, "v(vdd)": np.full_like(t, 1.8), "i(vdd)": np.full_like(t, -1e-12)}
    assert xc.source_power(w, 0, 100e-9, "vdd") == approx(1.8e-12)


# ------------------------------------------------------------------ stress

SNIPPET = """* a flat DUT with the kit's quoted parameters (spaces inside the quotes)
.subckt th_boot vhold vin trk slp vss vdd
XMA vin gb vhold bb sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' m=1
XMB hb trk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
XCH vhold.t1 vss.t9 sky130_fd_pr__cap_mim_m3_1 W=15.1 L=15.1 MF=1 m=1
R1 vhold vhold.t1 0.01
C1 vhold gb 0.1f
.ends
"""

HIER = """.subckt sky130_fd_pr__nfet_01v8_AAA a_n73# a_n33# a_15# a_n175# VSUBS
X0 a_15# a_n33# a_n73# a_n175# sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
.subckt th_boot vin trk slp vhold vdd vss
XMS vhold gb vin bb vss sky130_fd_pr__nfet_01v8_AAA
X5 bt bb sky130_fd_pr__cap_mim_m3_1 l=4.95 w=4.95
.ends
"""


def test_pins_in_the_subckt_order(tmp_path):
    p = tmp_path / "dut.spice"
    p.write_text(SNIPPET)
    assert xc.subckt_pins(p) == ["vhold", "vin", "trk", "slp", "vss", "vdd"]


def test_flatten_flat_and_hierarchical(tmp_path):
    p = tmp_path / "flat.spice"
    p.write_text(SNIPPET)
    devs = {d[0]: d for d in xc.flatten(p)}
    assert set(devs) == {"xma", "xmb", "xch"}                     # R and C lines are not devices
    assert devs["xma"][2] == {"d": "vin", "g": "gb", "s": "vhold", "b": "bb"}
    assert devs["xch"][2] == {"t1": "vhold.t1", "t2": "vss.t9"}
    h = tmp_path / "hier.spice"
    h.write_text(HIER)
    devs = {d[0]: d for d in xc.flatten(h)}
    # the generated subcircuit's pins map onto the instance's nets: drain vin, source vhold
    assert devs["xms.x0"][2] == {"d": "vin", "g": "gb", "s": "vhold", "b": "bb"}
    assert devs["x5"][2] == {"t1": "bt", "t2": "bb"}


def test_island_weights_only_for_a_bottom_plate_off_the_pins(tmp_path):
    p = tmp_path / "flat.spice"
    p.write_text(SNIPPET)
    wts = xc.island_weights(xc.flatten(p), 515e-15)
    assert list(wts) == ["vss.t9"]
    assert wts["vss.t9"] == approx(2e-15 * 15.25 ** 2 / 515e-15)
    p.write_text(SNIPPET.replace("vss.t9", "vss"))
    assert xc.island_weights(xc.flatten(p), 515e-15) == {}


def test_sliding_min_matches_brute_force():
    rng = np.random.default_rng(3)
    x = rng.normal(size=1003)
    for n in (1, 2, 7, 50, 1003):
        brute = np.array([x[i:i + n].min() for i in range(len(x) - n + 1)])
        assert np.array_equal(xc.sliding_min(x, n), brute)


def test_held_and_peak():
    t = np.linspace(0, 20e-9, 20001)
    v = np.full_like(t, 1.8)
    v[(t > 5e-9) & (t < 6.2e-9)] = 1.95          # 1.2 ns plateau: held
    v[(t > 10e-9) & (t < 10.3e-9)] = 2.3         # 0.3 ns spike: peak only
    held, th, peak, tp = xc.held_peak(t, v)
    assert held == approx(1.95, abs=1e-3)
    assert 5e-9 <= th <= 5.3e-9
    assert peak == approx(2.3)
    assert tp == approx(10.15e-9, abs=0.2e-9)


def test_worst_stress_names_the_known_pair(tmp_path):
    p = tmp_path / "flat.spice"
    p.write_text(SNIPPET)
    pairs = xc.pairs_of(xc.flatten(p))
    nets = {n for _, _, ns in pairs for n in ns}
    t = np.linspace(0, 20e-9, 20001)
    w = {"time": t}
    for n in nets:
        w[xc.node_vector(n)] = np.zeros_like(t)
    w["v(vin)"] = np.full_like(t, 0.3)
    w["v(vhold)"] = np.full_like(t, 0.3)
    gb = np.full_like(t, 1.7)
    gb[(t > 4e-9) & (t < 7e-9)] = 1.97          # xma g-b held 1.97 V for 3 ns (bb at 0)
    w["v(x1.gb)"] = gb
    hb = np.zeros_like(t)
    hb[(t > 12e-9) & (t < 12.4e-9)] = 2.25     # xmb d-s/d-b spike, 0.4 ns
    w["v(x1.hb)"] = hb
    b = xc.worst_stress(w, pairs)
    assert b["held"][0] == approx(1.97, abs=1e-3)
    assert b["held"][1] == "xma" and set(b["held"][2]) == {"g", "b"}
    assert b["peak"][0] == approx(2.25)
    assert b["peak"][1] == "xmb" and b["peak"][2][0] == "d"


@pytest.mark.parametrize("worse", ["operating states", "sleep states"])
def test_stress_figure_is_the_larger_peak_of_both_stimuli(monkeypatch, worse):
    """Both stimuli run at every point; the figure is the larger instantaneous peak (not the held
    figure, which is printed in .where), named with its stimulus, device, pair and time."""
    peak = {"operating states": (2.05, "x9", ("d", "b"), ("holdb", "vss"), 100.4e-9),
            "sleep states": (2.13, "x2", ("d", "s"), ("trki", "n2"), 361.8e-9)}
    if worse == "operating states":
        peak["operating states"] = (2.20, *peak["operating states"][1:])
    held = {"operating states": (1.9802, "x6", ("g", "b"), ("holdi", "vss"), 560.5e-9),
            "sleep states": (2.12, "x2", ("d", "s"), ("trki", "n2"), 361.0e-9)}
    ran = []

    def fake(point, dut, workdir, pairs, extra, tmax):
        k = "sleep states" if extra else "operating states"
        ran.append(k)
        return {"peak": peak[k], "held": held[k]}
    monkeypatch.setattr(xc, "_stress_run", fake)
    monkeypatch.setattr(xc, "flatten", lambda dut: [])
    r = xc._deck_stress(Point("tt"), "unused", "unused")
    assert sorted(ran) == ["operating states", "sleep states"]
    assert r["stress"] == peak[worse][0]
    w = r["stress.where"]
    assert w.startswith(f"{worse}: {peak[worse][1]} {'-'.join(peak[worse][2])}"), w
    assert "held >= 1 ns (printed, not judged): 2.1200 V, sleep states" in w, w


def _edges(text, vdd):
    """[(t50, high)] of a logic() pwl."""
    nums = [float(x) for x in text[4:-1].split()]
    pts = list(zip(nums[::2], nums[1::2]))
    return [((a[0] + b[0]) / 2, b[1] == vdd) for a, b in zip(pts[1::2], pts[2::2]) if a[1] != b[1]]


def test_sleep_stimulus_takes_every_order_of_the_slp_and_trk_edges():
    """slp rising with trk low (operating) and high, slp falling with trk low and high, trk
    rising and falling in sleep, slow and in a burst faster than f_sample; 200 ns of sleep after
    the last trk fall of each group in sleep."""
    vdd = 1.8
    seen = set()
    falls_in_sleep = []
    for extra in (False, True):
        trk, slp, vin, stop = xc._stress_stimulus(vdd, extra)
        te, se = _edges(trk, vdd), _edges(slp, vdd)
        level = lambda edges, t: ([h for t50, h in edges if t50 < t] or [False])[-1]
        for t, high in se:
            seen.add(("slp", high, "trk high" if level(te, t) else "trk low"))
        for t, high in te:
            if level(se, t):
                seen.add(("trk in sleep", high))
                if not high:
                    falls_in_sleep.append((t, min([x for x, _ in se + te if x > t] + [stop])))
        if extra:
            rises = sorted(t for t, h in te if h and level(se, t))
            assert min(np.diff(rises)) < 0.5 / xc.FS                 # faster than f_sample
    assert seen >= {("slp", True, "trk low"), ("slp", True, "trk high"), ("slp", False, "trk low"),
                    ("slp", False, "trk high"), ("trk in sleep", True), ("trk in sleep", False)}, seen
    quiet = [nxt - t for t, nxt in falls_in_sleep]
    assert max(quiet) >= 200e-9 and sum(q >= 200e-9 - 1e-12 for q in quiet) >= 2, quiet


# ------------------------------------------------------------------ area

def _gds(path, ring_um=(28.16, 37.4), implant=0.125, inner=True):
    """A GDS holding a p-tap guard ring (65/44) of the given outer size at the origin, its psdm
    (94/20) grown by `implant` around it, a boundary (235/4) 1 um larger still, a met1 shape
    inside and a label."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("th_boot")
    w, h = (int(round(x * 1000)) for x in ring_um)
    tap, psdm, bnd, m1 = (ly.layer(a, b) for a, b in ((65, 44), (94, 20), (235, 4), (68, 20)))
    ring = kdb.Region(kdb.Box(0, 0, w, h)) - kdb.Region(kdb.Box(500, 500, w - 500, h - 500))
    top.shapes(tap).insert(ring)
    g = int(round(implant * 1000))
    top.shapes(psdm).insert(kdb.Box(-g, -g, w + g, h + g))
    top.shapes(bnd).insert(kdb.Box(-1000, -1000, w + 1000, h + 1000))
    if inner:
        top.shapes(m1).insert(kdb.Box(1000, 1000, 5000, 5000))
        top.shapes(m1).insert(kdb.Text("vhold", 2000, 2000))
    ly.write(str(path))
    return path


def test_area_is_the_box_of_the_drawn_layers_with_the_guard_ring(tmp_path):
    gds = _gds(tmp_path / "th_boot.gds")
    got = xc.layout_box(gds)
    assert got["box"] == approx((28.16, 37.4), rel=1e-12)
    assert got["ring"] == approx((28.16, 37.4), rel=1e-12)
    assert got["all"] == approx((30.16, 39.4), rel=1e-12)        # the boundary layer's 1 um included
    r = xc._deck_area(Point("tt"), "unused", tmp_path, gds=gds)
    assert r["area"] == approx(28.16 * 37.4, rel=1e-12)
    assert "guard ring tap 28.160 x 37.400 um;" in r["area.where"] and "NOT" not in r["area.where"]
    # a larger ring is a larger area: the figure follows the geometry, not a constant
    assert xc._deck_area(Point("tt"), "unused", tmp_path, gds=_gds(tmp_path / "big.gds", (40.0, 37.4)))["area"] == \
        approx(40.0 * 37.4, rel=1e-12)


def test_area_names_a_box_wider_than_the_ring(tmp_path):
    import klayout.db as kdb
    gds = _gds(tmp_path / "th_boot.gds")
    ly = kdb.Layout()
    ly.read(str(gds))
    ly.top_cell().shapes(ly.layer(68, 20)).insert(kdb.Box(27000, 1000, 29160, 2000))   # met1 1 um past the ring
    ly.write(str(gds))
    r = xc._deck_area(Point("tt"), "unused", tmp_path, gds=gds)
    assert r["area"] == approx(29.16 * 37.4, rel=1e-12) and "(NOT the whole box)" in r["area.where"]


# ------------------------------------------------------------------ stimulus

def test_logic_edges_are_1ns_centred_on_their_50_percent_points():
    text = xc.logic([(100e-9, True), (150e-9, False)], 1.8)
    nums = [float(x) for x in text[4:-1].split()]
    pts = list(zip(nums[::2], nums[1::2]))
    assert pts[1] == approx((99.5e-9, 0.0)) and pts[2] == approx((100.5e-9, 1.8))
    assert pts[3] == approx((149.5e-9, 1.8)) and pts[4] == approx((150.5e-9, 0.0))


# ------------------------------------------------------------------ the datasheet's side

def rec(param, vals=None, detail=None, **cond):
    return Record(param, Point("tt", cond=tuple(sorted(cond.items()))), vals or {}, detail or {})


def test_reads_keep_steps_levels_and_signs_apart():
    s = rec("settling", detail={"per_step": {"up": 8.6e-4, "down": 2.3e-5}})
    assert xc.FIGURES["settling_up"].read(s) == 8.6e-4
    assert xc.FIGURES["settling_down"].read(s) == 2.3e-5
    assert xc.FIGURES["settling_up"].read(rec("settling_ss", detail=s.detail)) == 8.6e-4
    p = rec("pedestal", detail={"per_level": {"vin": [0.3, 0.6, 0.9, 1.2, 1.5],
                                              "pedestal": [-0.9e-3, -1.1e-3, -1.2e-3, -1.4e-3, -1.6e-3]}})
    assert xc.FIGURES["pedestal_0.3"].read(p) == -0.9e-3
    assert xc.FIGURES["pedestal_0.9"].read(p) == -1.2e-3
    assert xc.FIGURES["pedestal_1.5"].read(p) == -1.6e-3
    assert xc.FIGURES["pedestal_1.5"].read(rec("mc", {"pedestal": -2e-3}, p.detail)) is None
    f = rec("feedthrough", {"feedthrough": 8e-9}, {"feedthrough_signed": -8e-9})
    assert xc.FIGURES["feedthrough"].read(f) == -8e-9
    assert xc.FIGURES["sleep_power"].read(rec("sleep", {"sleep_trk_low": 8e-12, "sleep_trk_high": 1e-11})) == 1e-11
    assert xc.FIGURES["sleep_power"].read(rec("droop", {"sleep_inv": 2.3e-10})) == 2.3e-10
    assert xc.FIGURES["stress"].read(rec("sfdr", {"stress": 2.1, "stress_held": 1.99})) == 2.1
    assert "stress_peak" not in xc.FIGURES
    # Ron at vin_min and vin_max: the curve's own levels there; 0.9 V between its two levels around it
    r = rec("ron", detail={"ron_curve": {"vin": [0.3, 0.87, 0.93, 1.5000000000000002],
                                         "ron": [3000.0, 3100.0, 3160.0, 3300.0]}})
    assert xc.FIGURES["ron_0.3"].read(r) == 3000.0 and xc.FIGURES["ron_1.5"].read(r) == 3300.0
    assert xc.FIGURES["ron_0.9"].read(r) == approx(3130.0)
    # a curve whose points stop short of the ends (a ramp's midpoints) holds no value there
    r = rec("ron", detail={"ron_curve": {"vin": [0.3375, 0.9125, 1.4875], "ron": [3000.0, 3100.0, 3300.0]}})
    assert xc.FIGURES["ron_0.3"].read(r) is None and xc.FIGURES["ron_1.5"].read(r) is None
    # the judged figures: the bench's own variables, not the details beside them
    assert xc.FIGURES["settling"].read(rec("settling", {"settling": 2.3e-5}, s.detail)) == 2.3e-5
    assert xc.FIGURES["pedestal"].read(rec("pedestal", {"pedestal": -0.9e-3}, p.detail)) == -0.9e-3
    assert xc.FIGURES["pedestal"].read(rec("mc", {"pedestal": -2e-3}, p.detail)) is None
    assert xc.FIGURES["sfdr"].read(rec("sfdr", {"sfdr": 52.7, "supply_current": 5.8e-7})) == 52.7
    assert xc.FIGURES["hold_window"].read(rec("droop", {"droop": 1.0e-6, "hold_window": 1.1e-6})) == 1.1e-6
    assert xc.FIGURES["hold_window"].read(rec("settling", {"hold_inv": 3.3e-4})) is None
    assert xc.FIGURES["ktc_noise"].read(rec("noise", {"noise": 9e-5, "ktc_noise": 8.0e-5})) == 8.0e-5
    assert xc.FIGURES["area"].read(rec("area", {"area": 1053.184, "width": 28.16, "height": 37.4})) == 1053.184


def _judged(bench, judged, detail, point):
    return Record(bench, point, judged, detail)


@pytest.mark.parametrize("wrong", [False, True])
def test_a_datasheet_judging_the_better_step_or_level_fails(wrong):
    """The datasheet's measure.py taking min for max (settling: the smaller step; pedestal: the
    level of least magnitude) changes what the cross-check reads, and the comparison against the
    independent worst fails at tt; the datasheet's real judgement passes. The SFDR read is the
    bench's sfdr variable itself."""
    from scrim import crosscheck as engine
    tt = Point("tt")
    steps = {"up": 1.74e-7, "down": 3.7e-10}
    levels = {"vin": [0.3, 0.6, 0.9, 1.2, 1.5], "pedestal": [-0.961e-3, -1.295e-3, -1.619e-3, -1.930e-3, -2.234e-3]}
    settling = min(steps.values()) if wrong else max(steps.values())
    pedestal = levels["pedestal"][0] if wrong else levels["pedestal"][-1]
    recs = [_judged("settling", {"settling": settling}, {"per_step": steps}, tt),
            _judged("pedestal", {"pedestal": pedestal}, {"per_level": levels}, tt),
            _judged("sfdr", {"sfdr": 63.90, "supply_current": 5.775e-7}, {}, tt)]
    measured = {("settling", tt): {"settling": 1.755e-7}, ("pedestal", tt): {"pedestal": -2.2333e-3},
                ("sfdr", tt): {"sfdr": 63.91}}
    figs = {k: xc.FIGURES[k] for k in ("settling", "pedestal", "sfdr")}
    rows = {r.figure: r for r in engine.compare(None, recs, measured, figures=figs, fets=("tt",), corner_pairs=[])
            if r.kind == "tt"}
    assert rows["settling"].ok is not wrong and rows["pedestal"].ok is not wrong
    assert rows["sfdr"].ok and rows["sfdr"].datasheet == 63.90


def test_monte_carlo_worst_takes_all_30_seeds_with_its_sign():
    assert xc.MC_ALL_SEEDS == tuple(range(1, 31)) and xc.MC_SEEDS == (1, 2, 3, 4, 5)
    vals = {s: -2.2e-3 - 1e-6 * s for s in range(1, 31)}
    vals[17] = -2.6e-3
    vals[23] = +2.5e-3                       # a larger positive value would win; this one does not
    recs = [Record("mc", Point("mc", cond=(("seed", float(s)),)), {"pedestal": v}) for s, v in vals.items()]
    agg = xc.FIGURES["mc_pedestal_worst"].aggregate
    assert agg(recs) == -2.6e-3
    vals[23] = +2.7e-3
    recs = [Record("mc", Point("mc", cond=(("seed", float(s)),)), {"pedestal": v}) for s, v in vals.items()]
    assert agg(recs) == +2.7e-3
    assert agg(recs[:29]) is None            # a seed missing: no figure (the row fails)
    assert agg(recs + [Record("mc", Point("mc", cond=(("seed", 31.0),)), {"pedestal": -9e-3})]) == +2.7e-3
    assert xc.FIGURES["mc_pedestal_worst"].unresolved("short") and not xc.FIGURES["mc_pedestal_worst"].scan


@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("k,passes", [(0.99, True), (1.01, False)])
def test_one_seed_moves_the_monte_carlo_worst_past_its_tolerance(side, k, passes):
    """30 seeds as the datasheet holds them, one seed (17) planted k tolerances larger (side +1)
    or the worst seed made k tolerances smaller in magnitude (side -1), every other seed as the
    independent side measured it: the comparison of the worst fails just past the tolerance and
    passes just inside, on each side."""
    from scrim import crosscheck as engine
    fig = xc.FIGURES["mc_pedestal_worst"]
    seeds = {s: -2.20e-3 - 1e-6 * (s % 7) for s in xc.MC_ALL_SEEDS}
    seeds[17] = -2.27e-3                                   # the independent worst: seed 17
    ind = seeds[17]
    d = 0.0
    for _ in range(100):                                   # |d| = k x tolerance(datasheet worst)
        d = side * k * fig.tolerance(ind - d)
    planted = {**seeds, 17: ind - d}                       # more negative: larger magnitude (side +1)
    point = Point("mc")
    recs = [Record("mc", dataclasses.replace(point, cond=(("seed", float(s)),)), {"pedestal": v})
            for s, v in planted.items()]
    measured = {("mc_all", point): {"mc_pedestal_worst": ind}}
    rows = engine.compare(None, recs, measured, figures={"mc_pedestal_worst": fig}, fets=("tt",), corner_pairs=[])
    assert [r.kind for r in rows] == ["tt", "worst"]
    for r in rows:
        assert r.datasheet == planted[17] and abs(r.difference) / r.tolerance == approx(k, rel=1e-9)
        assert r.ok is passes


def test_mc_all_deck_reports_the_worst_seed(monkeypatch):
    per = {s: (-2.2e-3 - 1e-6 * s, 1.5) for s in xc.MC_ALL_SEEDS}
    per[9] = (2.41e-3, 0.3)
    per[30] = (-2.40e-3, 1.5)
    monkeypatch.setattr(xc, "_mc_seed", lambda point, dut, wd, seed: per[seed])
    r = xc._deck_mc_all(Point("mc"), "unused", "unused")
    assert r["mc_pedestal_worst"] == 2.41e-3 and r["mc_pedestal_worst.where"].startswith("seed 9 at vin 0.3 V")
    assert "seeds 1..30" in r["mc_pedestal_worst.where"]


def test_monte_carlo_aggregates_take_seeds_1_to_5():
    vals = {1: -1.60e-3, 2: -1.62e-3, 3: -1.61e-3, 4: -1.59e-3, 5: -1.63e-3, 6: -9.0e-3}
    recs = [Record("mc", Point("mc", cond=(("seed", float(s)),)), {"pedestal": v}) for s, v in vals.items()]
    x = np.array([vals[s] for s in range(1, 6)])
    assert xc.FIGURES["mc_pedestal_mean"].aggregate(recs) == approx(x.mean())
    assert xc.FIGURES["mc_pedestal_sigma"].aggregate(recs) == approx(x.std(ddof=1))
    assert xc.FIGURES["mc_pedestal_sigma"].aggregate(recs[:3]) is None


def _committed_lines():
    """{figure: [datasheet value of each comparison line]} of the committed report's tables."""
    from scrim import unmet
    out = {}
    text = (Path(xc.HERE) / "docs" / "crosscheck.md").read_text()
    for line in text.splitlines():
        c = [x.strip() for x in re.split(r"(?<!\\)\|", line.strip())[1:-1]]     # "\|" inside a cell is text
        if len(c) == 10 and c[2] in ("tt", "worst", "scan") and c[8] in ("PASS", "FAIL"):
            out.setdefault(c[0], []).append(unmet.eng_value(c[4])[0])
    return out


def test_every_figure_is_well_formed():
    senses = {"max", "min", "absmax"}
    decks = set(xc.DECKS)
    for name, f in xc.FIGURES.items():
        assert f.sense in senses and f.deck in decks and f.why, name
        assert f.tol_abs >= 0 and 0 <= f.tol_rel < 0.5, name
        assert all(w in ("tt", "short") and why for w, why in f.not_compared), name
    assert set(xc.PLANT) == {"factor2", "swap", "sign", "best_for_worst"}
    for v in xc.PLANT.values():
        for n in (v if isinstance(v, tuple) else (v,)):
            assert n in xc.FIGURES
    # a datasheet reporting its best point as its worst, planted on a row of each kind
    kinds = {(xc.FIGURES[n].sense, bool(xc.FIGURES[n].row)) for n in xc.PLANT["best_for_worst"]}
    assert kinds == {("max", True), ("min", True), ("absmax", True)}
    # each spec row the cross-check compares has a figure reading the datasheet's judged value
    for row in ("settling", "pedestal", "droop", "hold_window", "feedthrough", "noise", "sfdr", "supply_current",
                "sleep_power", "stress", "area"):
        assert row in xc.FIGURES and xc.FIGURES[row].row == row, row


def test_no_tolerance_is_wide_enough_to_pass_a_factor_of_2():
    """At every point the committed report compares a figure, the figure's tolerance (tol_abs +
    tol_rel x |datasheet|, the absolute term included) is under half the datasheet's figure there:
    the independent half or twice of it fails. Every figure has such a line (or it is compared
    nowhere: none is)."""
    lines = _committed_lines()
    assert set(lines) == set(xc.FIGURES), sorted(set(xc.FIGURES) ^ set(lines))
    for name, f in xc.FIGURES.items():
        for ds in lines[name]:
            assert ds is not None and f.tolerance(ds) < abs(ds) / 2, (name, ds, f.tolerance(ds))
            assert abs(2 * ds - ds) > f.tolerance(2 * ds) and abs(ds / 2 - ds) > f.tolerance(ds), (name, ds)


def test_hold_deck_keeps_the_largest_magnitude_with_its_sign(monkeypatch):
    got = {0.3: {"ft": [2.0e-9, 2.1e-9], "droop": -3.6e-9, "hold_window": (9.1e-9, 3e-7)},
           1.5: {"ft": [-7.9e-9, -8.0e-9], "droop": -8.2e-9, "hold_window": (8.3e-9, 2e-6)}}
    monkeypatch.setattr(xc, "_hold_one", lambda point, dut, wd, v0: got[v0])
    r = xc._deck_hold(Point("tt"), "unused", "unused")
    assert r["feedthrough"] == -8.0e-9                 # not +8e-9, not the step away, not 2.1e-9
    assert r["droop"] == 8.2e-9                        # the larger |change|
    assert r["hold_window"] == 9.1e-9                  # the larger excursion, not the larger droop's
    assert "back" in r["feedthrough.where"] and "from 1.5" in r["feedthrough.where"]
    assert r["hold_window.where"].startswith("sampled 0.3 V")


def test_hold_excursion_is_the_largest_departure_from_t0():
    """An excursion that returns (a bump of +3 uV mid-window) beats the end value (-1 uV); the
    reference is vhold at t0 itself, not the window's mean or its first point after t0."""
    t = np.linspace(0, 2e-6, 20001)
    v = 1.2 - 1e-6 * t / 2e-6 + 3e-6 * np.exp(-((t - 1e-6) / 5e-8) ** 2)
    w = wave(t, vhold=v)
    got, when = xc.hold_excursion(w, 0.1e-6, 1.9e-6)
    ref = 1.2 - 1e-6 * 0.1e-6 / 2e-6
    assert got == approx(float(np.max(np.abs(v[(t >= 0.1e-6) & (t <= 1.9e-6)] - ref))), rel=1e-9)
    assert got == approx(3e-6 - 0.45e-6, rel=1e-3) and when == approx(1e-6, abs=2e-8)
    got, _ = xc.hold_excursion(wave(t, vhold=1.2 - 1e-6 * t / 2e-6), 0.1e-6, 1.9e-6)
    assert got == approx(0.9e-6, rel=1e-9)

def test_sleep_deck_reports_the_worst_state_and_its_sources(monkeypatch):
    dc = {False: {"vdd": 8e-12, "vin": 1e-14, "trk": 0.0, "slp": -1e-15},
          True: {"vdd": 1.0e-11, "vin": 1e-14, "trk": 3e-13, "slp": -1e-15}}
    tail = {"vdd": 2.3e-10, "vin": 6e-14, "trk": 0.0, "slp": -9e-16}
    monkeypatch.setattr(xc, "_sleep_dc", lambda p, d, w, v, high: dc[high])
    monkeypatch.setattr(xc, "_sleep_tail", lambda p, d, w, v: tail)
    r = xc._deck_sleep(Point("tt"), "unused", "unused")
    assert r["sleep_power"] == approx(sum(tail.values()))
    assert "vdd 2.3e-10 W" in r["sleep_power.where"] and "after a hold edge" in r["sleep_power.where"]
