"""th_boot's Verilog-A model (cells/th_boot/veriloga/th_boot.va): its parameters from a law fitted
to the extracted datasheet runs at a set of fit points, checked with the same benches at points
outside that set (`make model`: python -m scrim.vamodel, which calls main() here; OpenVAF compile,
the law's least squares and the gate on one figure are the flow's, scrim.vamodel).

    python -m scrim.vamodel [--variant rcx | --run RUN_DIR] [--law grid|line]
                            [--fit POINT ...] [--check POINT ...] [--perturb NAME=FACTOR]
                            [--jobs N] [--report [PATH]]

A POINT is [PAIR:]CORNER/VDD/TEMP (a corner pair of spec.yaml, nominal without PAIR:), each field
`*` (every value of the pair's run) or a comma list.

quantities(): what one fit point's runs say: Ron at vin_min, the mid-range and vin_max (the ron
bench's curve, quadratic fit), the cell's own hold-node capacitance and the noise's excess over
kT/C (noise bench), the pedestal at the same three levels (quadratic fit of the pedestal bench's
five), the hold node's junction leakage and its linear drift (the droop bench's signed change at
its two held levels), the charge per cycle (the SFDR bench's average supply current over
f_sample), the sleep currents (sleep bench, trk low and high), the delay from trk to vhold's
first movement, the switch's overdrive and the bottom plate's time constant (the settling bench's
waveform) and the aperture delay (the SFDR bench's held samples).
law(): each quantity on its scale (SCALE) as a linear function of the point's features: `grid`
(the main job) gives every FET corner its own table bilinear in vdd and temperature, and a corner
pair's shift from the nominal run the sum of a capacitor-corner shift and an RC-style shift, each
its own such table; the junction leakage is Arrhenius in temperature (silicon's band gap, T^3)
with a prefactor per corner pair. `line` (the short run's two points) is linear along the line
through the two fit points. A point the fit set does not determine is refused, never guessed.
check(): at each checked point (never a fit point) the CACE-generated benches (settling,
pedestal, droop, SFDR with its 64 held samples and the average current, noise, sleep) of the
extracted run, run again with the model in place of the extracted netlist; every figure must
agree within TOLERANCES. --perturb scales one model parameter to show that the check fails on a
wrong model.
"""
import argparse
import concurrent.futures
import functools
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from scrim import cace_run, cells, env, pairs, paths, spec, vamodel
from scrim.post import EDGE, SETTLE_AFTER_EDGE

from .benches import T0
from .datasheet import SLEEP_VARIABLES
from .measure import VARIABLES

CELL = cells.Cell(Path(__file__).resolve().parent)
VA = CELL.veriloga
OUT = vamodel.out_dir(CELL)
BENCHES = ("settling", "pedestal", "droop", "sfdr", "noise", "sleep")
# model against extracted netlist, same bench and point: (kind, tolerance). Every tolerance fails
# a model figure twice or half the extracted one (vamodel.catches_factor_2, asserted on each row);
# none is wider than the 0.5 mV absolute it replaces at the largest figure the datasheets hold.
TOLERANCES = {
    # V, |vhold - vin| at the end of the track window: 9 % is 0.5 mV at the datasheets' largest
    # residue (5.505 mV, caplow_hrhc fs/1.62 V/85 C), so never wider than the 0.5 mV it replaces
    "settling": ("rel", 0.09),
    # V, signed, at the level of largest |pedestal|: 15 % is 0.43 mV at the largest (2.85 mV),
    # under the 0.5 mV it replaces; c_int 2x off moves the pedestal by half
    "pedestal": ("rel", 0.15),
    # V over the 2 us hold (channel and junction leakage, 1e-8..1e-6 V): a quarter, so that a
    # factor 2 either way (a difference of 1.0 up, 0.5 down) fails with twice the margin
    "droop": ("rel", 0.25),
    # V rms of the model's minus the extracted's errors of the 64 held samples against the input
    # at the trk fall (pedestal, aperture, residue): the extracted errors are 2.55 to 12 mV rms
    # over the datasheets, so 0.5 mV is under a fifth of the smallest and a factor 2 on them fails
    "samples": ("abs", 0.5e-3),
    # dB: a factor 2 in the spur's amplitude is 6.02 dB, in its power 3.01 dB; 3 dB fails both
    "sfdr": ("abs", 3.0),
    # A, average vdd current at 3 MHz (q_cycle f): 10 %, a factor 2 fails
    "supply_current": ("rel", 0.10),
    # V rms, integrated .noise on vhold in track (sampled kT/C): 10 %, a factor 2 in the noise
    # power (41 % in rms) fails
    "noise": ("rel", 0.10),
    # W, power drawn in sleep, trk low and high: 10 %, a factor 2 fails
    "sleep": ("rel", 0.10),
}
LEVELS = ("lo", "mid", "hi")        # quantities at vin_min, the mid-range and vin_max
# the law's scale of each quantity: log for the positive ones that move by ratios (resistance,
# time, leakage and supply currents), lin for the rest (signed, or close to constant)
SCALE = {"ron_lo": "log", "ron_mid": "log", "ron_hi": "log", "c_int": "lin", "k_noise": "lin",
         "ped_lo": "lin", "ped_mid": "lin", "ped_hi": "lin", "i_leak": "lin", "g_leak": "lin",
         "q_cycle": "log", "i_sleep": "log", "i_sleep_trk": "log", "t_on": "log", "t_off": "log",
         "v_ov": "lin", "tau_bb": "log"}
V_SMOOTH = 0.05      # V, the model's softplus width (numerical, not fitted; passed to the .model card)
E_GAP = 1.12         # eV, silicon's band gap: the junction leakage's activation (Arrhenius, T^3)
K_B, Q_E = 1.380649e-23, 1.602176634e-19

# `make model` (the main job): fit at every FET corner at the vdd and temperature extremes of the
# nominal run and of three corner pairs (the points every pair runs: scrim.pairs), check at every
# point of the nominal run the fit has not seen (vdd 1.8 V or 27 C: 25 points) and at every point
# of the fourth pair, caplow_hrhc (the crossing of the least MIM with the most wiring R and C,
# where the datasheet's worst settling and SFDR are: the law's sum of a capacitor shift and an RC
# shift is tested where it matters most)
MAIN_FIT = ("*/1.62,1.98/-20,85", "caplow_lrlc:*/*/*", "caphigh_hrhc:*/*/*", "caphigh_lrlc:*/*/*")
MAIN_CHECK = ("*/1.8/*", "*/1.62,1.98/27", "caplow_hrhc:*/*/*")
MAIN_JOB_ARGS = ("--variant", "rcx", "--law", "grid", "--fit", *MAIN_FIT, "--check", *MAIN_CHECK, "--report")
# the extracted short run (CI) holds three points that differ in FET corner, vdd and temperature
# at once: the law can only be the line through two of them, checked at the third. tt/1.8 V/27 C
# is the midpoint of ss/1.62 V/85 C and ff/1.98 V/-20 C in corner and vdd (5.5 C off in temperature)
SHORT_FIT = ("ss/1.62/85", "ff/1.98/-20")
SHORT_CHECK = ("tt/1.8/27",)
FET = {"tt": (0, 0), "ss": (-1, -1), "ff": (1, 1), "sf": (-1, 1), "fs": (1, -1)}   # (nfet, pfet) speed


def agrees(name, ref, got):
    """The flow's gate (scrim.vamodel.agrees) on one figure under TOLERANCES[name]."""
    return vamodel.agrees(TOLERANCES[name], ref, got)


_runs = vamodel.runs_at
_detail = vamodel.detail
_pvt_name = vamodel.pvt_name


@functools.lru_cache(maxsize=1)
def _spec():
    return spec.load(CELL.spec)


@functools.lru_cache(maxsize=1)
def _defaults():
    """(vmid, levels, c_load, f_sample, t_track, t_hold_window) of the datasheet's conditions."""
    dc = cace_run.datasheet(cell=CELL)["default_conditions"]
    lo, hi = dc["vin_min"]["typical"], dc["vin_max"]["typical"]
    vmid = (lo + hi) / 2
    return (vmid, (lo, vmid, hi), dc["c_load"]["typical"], dc["f_sample"]["typical"],
            dc["t_track"]["typical"], dc["t_hold_window"]["typical"])


def _quadratic(levels, values, vmid):
    """(c2, c1, c0) of the quadratic in x = vin - vmid through three (level, value) pairs."""
    return tuple(float(c) for c in np.polyfit(np.array(levels) - vmid, values, 2))


def to_params(q):
    """The .va's parameters from the quantities at one point."""
    vmid, levels, c_load, _, _, _ = _defaults()
    r2, r1, r0 = _quadratic(levels, [q[f"ron_{k}"] for k in LEVELS], vmid)
    p2, p1, p0 = _quadratic(levels, [q[f"ped_{k}"] for k in LEVELS], vmid)
    return {"vmid": vmid, "r2": r2, "r1": r1, "r0": r0, "c_int": q["c_int"], "c_ref": q["c_int"] + c_load,
            "k_noise": q["k_noise"], "p2": p2, "p1": p1, "p0": p0, "i_leak": q["i_leak"], "g_leak": q["g_leak"],
            "q_cycle": q["q_cycle"], "i_sleep": q["i_sleep"], "i_sleep_trk": q["i_sleep_trk"], "t_on": q["t_on"],
            "v_sp": V_SMOOTH, "v_ov": q["v_ov"], "tau_bb": q["tau_bb"], "t_off": q["t_off"]}


@functools.lru_cache(maxsize=256)
def quantities(run_dir, pvt):
    """The quantities at one point of a run (pvt: its corner condition, vdd, temperature), all
    from the run's results and waveforms (none typed by hand)."""
    vmid, levels, c_load, f, t_track, _ = _defaults()
    q = {}
    ron = _detail(_runs(run_dir, "ron", pvt)[0][0])["ron_curve"]
    r = np.polyfit(np.array(ron["vin"]) - vmid, ron["ron"], 2)
    q.update({f"ron_{k}": float(np.polyval(r, x - vmid)) for k, x in zip(LEVELS, levels)})
    noise = _runs(run_dir, "noise", pvt)
    c_hold = float(np.mean([v["c_hold"] for _, _, v in noise]))
    q["c_int"] = c_hold - c_load
    # channel noise above the resistor's 4kT/R (excess of the MOS channel), mean over input levels
    q["k_noise"] = float(np.mean([v["noise_ratio"] ** 2 for _, _, v in noise]))
    lev = _detail(_runs(run_dir, "pedestal", pvt)[0][0])["per_level"]
    c = np.polyfit(np.array(lev["vin"]) - vmid, lev["pedestal"], 2)
    q.update({f"ped_{k}": float(np.polyval(c, x - vmid)) for k, x in zip(LEVELS, levels)})
    q.update(_leakage(run_dir, pvt, c_hold))
    q["q_cycle"] = _runs(run_dir, "sfdr", pvt)[0][2]["supply_current"] / f
    lo, hi = SLEEP_VARIABLES
    sleep = _runs(run_dir, "sleep", pvt)
    q["i_sleep"] = max(v[lo] for _, _, v in sleep) / pvt[1]
    q["i_sleep_trk"] = max(v[hi] for _, _, v in sleep) / pvt[1]
    step = _runs(run_dir, "settling", pvt)[0][0]
    q["t_on"] = _t_on(step, f)
    # the waveform fits below need the switch and pedestal of this point
    p = to_params({**q, "i_leak": 0.0, "g_leak": 0.0, "v_ov": 1.0, "tau_bb": 1e-9, "t_off": 0.0})
    q.update(_fit_bb(step, p, f, t_track))
    q["t_off"] = _t_off(_runs(run_dir, "sfdr", pvt)[0][0], p, f, t_track)
    return q


def _leakage(run_dir, pvt, c_hold):
    """{i_leak, g_leak}: the current leaving the hold node in hold, i_leak (1 - exp(-v/vt)) +
    g_leak v (a reverse-biased junction saturating above a few vt, and a linear term), solved
    from the droop bench's two held levels (signed change over the window, times c_hold)."""
    _, _, _, _, t_track, t_window = _defaults()
    t0 = T0 + t_track + EDGE + SETTLE_AFTER_EDGE          # measure.py: the droop's reference
    te = T0 + t_track + EDGE + t_window
    vt = K_B * (pvt[2] + 273.15) / Q_E
    rows, rhs = [], []
    for folder, _, v in _runs(run_dir, "droop", pvt):
        w = _detail(folder)["waves"]
        t, vh = np.array(w["t"]), np.array(w["vhold"])
        level = float(np.interp(t0, t, vh))
        moved = float(np.interp(te, t, vh)) - level
        rows.append([1.0 - math.exp(-level / vt), level])
        rhs.append(-math.copysign(v["droop"], moved) * c_hold / (te - t0))
    if len(rows) != 2:
        raise KeyError(f"droop at {_pvt_name(pvt)} in {run_dir}: {len(rows)} held levels, the leakage needs 2")
    i_leak, g_leak = np.linalg.solve(np.array(rows), np.array(rhs))
    return {"i_leak": float(i_leak), "g_leak": float(g_leak)}


def _sine(folder):
    """(mid, amplitude, omega) of the SFDR bench's input sine, from its deck."""
    src = next(Path(folder).glob("tb_*.spice")).read_text()
    m = re.search(r"V = ([\d.e+-]+) \+ ([\d.e+-]+) \* sin\(([\d.e+-]+) \* ([\d.e+-]+) \*", src)
    return float(m[1]), float(m[2]), float(m[3]) * float(m[4])


def _sample_instants(n, f, t_track):
    """The SFDR bench's trk falling edges' midpoints, windows 2 .. n + 1 (measure.py)."""
    return T0 + (np.arange(n) + 2) / f + t_track + 0.5 * EDGE


def _ideal_samples(folder, n):
    """The input at each sampling instant: what an ideal track-and-hold would hold."""
    _, _, _, f, t_track, _ = _defaults()
    mid, amp, w = _sine(folder)
    return mid + amp * np.sin(w * _sample_instants(n, f, t_track))


def _t_off(folder, p, f, t_track):
    """Aperture delay: the shift of the input sine that best explains the SFDR bench's held
    samples (less their pedestal), from the falling trk edge's midpoint, plus the lag of a
    first-order track (Ron C) that the model has of its own."""
    mid, amp, w = _sine(folder)
    held = np.array(_detail(folder)["spectrum"]["samples"])
    t_mid = _sample_instants(len(held), f, t_track)

    def resid(d):
        v = mid + amp * np.sin(w * (t_mid + d))
        x = v - p["vmid"]
        return np.sqrt(np.mean((held - v - (p["p0"] + p["p1"] * x + p["p2"] * x * x)) ** 2))
    grid = np.arange(-10e-9, 5e-9, 0.01e-9)
    shift = grid[int(np.argmin([resid(d) for d in grid]))]
    return float(max(shift + p["r0"] * p["c_ref"], 0.01e-9))


def _softplus(x):
    return V_SMOOTH * np.logaddexp(0.0, x / V_SMOOTH)


def _track_model(p, vin, vh0, tau, v_ov, t_end, dt=0.02e-9):
    """vhold of the model's track phase from the switch turning on (the .va's equations, forward
    Euler, on = 1, bb from vss): for arrays tau, v_ov of candidate parameters at once."""
    x = vin - p["vmid"]
    ron = p["r0"] + p["r1"] * x + p["r2"] * x * x
    vh, bb = np.full(tau.shape, vh0), np.zeros(tau.shape)
    ov_b = _softplus(v_ov)
    n = int(t_end / dt)
    out = np.empty((n,) + tau.shape)
    for i in range(n):
        ov_d = _softplus(bb + v_ov - vin)
        vh = vh + dt * (_softplus(bb + v_ov - vh) ** 2 - ov_d ** 2) / (2 * ron * v_ov * p["c_ref"])
        bb = bb + dt * (ov_b ** 2 - ov_d ** 2) / (2 * v_ov * tau)
        out[i] = vh
    return np.arange(1, n + 1) * dt, out


def _fit_bb(folder, p, f, t_track):
    """Switch overdrive v_ov and bb's time constant tau_bb: the pair whose track phase best matches
    the settling bench's step-up waveform (rms over the window in units of 10 mV, plus the rms
    log ratio of the remaining error over its second half, where the settling figure is read)."""
    w = _detail(folder)["waves"]
    t, vh = np.array(w["t"]), np.array(w["vhold"])
    t_edge = _step_edge(f)
    m = (t >= t_edge) & (t <= t_edge + t_track)
    tt, ref = t[m] - t_edge, vh[m]
    vin = float(np.array(w["vin"])[m][-1])
    tau, v_ov = np.meshgrid(np.geomspace(0.5e-9, 60e-9, 60), np.linspace(0.1, 1.5, 57))
    ts, sim = _track_model(p, vin, ref[0], tau, v_ov, t_track - p["t_on"])
    ts = ts + p["t_on"]
    sim = sim.reshape(len(ts), -1)
    mod = np.stack([np.interp(tt, ts, sim[:, k], left=ref[0]) for k in range(sim.shape[1])])
    lin = np.sqrt(np.mean((mod - ref) ** 2, axis=1))
    late = tt > t_track / 2
    e_ref = np.maximum(np.abs(vin - ref[late]), 1e-7)
    e_mod = np.maximum(np.abs(vin - mod[:, late]), 1e-7)
    k = int(np.argmin(lin / 0.01 + np.sqrt(np.mean(np.log(e_mod / e_ref) ** 2, axis=1))))
    return {"v_ov": float(v_ov.ravel()[k]), "tau_bb": float(tau.ravel()[k])}


def _step_edge(f):
    """Track edge of the settling bench's step up: T0 plus two sample periods."""
    return T0 + 2 / f


def _t_on(folder, f):
    """trk's rising edge at the step up to vhold's first mV of movement (settling waveform)."""
    w = _detail(folder)["waves"]
    t, vh = np.array(w["t"]), np.array(w["vhold"])
    t_edge = _step_edge(f)
    i0 = np.searchsorted(t, t_edge)
    moved = np.nonzero(np.abs(vh[i0:] - vh[i0]) > 1e-3)[0]
    return float(t[i0 + moved[0]] - t_edge) if len(moved) else 1e-9


# ---------------------------------------------------------------- the law


def _coords(point):
    """(v, t): vdd and temperature scaled to -1 .. 1 over the spec's ranges."""
    c = _spec()["conditions"]
    v0, v1, t0, t1 = min(c["vdd"]), max(c["vdd"]), min(c["temp"]), max(c["temp"])
    return (2 * point.vdd - v0 - v1) / (v1 - v0), (2 * point.temp - t0 - t1) / (t1 - t0)


def _pair_terms(point):
    """[1, one per non-nominal capacitor corner, one per non-nominal RC style] of the spec's
    pairs: a pair's shift from the nominal run is the sum of its capacitor's and its RC's."""
    known = pairs.pairs(_spec())
    caps = sorted({p["cap"] for p in known.values()} - {"cap_nom"})
    rcs = sorted({p["rc"] for p in known.values()} - {pairs.NOMINAL_STYLE})
    pair = known[point.pair]
    return np.array([1.0] + [float(pair["cap"] == c) for c in caps] + [float(pair["rc"] == r) for r in rcs])


def _arrhenius(temp):
    """The junction leakage's temperature factor, 1 at 27 C: T^3 exp(-Eg / kT)."""
    t, t_ref = temp + 273.15, 300.15
    return (t / t_ref) ** 3 * math.exp(-E_GAP * Q_E / K_B * (1 / t - 1 / t_ref))


def _grid_features(point):
    v, t = _coords(point)
    corner = np.array([float(point.corner == c) for c in FET])
    return np.kron(np.kron(corner, [1.0, v, t, v * t]), _pair_terms(point))


def _junction_features(point):
    # the junction leakage at 85 C is the same at every FET corner and vdd (measured: the report
    # prints its spread over the fit points); it scales with temperature as a junction's
    return _arrhenius(point.temp) * _pair_terms(point)


def _line_features(a, b):
    """Features [1, u] of the line through fit points a and b (u: 0 at a, 1 at b, the point's
    (nfet, pfet, v, t) projected on it), with the pair terms."""
    za, zb = (np.array([*FET[p.corner], *_coords(p)], dtype=float) for p in (a, b))
    d = zb - za

    def feat(point):
        u = float((np.array([*FET[point.corner], *_coords(point)]) - za) @ d / (d @ d))
        return np.kron([1.0, u], _pair_terms(point))
    return feat


LAWS = {
    "grid": "every FET corner its own table bilinear in vdd and temperature (on each quantity's "
            "scale), a corner pair's shift from the nominal run the sum of a capacitor-corner and "
            "an RC-style shift, each its own such table; the junction leakage Arrhenius in "
            "temperature with a prefactor per corner pair",
    "line": "linear along the line through the two fit points (FET corner, vdd and temperature "
            "scaled to -1..1), on each quantity's scale; the junction leakage Arrhenius in "
            "temperature with one prefactor",
}


def law(kind, fit):
    """The Law (scrim.vamodel.Law) of kind `grid` or `line` fitted to {point: quantities}."""
    if kind == "grid":
        feat, junction = _grid_features, _junction_features
    elif kind == "line":
        if len(fit) != 2:
            raise vamodel.LawError(f"the line law takes two fit points, not {len(fit)}")
        feat = _line_features(*fit)
        junction = lambda p: _arrhenius(p.temp) * _pair_terms(p)   # noqa: E731
    else:
        raise vamodel.LawError(f"no law {kind!r} (known: {', '.join(LAWS)})")
    basis = {q: (s, junction if q == "i_leak" else feat) for q, s in SCALE.items()}
    return vamodel.Law(basis, fit)


# ---------------------------------------------------------------- the check


def wrapper(p, path):
    """The DUT netlist the benches include: the model under the cell's subckt name."""
    args = " ".join(f"{k}={v:.6g}" for k, v in p.items())
    Path(path).write_text(f"* th_boot: Verilog-A model ({VA.name}), parameters from scrim.vamodel\n"
                          f".subckt {CELL.name} {' '.join(CELL.pins)}\n"
                          f"N1 vin trk slp vhold vdd vss th_boot_va_fit\n"
                          f".ends\n.model th_boot_va_fit th_boot_va {args}\n")
    return Path(path)


run_bench = vamodel.run_bench


def row(name, ref, got):
    """(figure, extracted, model, difference, tolerance, ok) of one figure: within TOLERANCES
    and the tolerance catches a factor 2 on the extracted figure. A vector figure (the held
    samples' errors) is shown by its rms."""
    diff, ok = agrees(name, ref, got)
    ok = ok and vamodel.catches_factor_2(TOLERANCES[name], ref)
    show = (lambda x: vamodel.rms(x)) if np.ndim(ref) else float
    return (name, show(ref), show(got), diff, TOLERANCES[name][1], bool(ok))


def compare(run_dir, pvt, osdi, p, out):
    """[(figure, extracted, model, difference, tolerance, ok)] at one point of a run (pvt: its
    corner condition, vdd, temperature)."""
    Path(out).mkdir(parents=True, exist_ok=True)
    dut = wrapper(p, Path(out) / "th_boot_model.spice")
    rows = []
    for bench in BENCHES:
        runs = _runs(run_dir, bench, pvt)
        if bench == "sleep":        # the model's sleep current has no vin term: the worst level
            got = [dict(zip(_variables(bench), run_bench(f, dut, osdi, Path(out) / f"sleep_{f.name}")[0]))
                   for f, _, _ in runs]
            for v in SLEEP_VARIABLES:
                rows.append(row("sleep", max(r[v] for _, _, r in runs), max(g[v] for g in got)))
            continue
        for folder, c, ref in runs:
            vals, det = run_bench(folder, dut, osdi, Path(out) / f"{bench}_{folder.name}")
            got = dict(zip(_variables(bench), vals))
            if bench == "sfdr":
                ref_s = np.array(_detail(folder)["spectrum"]["samples"])
                ideal = _ideal_samples(folder, len(ref_s))
                rows.append(row("samples", ref_s - ideal, np.array(det["spectrum"]["samples"]) - ideal))
                rows.append(row("sfdr", ref["sfdr"], got["sfdr"]))
                rows.append(row("supply_current", ref["supply_current"], got["supply_current"]))
            else:
                rows.append(row(bench, ref[bench], got[bench]))
    return rows


def _variables(bench):
    if bench == "sleep":        # the sleep bench writes its two .op powers itself, no post step
        return list(SLEEP_VARIABLES)
    return VARIABLES[bench] + cace_run.INV_VARS


def latest_run(variant="short_rcx"):
    return vamodel.latest_run(variant, CELL)


def run_dirs(variant="short_rcx", run=None):
    """{pair: run folder}: the newest finished runs of every corner pair (the nominal pair's is
    the extracted datasheet's run of `variant`, or `run`); the short variant takes the pairs'
    short runs."""
    short = variant != "rcx"
    out = {k: v for k, v in pairs.latest_runs(_spec(), CELL, short=short).items() if k != vamodel.NOMINAL}
    out[vamodel.NOMINAL] = Path(run) if run else latest_run(variant)
    return out


class Result(dict):
    """{checked point: (params, rows)}, with the fit points, the law and the quantities at the
    fit points (fitted)."""


def check(fit, points, law_kind="grid", variant="short_rcx", run=None, perturb=None, out=OUT / "check", jobs=1):
    """Fit the law at the `fit` points, run the benches on the model at `points` (none of them a
    fit point). fit, points: point patterns (vamodel.expand) or Points; perturb = (name, factor)
    scales one .va parameter after the law. Result {point: (params, rows)}."""
    s = _spec()
    fit_pts = [p for p in (vamodel.expand(fit, s) if isinstance(fit[0], str) else fit)]
    chk_pts = [p for p in (vamodel.expand(points, s) if isinstance(points[0], str) else points)]
    both = [p for p in chk_pts if p in fit_pts]
    if both:
        raise KeyError(f"checked point {_pvt_name(both[0])} is a fit point: the check is on points the law was not fitted to")
    dirs = run_dirs(variant, run)
    fitted = {}
    for p in fit_pts:
        rd, pvt = vamodel.run_point(p, dirs, s)
        fitted[p] = quantities(str(rd), pvt)
    lw = law(law_kind, fitted)
    params = {}
    for p in chk_pts:
        params[p] = to_params(lw.at(p))
        if perturb:
            if perturb[0] not in params[p]:
                raise KeyError(f"no model parameter {perturb[0]} (known: {', '.join(params[p])})")
            params[p][perturb[0]] *= perturb[1]
    osdi = vamodel.compile_model(VA, OUT / f"{CELL.name}.osdi", CELL)

    def one(p):
        rd, pvt = vamodel.run_point(p, dirs, s)
        return compare(str(rd), pvt, osdi, params[p], vamodel.check_dir(p, out))
    with concurrent.futures.ThreadPoolExecutor(max(1, jobs)) as pool:
        rows = list(pool.map(one, chk_pts))
    res = Result((p, (params[p], r)) for p, r in zip(chk_pts, rows))
    res.fit, res.law, res.fitted, res.kind, res.dirs = fit_pts, lw, fitted, law_kind, dirs
    # the checked points' own quantities: where the law misses them, apart from the model's form
    res.own = {p: quantities(str(vamodel.run_point(p, dirs, s)[0]), vamodel.run_point(p, dirs, s)[1])
               for p in chk_pts}
    return res


def law_errors(res):
    """{quantity: (worst relative error, point)} of the law's quantities at the checked points
    against their own (what their runs say); the junction leakage at the spec's hottest
    temperature only (below it, it is orders under the linear term, and what the droop says of it
    is that term's residue)."""
    hot = max(_spec()["conditions"]["temp"])
    out = {}
    for q in SCALE:
        errs = []
        for p in res:
            if q == "i_leak" and p.temp != hot:
                continue
            own, got = res.own[p][q], res.law.at(p)[q]
            errs.append((abs(got - own) / abs(own) if own else math.inf, p))
        if errs:
            out[q] = max(errs, key=lambda e: e[0])
    return out


def _point_sets(points):
    """One phrase per corner pair: how many points, at which corners, vdd and temperatures."""
    out = []
    for pair in dict.fromkeys(p.pair for p in points):
        mine = [p for p in points if p.pair == pair]
        if len(mine) == 1:
            out.append(_pvt_name(mine[0]))
            continue
        fields = [" ".join(dict.fromkeys(f"{getattr(p, k):g}" if k != "corner" else p.corner for p in mine))
                  for k in ("corner", "vdd", "temp")]
        out.append(f"{pair} {len(mine)} ({fields[0]}; {fields[1]} V; {fields[2]} C)")
    return "; ".join(out)


def failures(res):
    """[(figure, point, difference, tolerance)] of every failing row."""
    return [(r[0], p, r[3], r[4]) for p, (_, rows) in res.items() for r in rows if not r[5]]


def _cores():
    """The cores this process may run on (taskset): the default number of parallel benches."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m scrim.vamodel", description=__doc__.splitlines()[0])
    ap.add_argument("--run", help="CACE run folder of the nominal extracted datasheet (default: the newest of --variant)")
    ap.add_argument("--variant", default="short_rcx",
                    help="build/th_boot/cace/runs/VARIANT of the nominal run (rcx: the full datasheet, "
                         "with the pairs' full runs; short_rcx: the short form, with the pairs' short runs)")
    ap.add_argument("--law", default="line", choices=sorted(LAWS), help="the law fitted to the fit points")
    ap.add_argument("--fit", nargs="+", default=list(SHORT_FIT), help="fit points, [PAIR:]CORNER/VDD/TEMP")
    ap.add_argument("--check", nargs="+", default=list(SHORT_CHECK), help="checked points (none a fit point)")
    ap.add_argument("--perturb", help="NAME=FACTOR: scale one model parameter (the check must fail)")
    ap.add_argument("--jobs", type=int, default=_cores(), help="points checked at once (default: this process's cores)")
    ap.add_argument("--report", nargs="?", const=str(REPORT), help=f"write the comparison (default {REPORT.relative_to(paths.ROOT)})")
    a = ap.parse_args(argv)
    try:
        pert = (a.perturb.split("=")[0], float(a.perturb.split("=")[1])) if a.perturb else None
        res = check(a.fit, a.check, a.law, a.variant, a.run, pert, jobs=a.jobs)
    except (env.EnvError, KeyError, RuntimeError) as e:
        print(f"scrim: {e}", file=sys.stderr)
        return 2
    lines, ok = vamodel.report_lines(res, TOLERANCES)
    head = summary_lines(res, a.fit, a.check)
    print("\n".join(head + lines))
    print(f"scrim: model against extracted netlist {'AGREES' if ok else 'DISAGREES'} at the points outside its fit "
          f"({res.dirs[vamodel.NOMINAL]})")
    if a.report:
        write_report(Path(a.report), res, a, head, lines, ok)
        print(f"scrim: wrote {a.report}")
        print(f"scrim: wrote {plot_settling(res)}")
    return 0 if ok else 1


def summary_lines(res, fit, chk):
    """The fit and the checked points, the law, and the verdict's failing figures."""
    out = [f"Law ({res.kind}): {LAWS[res.kind]}.",
           f"Fit points ({len(res.fit)}): {' '.join(fit)}",
           f"  = {_point_sets(res.fit)}",
           f"Checked points ({len(res)}, none a fit point): {' '.join(chk)}",
           f"  = {_point_sets(list(res))}"]
    hot = [q["i_leak"] for p, q in res.fitted.items() if p.pair == vamodel.NOMINAL and p.temp == max(x.temp for x in res.fitted)]
    if len(hot) > 1:
        out.append(f"Junction leakage of the nominal run at its hottest fit points ({len(hot)}): "
                   f"{min(hot):.4g} .. {max(hot):.4g} A (spread {max(hot) / min(hot) - 1:.2%} over FET corner and vdd).")
    errs = getattr(res, "own", None) and law_errors(res)
    if errs:
        out.append("The law against the checked points' own quantities (their runs; the law's error, "
                   "apart from the model's form): " + ", ".join(f"{q} {e:.3g} at {_pvt_name(p)}"
                                                             for q, (e, p) in errs.items()) + ".")
    fails = failures(res)
    by_fig = {}
    for name, p, diff, tol in fails:
        by_fig.setdefault(name, []).append((diff, p, tol))
    for name, got in by_fig.items():
        diff, p, tol = max(got, key=lambda x: x[0])
        out.append(f"FAIL {name}: {len(got)} of {sum(1 for _, (_, rows) in res.items() for r in rows if r[0] == name)} "
                   f"lines, worst difference {diff:.4g} at {_pvt_name(p)} (tolerance {tol:g}"
                   f"{'' if TOLERANCES[name][0] == 'abs' else ' relative'})")
    return out


def write_report(path, res, a, head, lines, ok):
    nominal = res.dirs[vamodel.NOMINAL]
    runs = ", ".join(f"{k} {Path(v).relative_to(paths.ROOT)}" for k, v in sorted(res.dirs.items())
                     if any(p.pair == k for p in [*res.fit, *res]))
    tol_text = "; ".join(f"{k} {v[1]:g}{' relative' if v[0] == 'rel' else ' (abs)'}" for k, v in TOLERANCES.items())
    path.write_text("\n".join([
        "# th_boot: Verilog-A model against the extracted netlist", "",
        f"Generated by `make model` (python -m scrim.vamodel --main-job) from the extracted runs ({runs}): "
        "cells/th_boot/veriloga/th_boot.va compiled by OpenVAF; its quantities measured at the fit points "
        "(cells/th_boot/model.py, quantities), a law fitted to them (below), the model's parameters "
        "taken from the law at each checked point, then the same CACE benches (settling, pedestal, droop, "
        "SFDR with its 64 held samples and the average supply current, sampled noise, sleep power) run on "
        "the model there. The verdict is on the checked points only: none of them is a fit point. "
        "The model's track phase is a square-law switch whose gate rides on the boost capacitor's bottom "
        "plate bb, charged from vss at every track start (v_ov, tau_bb fitted to the settling waveform); "
        "in hold the node leaks through a junction (i_leak, saturating above a few kT/q) and a linear "
        "term (g_leak) (plots/model_settling.png: the settling step at tt/1.8 V/27 C and at the three "
        "checked points of largest residue).", "",
        f"Tolerances (cells/th_boot/model.py TOLERANCES, each with its reason there; every one fails a "
        f"model figure twice or half the extracted one, and a row where it would not is a FAIL): {tol_text} "
        "(V, dB, A, W; samples: the held samples' errors against the input at each trk fall, shown by "
        "their rms, compared by the rms of the model's minus the extracted's).", "",
        *head, "",
        "Reading the failures: where the law's quantities are close to the checked point's own and a "
        "figure still fails, the model's form is the cause, not the law. The settling residue at the end "
        "of the track window is exponential in the switch's time constants, so 9 % on it asks for about "
        "0.1 time constant; where the residue is small (under about 0.1 mV) the extracted step up "
        "undershoots, crosses vin and creeps back (a slow tail the model's form does not have), so the "
        "figure there is that tail, or its zero crossing.", "",
        f"Result: {'the model agrees at every checked point' if ok else 'DISAGREES'} "
        f"({len(failures(res))} failing lines of {sum(len(r) for _, r in res.values())}, "
        f"nominal run {Path(nominal).relative_to(paths.ROOT)})", "",
        "```", *lines, "```", ""]))


REPORT = CELL.docs / "model_check.md"
PLOT = CELL.plots / "model_settling.png"


def _check_dir(pvt, out=OUT / "check"):
    return vamodel.check_dir(pvt, out)


def plot_settling(res, path=PLOT, out=OUT / "check"):
    """The settling bench's step up, extracted netlist against the model, at tt/1.8 V/27 C (or the
    first checked point) and the three checked points of largest extracted residue (waveforms
    from the runs' post-processing)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    _, _, _, f, t_track, _ = _defaults()
    t_edge = _step_edge(f)
    pts = list(res)
    first = next((p for p in pts if (p.pair, p.corner, p.vdd, p.temp) == (vamodel.NOMINAL, "tt", 1.8, 27.0)), pts[0])
    rest = [p for p in pts if p != first]
    worst = sorted(rest, key=lambda p: -next(r[1] for r in res[p][1] if r[0] == "settling"))[:3]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for pt, color in zip([first, *worst], ("C0", "C1", "C2", "C3")):
        rd, pvt = vamodel.run_point(pt, res.dirs, _spec())
        folder = _runs(str(rd), "settling", pvt)[0][0]
        for det, style, who in ((_detail(folder), "-", "extracted"),
                                (_detail(_check_dir(pt, out) / f"settling_{folder.name}"), "--", "model")):
            w = det["waves"]
            t = (np.array(w["t"]) - t_edge) * 1e9
            m = (t > -5) & (t < 60)
            vin = np.array(w["vin"])[m][np.searchsorted(t[m], t_track * 1e9 - 1)]
            a1.plot(t[m], np.array(w["vhold"])[m], style, color=color, lw=1, label=f"{_pvt_name(pt)} {who}")
            a2.semilogy(t[m], np.maximum(np.abs(np.array(w["vhold"])[m] - vin), 1e-7) * 1e3,
                        style, color=color, lw=1)
    a1.set(ylabel="vhold (V)", title="Step up at checked points: extracted (solid), model (dashed)")
    a1.legend(fontsize=6)
    a2.axhline(spec.limits(_spec())["settling"][0] * 1e3, color="k", lw=0.5)
    a2.axvline(t_track * 1e9, color="k", lw=0.5)
    a2.set(xlabel="time from the track edge (ns)", ylabel="|vhold - vin| (mV)", ylim=(1e-4, 2e3))
    for ax in (a1, a2):
        ax.grid(alpha=0.3)
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return path
