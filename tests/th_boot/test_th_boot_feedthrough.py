"""th_boot's project row and its stress row on synthetic waveforms: the hold-mode feedthrough
bench's measurement (cells/th_boot/measure.py: size and sign of |delta vhold| / |delta vin|, the
worse of the two steps, read after the step has settled, droop left out) at the times the bench's
stimulus uses, the feedthrough limit (4e-4 V/V, the project's row) and the stress limit (1.98 V at
the solver's resolution, judged at every instant) just inside and just past through
scrim.spec.passes, from the measured figure."""
import re

import numpy as np
import pytest

from cells.th_boot import benches, measure
from scrim import cells, post, spec, summary

C = {"f_sample": 3e6, "t_track": 50e-9, "temperature": 27.0, "vdd": 1.8, "vin_min": 0.3, "vin_max": 1.5}
T_REF = benches.T0 + C["t_track"] + post.EDGE + post.SETTLE_AFTER_EDGE     # first step's start


def _eval_pwl(text, vin_from):
    """The (time, value) points of a bench pwl() with the CACE conditions filled in."""
    vals = {"t_track": C["t_track"], "vin_from": vin_from, "vin_min": C["vin_min"], "vin_max": C["vin_max"],
            "vdd": C["vdd"]}
    text = re.sub(r"CACE\{(\w+)\}", lambda m: repr(vals[m[1]]), text)
    for _ in range(3):          # CACE[...] does not nest; inner CACE{} are numbers now
        text = re.sub(r"CACE\[([^\[\]]*)\]", lambda m: repr(eval(m[1])), text)
    nums = [float(x) for x in re.fullmatch(r"pwl\((.*)\)", text)[1].replace("n", "e-9").split()]
    return list(zip(nums[::2], nums[1::2]))


def test_bench_steps_vin_where_the_measurement_reads():
    """Full-scale steps, 1 ns edges, the first at hold edge + 20 ns (the held value settled), the
    second FT gap later, both inside the hold (before the sleep tail)."""
    b = benches.benches()["feedthrough"]
    for lo, hi in ((0.3, 1.5), (1.5, 0.3)):
        pts = _eval_pwl(b["vin"], lo)
        g = benches.FT["gap"]
        want = [(0, lo), (T_REF, lo), (T_REF + 1e-9, hi), (T_REF + g, hi), (T_REF + g + 1e-9, lo)]
        assert np.allclose(pts, want, rtol=0, atol=1e-15), pts
    slp = _eval_pwl(b["slp"], 0.3)
    assert slp[1][0] > T_REF + benches.FT["gap"] + 1e-9 + benches.FT["check"]


def waves(vin_from=0.3, k_up=2.7e-4, k_down=None, droop=0.0, ring=5e-5):
    """The bench's waveforms with an ideal hold: vhold = held value + k (vin - vin_from) after the
    hold edge, a coupled spike `ring` (V per V of step) at each step that decays with 0.2 ns
    (the off switch's gate and bulk settling back) and a droop (V/s) from the hold edge on."""
    k_down = k_up if k_down is None else k_down
    other = C["vin_min"] + C["vin_max"] - vin_from
    t = np.arange(0, 600e-9, 0.05e-9)
    pts = [(0, vin_from), (T_REF, vin_from), (T_REF + 1e-9, other), (T_REF + benches.FT["gap"], other),
           (T_REF + benches.FT["gap"] + 1e-9, vin_from)]
    vin = np.interp(t, *zip(*pts))
    edge = benches.T0 + C["t_track"] + post.EDGE
    vhold = np.full_like(t, vin_from - 1e-3)        # a pedestal
    for k, (ts, dv) in ((k_up if other > vin_from else k_down, (T_REF, other - vin_from)),
                        (k_down if other > vin_from else k_up, (T_REF + benches.FT["gap"], vin_from - other))):
        ramp = np.clip((t - ts) / 1e-9, 0, 1)
        spike = np.where(t > ts + 1e-9, np.exp(-np.clip(t - ts - 1e-9, 0, None) / 0.2e-9), ramp)
        vhold += k * dv * ramp + ring * abs(dv) * np.sign(dv) * spike
    vhold -= np.where(t > edge, droop * (t - edge), 0.0)
    trk = np.where((t > benches.T0) & (t < edge), C["vdd"], 0.0)
    return {"time": t, "vin": vin, "vhold": vhold, "trk": trk}


@pytest.mark.parametrize("vin_from", [0.3, 1.5])
def test_feedthrough_size_and_sign(tmp_path, vin_from):
    vals, extra = measure.measure("feedthrough", waves(vin_from, 2.7e-4), C, tmp_path)
    assert vals["feedthrough"] == pytest.approx(2.7e-4, rel=1e-6)
    assert extra["feedthrough_signed"] == pytest.approx(2.7e-4, rel=1e-6)   # vhold follows vin
    steps = extra["per_step"]
    assert [s["direction"] for s in steps] == (["up", "down"] if vin_from == 0.3 else ["down", "up"])
    for s in steps:
        assert abs(s["dvin"]) == pytest.approx(1.2) and np.sign(s["dvhold"]) == np.sign(s["dvin"])
        assert s["feedthrough_check"] == pytest.approx(s["feedthrough"], rel=1e-6)
    # vhold moving against vin: the figure is the magnitude, the sign stays in the .json
    vals, extra = measure.measure("feedthrough", waves(vin_from, -1.5e-4), C, tmp_path)
    assert vals["feedthrough"] == pytest.approx(1.5e-4, rel=1e-6)
    assert extra["feedthrough_signed"] == pytest.approx(-1.5e-4, rel=1e-6)


def test_feedthrough_takes_the_worse_direction(tmp_path):
    for vin_from in (0.3, 1.5):
        vals, extra = measure.measure("feedthrough", waves(vin_from, k_up=1e-4, k_down=3e-4), C, tmp_path)
        assert vals["feedthrough"] == pytest.approx(3e-4, rel=1e-6) and extra["worst_at"] == "step down"
        vals, extra = measure.measure("feedthrough", waves(vin_from, k_up=-3.5e-4, k_down=1e-4), C, tmp_path)
        assert vals["feedthrough"] == pytest.approx(3.5e-4, rel=1e-6) and extra["worst_at"] == "step up"
        assert extra["feedthrough_signed"] == pytest.approx(-3.5e-4, rel=1e-6)


def test_feedthrough_is_read_after_the_step_settles_and_droop_stays_out(tmp_path):
    """A spike of 5e-3 V/V at the edge's end (25 times the figure), decaying with 0.2 ns as the
    coupled spike does on both netlists (4.7 uV at the edge's end, under 0.1 uV 1 ns later), has
    gone by the reading 5 ns after the edge; droop at 1 uV per 2 us (ff 85 C) adds ~3 nV over the
    6 ns from the step's start, 2.5e-9 V/V."""
    vals, _ = measure.measure("feedthrough", waves(0.3, 2e-4, ring=5e-3, droop=0.5), C, tmp_path)
    assert vals["feedthrough"] == pytest.approx(2e-4, abs=5e-9)


@pytest.mark.parametrize("factor,good", [(1 - 1e-4, True), (1 + 1e-4, False)])
def test_feedthrough_limit_just_inside_and_just_past(tmp_path, factor, good):
    s = spec.load()
    lim = s["rows"]["feedthrough"]["limit"]
    assert lim == 4e-4 and s["rows"]["feedthrough"]["unit"] == "V/V"
    vals, _ = measure.measure("feedthrough", waves(1.5, lim * factor, ring=0.0), C, tmp_path)
    assert vals["feedthrough"] == pytest.approx(lim * factor, rel=1e-7)
    assert spec.passes(s, "feedthrough", vals["feedthrough"]) is good


NETLIST = """* planted DUT
.subckt dut vin trk slp vhold vdd vss
XM1 vin g vhold vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends
"""


HAIR = 1e-9      # V: far above float rounding at 2 V, far under the row's resolution


@pytest.mark.parametrize("delta,good", [(-HAIR, True), (HAIR, False)])
def test_stress_limit_just_inside_and_just_past(tmp_path, delta, good):
    """A 0.3 ns gate glitch to 1.98 V + the row's resolution -+ a hair: the stress figure itself
    (every instant counts; the printed held figure stays at the 1.8 V level), judged at the row's
    resolution, with its device, pair, time and excursions in the spec check's condition."""
    s = spec.load()
    r = s["rows"]["stress"]
    assert r["limit"] == 1.98 and r["resolution"] == 1.98e-5 and r["unit"] == "V"
    level = post.stress_level(cells.get("th_boot"))
    assert level == r["limit"] + r["resolution"]
    dut = tmp_path / "dut.spice"
    dut.write_text(NETLIST)
    t = np.arange(0, 100e-9, 0.1e-9)
    g = np.where((t > 50e-9) & (t < 50.3e-9), level + delta, 1.8)
    w = {"time": t, "vin": np.full_like(t, 0.9), "vhold": np.full_like(t, 0.9), "vss": 0 * t, "x1.g": g}
    value, d = post.stress_monitor(w, dut, level=level)
    assert d["held"]["value"] == pytest.approx(1.8) and value == pytest.approx(level + delta, abs=1e-12)
    assert spec.passes(s, "stress", value) is good
    assert d["level"] == level and d["above"]["count"] == (0 if good else 1)
    assert (d["above"]["longest"] > 0.2e-9) is not good
    first = t[t > 50e-9][0]                             # the glitch's first sample
    assert d["time"] == first and d["pair"] == {"terminals": ["g", "b"], "nets": ["g", "vss"]}
    where = summary.peak_where(d)
    assert f"device XM1 g-b (g to vss) at {first * 1e9:.2f} ns" in where, where
    assert "above 1.9800198 V: longest" in where, where


def test_the_feedthrough_row_is_the_projects_own():
    s = spec.load()
    r = s["rows"]["feedthrough"]
    assert r["origin"] == "project" and r["reason"] and r["specification"]
    assert r["bound"] == "max" and r["limit"] == 4e-4
    assert "stress_peak" not in s["rows"]          # one stress row, judged at every instant
    assert all(r.get("origin", "specification") == "specification" for k, r in s["rows"].items() if k != "feedthrough")
