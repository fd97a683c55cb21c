"""th_boot's Verilog-A model (cells/th_boot/veriloga/th_boot.va): its parameters taken from a
datasheet run on the extracted netlist, and checked against that run (`make model`:
python -m scrim.vamodel, which calls main() here; OpenVAF compile and the gate on one figure are
the flow's, scrim.vamodel).

    python -m scrim.vamodel [--run RUN_DIR | --variant rcx] [--pvt tt/1.8/27 ...]
                            [--perturb NAME=FACTOR] [--report]

params(): for one PVT point of the run, Ron(vin) (quadratic fit of the ron bench's curve), the
hold-node capacitance (noise bench, .ac) and the noise's excess over kT/C, the pedestal per input
level (quadratic fit of the pedestal bench's five levels), the hold leakage (droop bench), the
charge per cycle (the SFDR bench's average supply current over f_sample), the sleep current
(sleep bench, trk low and high), the delay from trk to the first movement of vhold and the
bottom-plate ramp (v_ov, tau_bb: the settling bench's waveform).
check(): the same CACE-generated benches (settling, pedestal, droop, SFDR with its 64-point FFT
and average current, noise, sleep) of that PVT point, run again with the model in place of the
extracted netlist; the figures must agree within TOLERANCES. --perturb scales one model parameter
to show that the check fails on a wrong model.
"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

from scrim import cace_run, cells, env, paths, spec, vamodel

from .benches import T0
from .datasheet import SLEEP_VARIABLES
from .measure import VARIABLES

CELL = cells.Cell(Path(__file__).resolve().parent)
VA = CELL.veriloga
OUT = vamodel.out_dir(CELL)
BENCHES = ("settling", "pedestal", "droop", "sfdr", "noise", "sleep")
# model against extracted netlist, same bench and PVT point: (kind, tolerance)
TOLERANCES = {
    "settling": ("abs", 0.5e-3),        # V, error at the end of the track window
    "pedestal": ("abs", 0.5e-3),        # V, signed, at the level of largest |pedestal|
    "droop": ("abs", 0.5e-3),           # V over the 2 us hold
    "samples": ("abs", 0.5e-3),         # V rms, the 64 held samples of the FFT bench
    "sfdr": ("abs", 6.0),               # dB
    "supply_current": ("rel", 0.10),    # average vdd current at 3 MHz
    "noise": ("rel", 0.10),             # integrated .noise on vhold in track (sampled kT/C)
    "sleep": ("rel", 0.10),             # power drawn in sleep, trk low and high
}


def agrees(name, ref, got):
    """The flow's gate (scrim.vamodel.agrees) on one figure under TOLERANCES[name]."""
    return vamodel.agrees(TOLERANCES[name], ref, got)


_runs = vamodel.runs_at
_detail = vamodel.detail
_pvt_name = vamodel.pvt_name


def params(run_dir, pvt):
    """Model parameters at one PVT point, from the run's results (none typed by hand)."""
    ds = cace_run.datasheet(cell=CELL)["default_conditions"]
    vmid = (ds["vin_min"]["typical"] + ds["vin_max"]["typical"]) / 2
    c_load, f = ds["c_load"]["typical"], ds["f_sample"]["typical"]
    p = {"vmid": vmid}
    ron = _detail(_runs(run_dir, "ron", pvt)[0][0])["ron_curve"]
    r = np.polyfit(np.array(ron["vin"]) - vmid, ron["ron"], 2)
    p.update(r2=r[0], r1=r[1], r0=r[2])
    c_hold = float(np.mean([v["c_hold"] for _, _, v in _runs(run_dir, "noise", pvt)]))
    p.update(c_int=c_hold - c_load, c_ref=c_hold)
    # channel noise above the resistor's 4kT/R (excess of the MOS channel), mean over input levels
    p["k_noise"] = float(np.mean([v["noise_ratio"] ** 2 for _, _, v in _runs(run_dir, "noise", pvt)]))
    lev = _detail(_runs(run_dir, "pedestal", pvt)[0][0])["per_level"]
    q = np.polyfit(np.array(lev["vin"]) - vmid, lev["pedestal"], 2)
    p.update(p2=q[0], p1=q[1], p0=q[2])
    # droop: the hold node loses droop * C over the window at the held level
    g = []
    for folder, c, v in _runs(run_dir, "droop", pvt):
        g.append(v["droop"] * c_hold / (ds["t_hold_window"]["typical"] * float(c["vin_from"])))
    p["g_leak"] = max(max(g), 1e-15)
    p["q_cycle"] = _runs(run_dir, "sfdr", pvt)[0][2]["supply_current"] / f
    lo, hi = SLEEP_VARIABLES
    sleep = _runs(run_dir, "sleep", pvt)
    p["i_sleep"] = max(v[lo] for _, _, v in sleep) / pvt[1]
    p["i_sleep_trk"] = max(v[hi] for _, _, v in sleep) / pvt[1]
    step = _runs(run_dir, "settling", pvt)[0][0]
    p["t_on"] = _t_on(step, f)
    p["v_sp"] = V_SMOOTH
    p.update(_fit_bb(step, p, f, ds["t_track"]["typical"]))
    p["t_off"] = _t_off(_runs(run_dir, "sfdr", pvt)[0][0], p, f, ds["t_track"]["typical"])
    return p


def _t_off(folder, p, f, t_track):
    """Aperture delay: the shift of the input sine that best explains the SFDR bench's held
    samples (less their pedestal), from the falling trk edge's midpoint, plus the lag of a
    first-order track (Ron C) that the model has of its own."""
    src = next(Path(folder).glob("tb_*.spice")).read_text()
    m = re.search(r"V = ([\d.e+-]+) \+ ([\d.e+-]+) \* sin\(([\d.e+-]+) \* ([\d.e+-]+) \*", src)
    mid, amp, w = float(m[1]), float(m[2]), float(m[3]) * float(m[4])
    held = np.array(_detail(folder)["spectrum"]["samples"])
    k = np.arange(len(held)) + 2                        # measure.py: windows 2 .. n + 1
    t_mid = T0 + k / f + t_track + 0.5e-9          # 1 ns edges
    def resid(d):
        v = mid + amp * np.sin(w * (t_mid + d))
        x = v - p["vmid"]
        return np.sqrt(np.mean((held - v - (p["p0"] + p["p1"] * x + p["p2"] * x * x)) ** 2))
    grid = np.arange(-10e-9, 5e-9, 0.01e-9)
    shift = grid[int(np.argmin([resid(d) for d in grid]))]
    return float(max(shift + p["r0"] * p["c_ref"], 0.01e-9))


V_SMOOTH = 0.05      # V, the model's softplus width (numerical, not fitted; passed to the .model card)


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


def wrapper(p, path):
    """The DUT netlist the benches include: the model under the cell's subckt name."""
    args = " ".join(f"{k}={v:.6g}" for k, v in p.items())
    Path(path).write_text(f"* th_boot: Verilog-A model ({VA.name}), parameters from scrim.vamodel\n"
                          f".subckt {CELL.name} {' '.join(CELL.pins)}\n"
                          f"N1 vin trk slp vhold vdd vss th_boot_va_fit\n"
                          f".ends\n.model th_boot_va_fit th_boot_va {args}\n")
    return Path(path)


run_bench = vamodel.run_bench


def compare(run_dir, pvt, osdi, p, out):
    """[(figure, extracted, model, difference, tolerance, ok)] at one PVT point."""
    Path(out).mkdir(parents=True, exist_ok=True)
    dut = wrapper(p, Path(out) / "th_boot_model.spice")
    rows = []

    def add(name, ref, got):
        diff, ok = agrees(name, ref, got)
        rows.append((name, ref, got, diff, TOLERANCES[name][1], ok))

    for bench in BENCHES:
        runs = _runs(run_dir, bench, pvt)
        if bench == "sleep":        # the model's sleep current has no vin term: the worst level
            got = [dict(zip(_variables(bench), run_bench(f, dut, osdi, Path(out) / f"sleep_{f.name}")[0]))
                   for f, _, _ in runs]
            for v in SLEEP_VARIABLES:
                add("sleep", max(r[v] for _, _, r in runs), max(g[v] for g in got))
            continue
        for folder, c, ref in runs:
            tag = f"{bench}_{folder.name}"
            vals, det = run_bench(folder, dut, osdi, Path(out) / tag)
            got = dict(zip(_variables(bench), vals))
            if bench == "sfdr":
                ref_s = np.array(_detail(folder)["spectrum"]["samples"])
                got_s = np.array(det["spectrum"]["samples"])
                add("samples", 0.0, float(np.sqrt(np.mean((got_s - ref_s) ** 2))))
                add("sfdr", ref["sfdr"], got["sfdr"])
                add("supply_current", ref["supply_current"], got["supply_current"])
            else:
                add(bench, ref[bench], got[bench])
    return rows


def _variables(bench):
    if bench == "sleep":        # the sleep bench writes its two .op powers itself, no post step
        return list(SLEEP_VARIABLES)
    return VARIABLES[bench] + cace_run.INV_VARS


def latest_run(variant="short_rcx"):
    return vamodel.latest_run(variant, CELL)


def check(run_dir, pvts, perturb=None, out=OUT / "check"):
    """{pvt: (params, rows)}; perturb = (name, factor) scales one parameter after extraction."""
    osdi = vamodel.compile_model(VA, OUT / f"{CELL.name}.osdi", CELL)
    res = {}
    for pvt in pvts:
        p = params(run_dir, pvt)
        if perturb:
            p[perturb[0]] *= perturb[1]
        res[pvt] = (p, compare(run_dir, pvt, osdi, p, vamodel.check_dir(pvt, out)))
    return res


# `make model` (the main job): the full extracted datasheet run, at tt and the two extreme corners
MAIN_JOB_ARGS = ("--variant", "rcx", "--pvt", "tt/1.8/27", "ss/1.62/85", "ff/1.98/-20", "--report")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m scrim.vamodel", description=__doc__.splitlines()[0])
    ap.add_argument("--run", help="CACE run folder on the extracted netlist")
    ap.add_argument("--variant", default="short_rcx",
                    help="without --run: the newest run of build/th_boot/cace/runs/VARIANT (rcx: the full datasheet)")
    ap.add_argument("--pvt", nargs="+", default=["tt/1.8/27"], help="corner/vdd/temp")
    ap.add_argument("--perturb", help="NAME=FACTOR: scale one model parameter (the check must fail)")
    ap.add_argument("--report", nargs="?", const=str(REPORT), help=f"write the comparison (default {REPORT.relative_to(paths.ROOT)})")
    a = ap.parse_args(argv)
    try:
        run_dir = Path(a.run) if a.run else latest_run(a.variant)
        pvts = [(c, float(v), float(t)) for c, v, t in (x.split("/") for x in a.pvt)]
        pert = (a.perturb.split("=")[0], float(a.perturb.split("=")[1])) if a.perturb else None
        res = check(run_dir, pvts, pert)
    except (env.EnvError, KeyError, RuntimeError) as e:
        print(f"scrim: {e}", file=sys.stderr)
        return 2
    lines, ok = vamodel.report_lines(res, TOLERANCES)
    print("\n".join(lines))
    print(f"scrim: model against extracted netlist {'AGREES' if ok else 'DISAGREES'} ({run_dir})")
    if a.report:
        Path(a.report).write_text("\n".join([
            "# th_boot: Verilog-A model against the extracted netlist", "",
            f"Generated by `make model` (python -m scrim.vamodel --report) from {Path(run_dir).relative_to(paths.ROOT)}: "
            "cells/th_boot/veriloga/th_boot.va compiled by OpenVAF, parameters fitted to that run's "
            "results at each PVT point, then the same CACE benches (settling, pedestal, droop, "
            "SFDR with its 64 held samples and the average supply current, sampled noise, sleep "
            "power) run on the model. The model's track phase is a square-law switch whose gate "
            "rides on the boost capacitor's bottom plate bb, charged from vss at every track start "
            "(v_ov, tau_bb fitted to the settling waveform): at ss/1.62 V/85 C that ramp, not "
            "Ron C, sets the settling error (plots/model_settling.png). "
            "Tolerances: " + ", ".join(f"{k} {v[1]:g}{' relative' if v[0] == 'rel' else ''}"
                                         for k, v in TOLERANCES.items()) + " (V, dB).", "",
            f"Result: {'the model agrees at every point' if ok else 'DISAGREES'}", "", "```", *lines, "```", ""]))
        print(f"scrim: wrote {a.report}")
        print(f"scrim: wrote {plot_settling(run_dir, pvts)}")
    return 0 if ok else 1


REPORT = CELL.docs / "model_check.md"
PLOT = CELL.plots / "model_settling.png"


def _check_dir(pvt, out=OUT / "check"):
    return vamodel.check_dir(pvt, out)


def plot_settling(run_dir, pvts, path=PLOT):
    """The settling bench's step up, extracted netlist against the model, at each PVT point of
    the last check (waveforms from the runs' post-processing)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    ds = cace_run.datasheet(cell=CELL)["default_conditions"]
    f, t_track = ds["f_sample"]["typical"], ds["t_track"]["typical"]
    t_edge = _step_edge(f)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for pvt, color in zip(pvts, ("C0", "C1", "C2", "C3")):
        folder = _runs(run_dir, "settling", pvt)[0][0]
        for det, style, who in ((_detail(folder), "-", "extracted"),
                                (_detail(_check_dir(pvt) / f"settling_{folder.name}"), "--", "model")):
            w = det["waves"]
            t = (np.array(w["t"]) - t_edge) * 1e9
            m = (t > -5) & (t < 60)
            vin = np.array(w["vin"])[m][np.searchsorted(t[m], t_track * 1e9 - 1)]
            label = f"{_pvt_name(pvt)} {who}"
            a1.plot(t[m], np.array(w["vhold"])[m], style, color=color, lw=1, label=label)
            a2.semilogy(t[m], np.maximum(np.abs(np.array(w["vhold"])[m] - vin), 1e-7) * 1e3,
                        style, color=color, lw=1)
    a1.set(ylabel="vhold (V)", title="Settling step up: extracted (solid), Verilog-A model (dashed)")
    a1.legend(fontsize=6)
    a2.axhline(spec.limits(spec.load(CELL.spec))["settling"][0] * 1e3, color="k", lw=0.5)
    a2.axvline(t_track * 1e9, color="k", lw=0.5)
    a2.set(xlabel="time from the track edge (ns)", ylabel="|vhold - vin| (mV)", ylim=(1e-4, 2e3))
    for ax in (a1, a2):
        ax.grid(alpha=0.3)
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return path
