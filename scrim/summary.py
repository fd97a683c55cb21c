"""Spec check over a CACE run: reads the run's results and the spec table, prints one line per
spec row (worst value, worst condition, project limit, brief's figure, margin, PASS/FAIL), the
informative lines (Ron, noise against kT/C, Monte Carlo), draws the plots and, for the full run,
writes docs/datasheet_schematic.md. Exit status 1 on any FAIL or missing row.

    python -m scrim.summary RUN_DIR [--doc docs/datasheet_schematic.md] [--plots DIR]
                            [--pending area] [--wall S]

A row named in --pending (area, until the layout exists) prints PENDING and is never a pass; it
fails the exit status unless the row stands on the unmet list (docs/unmet.yaml). A run folder
that CACE did not finish (no completion mark: killed halfway) is refused. Every figure is read
from the run folder: the .data line CACE
read and the .json that scrim/post.py wrote beside it.
"""
import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from . import cace_run, paths, spec as spec_mod, speccheck

COND_KEYS = ("corner", "vdd", "temperature", "vin", "vin_from", "seed")


def _cond(pname, cond, detail=None):
    at = (detail or {}).get("worst_at")
    return f"{pname}: " + " ".join(f"{k}={cond[k]}" for k in COND_KEYS if k in cond) + (f" {at}" if at else "")


def collect(run_dir):
    """[(parameter, run folder, conditions, {variable: value}, post json or {})] of a run."""
    run_dir = Path(run_dir)
    out = []
    for pname, runs in cace_run.results(run_dir).items():
        for rname, cond, vals in runs:
            js = list((run_dir / "parameters" / pname / rname).glob("*.data.json"))
            detail = json.loads(js[0].read_text()) if js else {}
            out.append((pname, rname, cond, vals, detail))
    return out


def measured(entries, mc=False, spec=None):
    """{row: (worst value, condition text)} over the entries, each row judged on the datasheet
    variables its spec row names; mc=False leaves the Monte Carlo runs out of the corner rows
    (they have their own line)."""
    spec = spec or spec_mod.load()
    m = {}
    for row in spec["rows"]:
        vars_, how = spec_mod.variables(spec, row), spec_mod.worst_of(spec, row)
        best = None
        for pname, rname, cond, vals, detail in entries:
            if (pname == "mc") != mc and row == "pedestal":
                continue
            for v in vars_:
                x = vals.get(v)
                if x is None:
                    continue
                if not math.isfinite(x):
                    best = (x, _cond(pname, cond, detail) + f" {v}")
                    break
                key = {"max": x, "absmax": abs(x), "min": -x}[how]
                if best is None or key > best[2]:
                    where = _cond(pname, cond, detail) + ("" if v == row else f" ({v})")
                    if row == "stress":
                        where += f" device {detail.get('stress_detail', {}).get('device')}"
                    best = (abs(x) if how == "absmax" else x, where, key)
        if best:
            m[row] = best[:2]
    return m


def missing_simulations(entries):
    return [(p, r) for p, r, _, vals, _ in entries if any(v is None for v in vals.values())]


def mc_stats(entries, spec):
    vals = [vals["pedestal"] for p, _, _, vals, _ in entries if p == "mc" and vals.get("pedestal") is not None]
    if not vals:
        return None
    a = np.array(vals)
    lim = spec["rows"]["pedestal"]["limit"]
    return {"n": len(a), "mean": float(a.mean()), "sigma": float(a.std(ddof=1)) if len(a) > 1 else 0.0,
            "worst": float(a[np.argmax(np.abs(a))]), "limit": lim, "pass": bool(np.all(np.abs(a) <= lim)),
            "values": a.tolist()}


def extra_lines(entries, spec):
    out, ok = [], True
    ron = [(vals["ron_max"], vals["ron_ratio"], _cond(p, c)) for p, _, c, vals, _ in entries
           if vals.get("ron_max") is not None]
    if ron:
        r = max(ron)
        out.append(f"Ron max {r[0]:.0f} ohm, max/min {max(x[1] for x in ron):.3f} (worst Ron at {r[2]})")
    nz = [(vals["noise"], vals["ktc_noise"], vals["noise_ratio"], vals["c_hold"], _cond(p, c))
          for p, _, c, vals, _ in entries if vals.get("noise") is not None]
    if nz:
        n = max(nz)
        ratios = [x[2] for x in nz]
        out.append(f"noise {n[0] * 1e6:.1f} uV rms beside sqrt(kT/C) {n[1] * 1e6:.1f} uV for C = "
                   f"{n[3] * 1e15:.1f} fF ({n[4]}); noise/sqrt(kT/C) {min(ratios):.3f}..{max(ratios):.3f}")
    st = mc_stats(entries, spec)
    if st:
        ok &= st["pass"]
        out.append(f"Monte Carlo pedestal ({st['n']} fixed seeds): mean {st['mean'] * 1e3:.4f} mV, "
                   f"sigma {st['sigma'] * 1e3:.4f} mV, worst {st['worst'] * 1e3:.4f} mV against "
                   f"+-{st['limit'] * 1e3:g} mV: {'PASS' if st['pass'] else 'FAIL'}")
    return out, ok, st


def check(run_dir, pending=(), spec=None, extra=None):
    """(text lines, ok, entries, mc stats). ok is False on any FAIL, missing row or missing result.
    extra: rows measured outside the simulation benches ({"area": (value, condition)})."""
    spec = spec or spec_mod.load()
    entries = collect(run_dir)
    meas = measured(entries, spec=spec)
    meas.update(extra or {})
    text, ok_rows = speccheck.lines(spec, meas, pending=pending)
    extra, ok_extra, st = extra_lines(entries, spec)
    miss = missing_simulations(entries)
    lines = text + [""] + extra
    if miss:
        lines.append(f"MISSING results (simulation or post-processing failed): {miss}")
    return lines, ok_rows and ok_extra and not miss, entries, st


def plots(entries, st, folder):
    """Ron vs vin, settling waveform, FFT spectrum, MC histogram as PNG into folder."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    made = []

    def save(fig, name):
        fig.tight_layout()
        fig.savefig(folder / name, dpi=90)
        plt.close(fig)
        made.append(folder / name)

    ron = [(p, c, d["ron_curve"]) for p, _, c, _, d in entries if "ron_curve" in d]
    if ron:
        fig, ax = plt.subplots(figsize=(6, 3.6))
        hi = max(ron, key=lambda r: max(r[2]["ron"]))
        lo = min(ron, key=lambda r: min(r[2]["ron"]))
        for p, c, cur in ron:
            extreme = (p, c) in ((hi[0], hi[1]), (lo[0], lo[1]))
            ax.plot(cur["vin"], np.array(cur["ron"]) / 1e3, lw=1.5 if extreme else 0.5,
                    color=None if extreme else "0.6",
                    label=f"{c.get('corner')} {c.get('vdd')} V {c.get('temperature')} C" if extreme else None)
        ax.set(xlabel="vin (V)", ylabel="Ron (kohm)",
               title=f"Switch on-resistance in track, {len(ron)} PVT points (extremes labelled)")
        ax.legend(fontsize=7)
        ax.grid(alpha=0.3)
        save(fig, "ron_vs_vin.png")

    stl = [(vals["settling"], c, d) for p, _, c, vals, d in entries if "settling" in vals
           and vals["settling"] is not None and "waves" in d]
    if stl:
        v, c, d = max(stl, key=lambda x: x[0])
        w = d["waves"]
        t = np.array(w["t"]) * 1e9
        f = 1.0 / float(c.get("f_sample", 3e6))
        fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
        a1.plot(t, w["vin"], label="vin")
        a1.plot(t, w["vhold"], label="vhold")
        a1.plot(t, np.array(w["trk"]) / max(w["trk"]) * 0.2, label="trk (scaled)")
        a1.legend(fontsize=7)
        a1.set(ylabel="V", title=f"Settling, worst case {v * 1e3:.4f} mV ({c.get('corner')} "
                                  f"{c.get('vdd')} V {c.get('temperature')} C, {d.get('worst_at', '')})")
        a2.plot(t, (np.array(w["vhold"]) - np.array(w["vin"])) * 1e3)
        a2.set(ylim=(-5, 5), ylabel="vhold - vin (mV)", xlabel="time (ns)")
        a2.axhline(2, color="r", lw=0.5)
        a2.axhline(-2, color="r", lw=0.5)
        a1.set_xlim(100 + 2 * f * 1e9 - 20, 100 + 3 * f * 1e9 + 80)
        for a in (a1, a2):
            a.grid(alpha=0.3)
        save(fig, "settling.png")

    sf = [(vals["sfdr"], c, d) for p, _, c, vals, d in entries if vals.get("sfdr") is not None
          and "spectrum" in d]
    if sf:
        v, c, d = min(sf, key=lambda x: x[0])
        s = d["spectrum"]
        fig, ax = plt.subplots(figsize=(6, 3.6))
        ax.stem(s["bin"], np.maximum(s["dbc"], -140), bottom=-140)
        ax.set(xlabel="FFT bin (64 points, 3 MHz sampling)", ylabel="dBc",
               title=f"Held samples, worst SFDR {v:.1f} dB ({c.get('corner')} {c.get('vdd')} V "
                     f"{c.get('temperature')} C)")
        ax.grid(alpha=0.3)
        save(fig, "fft_spectrum.png")

    if st:
        fig, ax = plt.subplots(figsize=(6, 3.6))
        ax.hist(np.array(st["values"]) * 1e3, bins=min(15, max(5, st["n"] // 2)))
        ax.set(xlabel="pedestal (mV)", ylabel="runs")
        ax.set_title(f"Monte Carlo pedestal, {st['n']} fixed seeds (process + mismatch)\n"
                     f"mean {st['mean'] * 1e3:.3f} mV, sigma {st['sigma'] * 1e3:.4f} mV, worst "
                     f"{st['worst'] * 1e3:.3f} mV; limit +-{st['limit'] * 1e3:g} mV", fontsize=9)
        ax.grid(alpha=0.3)
        save(fig, "mc_pedestal.png")
    return made


NOTES = [
    "Bench notes:",
    "- settling: vin steps vin_min -> vin_max -> vin_min between track windows; error |vhold - vin| at "
    "the end of each 50 ns window (vin is the settled value: no DC current flows through the switch).",
    "- pedestal: 5 input levels in one transient, vhold 20 ns after the hold edge minus vhold at its start.",
    "- droop / hold_window: vin moved to the other end of its range during the 2 us hold, gmin 1e-15.",
    "- noise: .noise at vhold in track, integrated from 1 kHz to 100 times the sampling pole "
    "1/(2 pi Ron C), Ron and C from the .ac admittance at vhold at 1 MHz (the band of the held sample; "
    "above it, series resistance to CH's bottom plate in an extracted netlist shows kT/C of the load "
    "alone at ~100 GHz, which the sample does not keep); the operating point holds the boosted "
    "gate at the level the transient reached (bench resistor 1 Gohm to x1.gb, open during the transient: "
    "a capacitor has no DC level of its own).",
    "- SFDR: 64 held samples (20 ns after each hold edge) of a vin_min..vin_max sine on bin 29, 3 MHz "
    "sampling, numpy FFT without window; supply current averaged over the same 64 periods.",
    "- sleep: .op with slp high, trk low and high, power summed over vdd, vin, trk and slp.",
    "- Monte Carlo: library section mc (process) with MC_MM_SWITCH=1 (mismatch), setseed N then "
    "mc_source per run; repeatable run to run (tested).",
    "- stress: the limit is judged at the row's 2 mV resolution (spec.yaml, revised at milestone 1); "
    "at vdd 1.98 V every gate holds 1.98 V plus the solver's residual.",
]


def fault_lines(faults):
    """faults: {key: (description, [(row, value, result)])} -> text lines."""
    out = ["Planted faults (python -m scrim.cace_run --fault KEY, on a faulty copy of the schematic in build/):"]
    for key, (desc, rows) in faults.items():
        failed = ", ".join(f"{r} {v:.4g} FAIL" for r, v, good in rows if not good) or "nothing failed"
        out.append(f"- {key}: {' '.join(desc.split())} -> {failed}")
    return out


def worst_table(entries, extra=None):
    """{row: [worst value, condition]} of a run (Monte Carlo pedestal as 'mc_pedestal'), for the
    comparison of two runs."""
    out = {r: [v, c] for r, (v, c) in measured(entries).items()}
    out.update({r: [v, c] for r, (v, c) in (extra or {}).items()})
    mc = measured(entries, mc=True).get("pedestal")
    if mc:
        out["mc_pedestal"] = [mc[0], mc[1]]
    return out


def write_worst(table, path, wall=None):
    Path(path).write_text(json.dumps({"rows": table, "wall_s": wall}, indent=1) + "\n")


def read_worst(path):
    """(rows, wall time in s or None) written by write_worst."""
    if not Path(path).is_file():
        raise FileNotFoundError(f"{path} missing: run the schematic datasheet first (make cace)")
    d = json.loads(Path(path).read_text())
    return d["rows"], d.get("wall_s")


SOURCE_TEXT = {
    "schematic": ("schematic-level datasheet", "python -m scrim.cace_run --full",
                  "cells/th_boot/cace/th_boot.yaml on the xschem schematic"),
    "rcx": ("post-layout datasheet (extracted R+C)", "python -m scrim.cace_run --full -s rcx",
            "a copy of cells/th_boot/cace/th_boot.yaml (build/cace/rcx) on the flat R+C netlist Magic "
            "extracts from the layout (scrim.extract: flatten, extresist, coupling caps above 0.01 fF; "
            "the commands of CACE's rcx source)"),
}


def document(lines, ok, entries, run_dir, wall, plot_files, doc, pending, faults=None,
             source="schematic", compare=None):
    n_sims = len(entries)
    rel = [Path(p).relative_to(Path(doc).parent) for p in plot_files]
    title, cmd, what = SOURCE_TEXT[source]
    body = [
        f"# th_boot: {title}",
        "",
        f"Generated by `make datasheet` ({cmd}, then scrim.summary) from the "
        f"CACE run of {what}: 5 corners x vdd 1.62/1.8/1.98 V "
        "x -20/27/85 C for every electrical row, vin across its range where it matters, 30-seed Monte "
        "Carlo on pedestal. Combined sky130 library, gmin 1e-15, gear integration. Channel and junction "
        "leakage only (the kit models no gate leakage and no MIM leakage).",
        "",
        f"CACE wall time {wall:.0f} s for {n_sims} simulations" if wall else f"{n_sims} simulations",
        "",
        f"Result: {'every row passes' if ok else 'NOT all rows pass'}"
        + (f"; pending: {', '.join(pending)} (no layout yet)" if pending else ""),
        "",
        "```",
        *lines,
        "```",
        "",
        "Invariants: stress (every terminal pair of every device, voltage held >= 1 ns), hold "
        "(vhold within the droop limit over every hold interval) and sleep power (last 100 ns of a "
        "261 ns sleep tail) are measured on every transient of every bench by scrim/post.py and "
        "enter the stress, hold_window and sleep_power rows.",
        "",
        *(compare + [""] if compare else []),
        *NOTES,
        "",
        *(fault_lines(faults) + [""] if faults else []),
        *[f"![{p.stem}]({p})" for p in rel],
        "",
    ]
    Path(doc).write_text("\n".join(body))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run_dir")
    ap.add_argument("--doc")
    ap.add_argument("--plots")
    ap.add_argument("--pending", nargs="*", default=[])
    ap.add_argument("--wall", type=float)
    a = ap.parse_args(argv)
    try:
        lines, ok, entries, st = check(a.run_dir, a.pending)
    except cace_run.IncompleteRun as e:
        print(f"scrim: {e}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    made = plots(entries, st, a.plots) if a.plots else []
    if a.doc:
        document(lines, ok, entries, a.run_dir, a.wall, made, a.doc, a.pending)
        print(f"scrim: wrote {a.doc}")
    print(f"scrim: spec check {'PASS' if ok else 'FAIL'}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
