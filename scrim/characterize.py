"""Device characterization of the sky130 1.8 V FETs and the MIM capacitor.

One ngspice deck per process corner (run in parallel), temperatures looped
inside it. Every instance of the current cell's characterization grid (its
design_inputs.yaml) sits in the same deck with its own drain ammeter; n- and
p-devices are biased as mirror images so one sweep serves both. Results go to
the cell's data/device_char.json: a small committed table the sizing reads
(scrim.devchar). Runs go to build/<cell>/characterize/<corner>. Nothing is
assumed that the model can be asked.
"""
import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import yaml

from . import cells, env, spice

F_AC = 1e6              # Hz, MIM capacitance read-out frequency


def load_yaml(path):
    return yaml.safe_load(path.read_text())


def grid(design):
    """[(key, type, w, l)] for every characterized instance."""
    out = []
    for typ, g in design["characterization"]["devices"].items():
        for l in g["l"]:
            for w in g["w"][l]:
                out.append((f"{typ}_w{w:g}_l{l:g}", typ, w, l))
    return out


def arange(a, b, s):
    return np.round(np.arange(a, b + s / 2, s), 6)


def dev_param(i, typ, p):
    return f"@m.x{i}.msky130_fd_pr__{typ}[{p}]"


def corner_deck(corner, temps, design, outdir):
    """Deck text for one corner; writes one wrdata file per (temp, analysis)."""
    ch = design["characterization"]
    devs = grid(design)
    ext = ch["diff_ext"]
    lines = [f"* scrim device characterization, corner {corner}",
             f".lib {env.combined_lib()} {corner}",
             "* n-devices: source 0, gate gn, drain vdn, bulk bn. p-devices mirrored.",
             "Vg gn 0 0", "Vd vdn 0 0", "Vb bn 0 0",
             "Egp gp 0 gn 0 -1", "Edp vdp 0 vdn 0 -1", "Ebp bp 0 bn 0 -1",
             "Vac cm 0 0 ac 1"]
    for i, (key, typ, w, l) in enumerate(devs):
        p = typ.startswith("pfet")
        g, dsrc, b = ("gp", "vdp", "bp") if p else ("gn", "vdn", "bn")
        ad, pd = w * ext, 2 * (w + ext)
        lines.append(f"Va{i} d{i} {dsrc} 0")
        lines.append(f"X{i} d{i} {g} 0 {b} sky130_fd_pr__{typ} L={l} W={w} nf=1 "
                     f"ad={ad:.4f} as={ad:.4f} pd={pd:.4f} ps={pd:.4f} nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1")
    for j, (w, l) in enumerate(ch["mim_sides"]):
        lines.append(f"Vc{j} cm c{j} 0")
        lines.append(f"XC{j} c{j} 0 sky130_fd_pr__cap_mim_m3_1 W={w} L={l} MF=1 m=1")
    lines.append(f".option gmin={float(ch.get('gmin', 1e-15)):g}")
    cur = " ".join(f"i(va{i})" for i in range(len(devs)))
    q = " ".join(f"{dev_param(i, t, 'qd')} {dev_param(i, t, 'qs')} {dev_param(i, t, 'vth')}"
                 for i, (_, t, _, _) in enumerate(devs))
    caps = " ".join(f"{dev_param(i, t, 'capbd')} {dev_param(i, t, 'cgg')} {dev_param(i, t, 'cgso')}"
                    for i, (_, t, _, _) in enumerate(devs))
    lines.append(f".save {cur} {q} {caps} " + " ".join(f"i(vc{j})" for j in range(len(ch['mim_sides']))))
    g0, g1, gs = ch["vgs"]
    o0, o1, os_ = ch["vds_off"]
    ctl = [".control", spice.ONE_THREAD, "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    for t in temps:
        tag = f"{corner}_{t}"
        ctl.append(f"option temp={t}")
        # on-resistance vs Vgs for each source-bulk bias
        ctl.append(f"alter vd {ch['vds_ron']}")
        for k, vsb in enumerate(ch["vsb"]):
            ctl.append(f"alter vb {-vsb}")
            ctl.append(f"dc vg {g0} {g1} {gs}")
            extra = f" {q}" if k == 0 else ""
            ctl.append(f"wrdata {outdir}/ron_{tag}_{k}.txt {cur}{extra}")
        # off-current and junction capacitance vs Vds at Vgs=0, Vsb=0
        ctl.append("alter vb 0")
        ctl.append("alter vg 0")
        ctl.append(f"dc vd {o0} {o1} {os_}")
        ctl.append(f"wrdata {outdir}/off_{tag}.txt {cur} {caps}")
        # on-state gate capacitance at Vds=0
        ctl.append(f"alter vg {ch['vgs_caps_on']}")
        ctl.append("dc vd 0 0.01 0.01")
        ctl.append(f"wrdata {outdir}/con_{tag}.txt {caps}")
        ctl.append("alter vg 0")
        ctl.append(f"ac lin 1 {F_AC:g} {F_AC:g}")
        ctl.append(f"wrdata {outdir}/mim_{tag}.txt " +
                   " ".join(f"imag(i(vc{j}))" for j in range(len(ch['mim_sides']))))
    ctl += ["quit", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def col(tab, name):
    """Column by name, tolerant of ngspice's case handling."""
    low = {k.lower(): v for k, v in tab.items()}
    return low[name.lower()]


def parse_corner(corner, temps, design, outdir):
    ch = design["characterization"]
    devs = grid(design)
    res = {}
    for t in temps:
        tag = f"{corner}_{t}"
        rons = [spice.read_wrdata(outdir / f"ron_{tag}_{k}.txt") for k in range(len(ch["vsb"]))]
        off = spice.read_wrdata(outdir / f"off_{tag}.txt")
        con = spice.read_wrdata(outdir / f"con_{tag}.txt")
        mim = spice.read_wrdata(outdir / f"mim_{tag}.txt")
        vgs = rons[0]["v-sweep"]
        vds = off["v-sweep"]
        for i, (key, typ, w, l) in enumerate(devs):
            ids = [np.abs(col(r, f"i(va{i})")) for r in rons]
            ron = [(ch["vds_ron"] / np.maximum(x, 1e-30)).tolist() for x in ids]
            qch = np.abs(col(rons[0], dev_param(i, typ, "qd")) + col(rons[0], dev_param(i, typ, "qs")))
            vth = np.abs(col(rons[0], dev_param(i, typ, "vth")))
            entry = {
                "ron": {f"{v:g}": r for v, r in zip(ch["vsb"], ron)},
                "qch": qch.tolist(),
                "vth": float(np.interp(1.0, vgs, vth)),
                "ioff": np.abs(col(off, f"i(va{i})")).tolist(),
                "cj": np.abs(col(off, dev_param(i, typ, "capbd"))).tolist(),
                "cgg_off": float(np.abs(col(off, dev_param(i, typ, "cgg"))[0])),
                "cov": float(np.abs(col(off, dev_param(i, typ, "cgso"))[0])),
                "cgg_on": float(np.abs(col(con, dev_param(i, typ, "cgg"))[0])),
            }
            res.setdefault(key, {})[str(t)] = entry
        cm = [abs(col(mim, f"imag(i(vc{j}))")[0]) / (2 * math.pi * F_AC) for j in range(len(ch["mim_sides"]))]
        res.setdefault("_mim", {})[str(t)] = cm
    return res, vgs.tolist(), vds.tolist()


def fit_mim(sides, caps):
    """C = ca*W*L + cp*2(W+L) least-squares (F, um)."""
    a = np.array([[w * l, 2 * (w + l)] for w, l in sides])
    (ca, cp), *_ = np.linalg.lstsq(a, np.array(caps), rcond=None)
    worst = max(abs(ca * w * l + cp * 2 * (w + l) - c) / c for (w, l), c in zip(sides, caps))
    return {"ca_per_um2": float(ca), "cp_per_um": float(cp), "fit_worst_rel_err": float(worst)}


def run(corners, temps, jobs=None, cell=None):
    """The table over `corners` x `temps` for the grid of the cell (default: the current one)."""
    env.check(("ngspice",))
    cell = cell or cells.current()
    design = load_yaml(cell.design_inputs)
    base = cell.build / "characterize"

    def one(c):
        d = base / c
        d.mkdir(parents=True, exist_ok=True)
        spice.run(corner_deck(c, temps, design, d), d, f"char_{c}")
        return c, parse_corner(c, temps, design, d)

    with ThreadPoolExecutor(max_workers=jobs or len(corners)) as ex:
        results = dict(ex.map(one, corners))
    ch = design["characterization"]
    table = {"meta": {"library": "libs.tech/combined/sky130.lib.spice",
                      "gmin": 1e-15, "vsb": ch["vsb"], "vds_ron": ch["vds_ron"],
                      "diff_ext_um": ch["diff_ext"],
                      "note": "ron: Vds/Id at small Vds vs Vgs, per source-bulk bias; ioff and cj (capbd) vs Vds "
                              "at Vgs=0 (drain current includes junction leakage); qch = |qd+qs| vs Vgs at Vds~0; "
                              "gate leakage not modelled by the kit; caps in F, currents in A, for the instance W"},
             "vgs": None, "vds_off": None, "devices": {}, "mim": {}}
    for c, (res, vgs, vds) in results.items():
        table["vgs"], table["vds_off"] = vgs, vds
        for key, bytemp in res.items():
            if key == "_mim":
                continue
            _, typ, w, l = next(g for g in grid(design) if g[0] == key)
            d = table["devices"].setdefault(key, {"type": typ, "w": w, "l": l, "corners": {}})
            d["corners"][c] = bytemp
        table["mim"][c] = {t: fit_mim(ch["mim_sides"], v) for t, v in res["_mim"].items()}
    return table


def round_floats(x, sig=4):
    if isinstance(x, float):
        return float(f"{x:.{sig}g}")
    if isinstance(x, list):
        return [round_floats(v, sig) for v in x]
    if isinstance(x, dict):
        return {k: round_floats(v, sig) for k, v in x.items()}
    return x


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", nargs="*")
    ap.add_argument("--temps", nargs="*", type=float)
    ap.add_argument("--out", help="default: the cell's data/device_char.json")
    a = ap.parse_args(argv)
    try:
        cell = cells.current()
    except cells.CellError as e:
        print(f"scrim: {e}", file=sys.stderr)
        return 2
    spec = load_yaml(cell.spec)["conditions"]
    corners = a.corners or spec["corners"]
    temps = [int(t) if float(t).is_integer() else t for t in (a.temps or spec["temp"])]
    try:
        table = run(corners, temps, cell=cell)
    except (env.EnvError, spice.SpiceError) as e:
        print(f"scrim: {e}", file=sys.stderr)
        return 2
    out = Path(a.out) if a.out else cell.device_table
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(round_floats(table), separators=(",", ":")))
    print(f"scrim: characterization of {len(table['devices'])} devices x {len(corners)} corners x "
          f"{len(temps)} temperatures -> {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
