"""Behavioural (Verilog-A) models of the shelf's cells: what the flow does for every cell's model.

    python -m scrim.vamodel [ARGS]     # the current cell's model.py: main(ARGS) (make model)

A cell's model (cells/<cell>/veriloga/<cell>.va) is compiled by OpenVAF to OSDI (compile_model)
and fitted and checked by the cell's own model.py: quantities measured at the fit points of the
extracted datasheet runs (the nominal run and the corner pairs' runs), a law (Law: each quantity a
linear function of the point's features, least squares over the fit points) that gives them at
any point the fit set determines, then the same CACE-generated benches run again with the model
in place of the extracted netlist (run_bench) at points outside the fit set, each figure held to
the cell's tolerance (agrees: the gate on one figure) and reported one line a figure
(report_lines). A point is a Point (corner pair, FET corner, vdd, temperature); expand() reads
the patterns of the command line (`[PAIR:]CORNER/VDD/TEMP`, `*` or comma lists).
"""
import functools
import json
import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import cells, env, runs, spice


def out_dir(cell=None):
    """build/<cell>/veriloga: the compiled model and the model's bench runs."""
    return (cell or cells.current()).build / "veriloga"


def agrees(tolerance, ref, got):
    """The gate on one figure: (difference, ok) of the model's `got` against the extracted `ref`
    under tolerance (kind, tol): |got - ref| for kind "abs", |got - ref| / |ref| for "rel",
    either sign; ok up to the tolerance itself. A figure that is a vector (the held samples'
    errors) is compared by rms: rms(got - ref), over rms(ref) for "rel". A relative gate on a
    zero reference is refused (ValueError): it has no scale to be relative to."""
    kind, tol = tolerance
    if kind not in ("abs", "rel"):
        raise ValueError(f"unknown tolerance kind {kind!r} (abs, rel)")
    ref_a, got_a = np.asarray(ref, dtype=float), np.asarray(got, dtype=float)
    diff = float(np.sqrt(np.mean((got_a - ref_a) ** 2)))
    if kind == "rel":
        scale = float(np.sqrt(np.mean(ref_a ** 2)))
        if scale == 0.0:
            raise ValueError("a relative tolerance on a zero reference")
        diff /= scale
    return diff, diff <= tol


def catches_factor_2(tolerance, ref):
    """Whether the gate fails a model figure twice and half the extracted one: a tolerance that
    passes either does not check the figure (an abs tolerance above half the figure)."""
    ref = np.asarray(ref, dtype=float)
    return not agrees(tolerance, ref, 2.0 * ref)[1] and not agrees(tolerance, ref, 0.5 * ref)[1]


def rms(x):
    return float(np.sqrt(np.mean(np.asarray(x, dtype=float) ** 2)))


def compile_model(va=None, out=None, cell=None):
    """OpenVAF: the cell's Verilog-A model to OSDI (default build/<cell>/veriloga/<cell>.osdi)."""
    cell = cell or cells.current()
    va = Path(va or cell.veriloga)
    out = Path(out or out_dir(cell) / f"{cell.name}.osdi")
    env.check(("openvaf",))
    out.parent.mkdir(parents=True, exist_ok=True)
    r = subprocess.run(["openvaf", str(va), "-o", str(out)], capture_output=True, text=True)
    if r.returncode != 0 or not out.is_file():
        raise env.EnvError(f"openvaf failed on {va}:\n{r.stdout}{r.stderr}")
    return out


@functools.lru_cache(maxsize=4)
def _results(run_dir):
    """runs.results of a run folder, read once (a fit asks it for every bench)."""
    return runs.results(run_dir)


def _corners():
    """Every FET corner a short-form parameter name may carry: the spec's and the Monte Carlo's."""
    from . import spec as spec_mod
    s = spec_mod.load(cells.current().spec)
    return list(s["conditions"]["corners"]) + [s["conditions"].get("monte_carlo", {}).get("corner", "mc")]


def runs_at(run_dir, bench, pvt):
    """[(run folder, conditions, values)] of `bench` at PVT (corner, vdd, temp) in the run. The
    full datasheet and a corner pair's run name the parameter after the bench (a pair's corner
    condition carries the capacitor corner: ss_cap_low); the short form bench_corner[_temp]
    (settling_tt, droop_ff_85c), a pair's short form bench_corner_vdd_temp
    (settling_ss_1p62v_85c, droop_ff_1p98v_m20c)."""
    corner, vdd, temp = pvt
    # a bench named like the start of another (sleep, sleep_states) must not take the other's
    # runs: the name goes on with a FET corner, then only vdd and temperature fields
    short = re.compile(re.escape(bench) + r"_(" + "|".join(map(re.escape, _corners()))
                       + r")(_m?[0-9.p]+v)?(_m?-?[0-9.p]+c)?")
    out = []
    for pname, prun in _results(str(run_dir)).items():
        if pname != bench and not short.fullmatch(pname):
            continue
        for rname, c, vals in prun:
            if (c.get("corner"), float(c.get("vdd", 0)), float(c.get("temperature", 1e9))) == \
                    (corner, float(vdd), float(temp)):
                out.append((Path(run_dir).resolve() / "parameters" / pname / rname, c, vals))
    if not out:
        raise KeyError(f"no {bench} run at {corner}/{vdd}/{temp} in {run_dir}")
    return out


def detail(folder):
    """The post-processing's .json of a bench run (scrim/post.py), or {}."""
    js = list(Path(folder).glob("*.data.json"))
    return json.loads(js[0].read_text()) if js else {}


def run_bench(folder, dut, osdi, out):
    """Re-run the CACE bench in `folder` with `dut` in place of its netlist; returns
    (values, post json)."""
    src = next(Path(folder).glob("tb_*.spice"))
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for old in out.glob("*.data*"):
        old.unlink()
    s = src.read_text()
    inc = re.search(r"^\.include (\S+)$", s, re.M).group(1)
    s = s.replace(inc, str(dut)).replace(str(folder), str(out))
    s = s.replace(".control\n", f".control\npre_osdi {osdi}\n", 1)
    (out / src.name).write_text(s)
    if not spice.one_thread(s):
        raise RuntimeError(f"the bench {src} does not run ngspice on one thread")
    subprocess.run(["ngspice", "-b", src.name], cwd=out, capture_output=True, text=True)
    data = list(out.glob("*.data"))
    if not data:
        raise RuntimeError(f"the model bench {out / src.name} wrote no result; see its log")
    return [float(x) for x in data[0].read_text().split()], detail(out)


def latest_run(variant="short_rcx", cell=None):
    """The newest finished CACE run of build/<cell>/cace/runs/<variant>."""
    cell = cell or cells.current()
    folder = cell.build / "cace" / "runs" / variant
    run = runs.latest_complete(folder)
    if run is None:
        raise env.EnvError(f"no finished run in {cell.rel(folder)}: run the extracted short form "
                           "first (python -m scrim.cace_run -s rcx)")
    return run


class Point(NamedTuple):
    """A point of the extracted datasheets: a corner pair of the spec table (nominal: the
    extracted datasheet itself), a FET corner, vdd (V) and temperature (C)."""
    pair: str
    corner: str
    vdd: float
    temp: float


NOMINAL = "nominal"


def pvt_name(pvt):
    """tt/1.8/27; a Point of a corner pair other than the nominal one: caplow_hrhc:ss/1.62/85."""
    if isinstance(pvt, Point):
        head = "" if pvt.pair == NOMINAL else f"{pvt.pair}:"
        return head + pvt_name((pvt.corner, pvt.vdd, pvt.temp))
    return "/".join(f"{x:g}" if isinstance(x, float) else x for x in pvt)


def expand(patterns, spec):
    """The Points of command-line patterns `[PAIR:]CORNER/VDD/TEMP` (nominal without PAIR:), in
    order and once each; each field `*` (every value of the pair's run: scrim.pairs.points) or a
    comma list. A value the pair's run does not hold is refused (KeyError)."""
    from . import pairs as pairs_mod
    known = pairs_mod.pairs(spec)
    out = []
    for pat in patterns:
        pair, _, rest = pat.rpartition(":")
        pair = pair or NOMINAL
        if pair not in known:
            raise KeyError(f"point {pat}: no corner pair {pair} in the spec table ({', '.join(known)})")
        fields = rest.split("/")
        if len(fields) != 3:
            raise KeyError(f"point {pat}: not CORNER/VDD/TEMP")
        have = pairs_mod.points(spec, known[pair])
        picked = []
        for f, values, conv in zip(fields, have, (str, float, float)):
            if f == "*":
                picked.append([conv(v) for v in values])
                continue
            want = [conv(x) for x in f.split(",")]
            missing = [w for w in want if w not in [conv(v) for v in values]]
            if missing:
                raise KeyError(f"point {pat}: the {pair} run has no {missing[0]} (it has {values})")
            picked.append(want)
        for c in picked[0]:
            for v in picked[1]:
                for t in picked[2]:
                    p = Point(pair, c, v, t)
                    if p not in out:
                        out.append(p)
    return out


def run_point(point, run_dirs, spec):
    """(run folder, (corner condition, vdd, temp)) of a Point: the pair's run, whose corner
    condition carries the pair's capacitor corner (ss_cap_low) except on the nominal run."""
    from . import pairs as pairs_mod
    if point.pair not in run_dirs:
        raise KeyError(f"no finished run of corner pair {point.pair} (point {pvt_name(point)})")
    pair = pairs_mod.pairs(spec)[point.pair]
    corner = point.corner if pairs_mod.is_nominal(pair) else pairs_mod.corner_name(point.corner, pair["cap"])
    return run_dirs[point.pair], (corner, float(point.vdd), float(point.temp))


class LawError(KeyError):
    """A point the law's fit set does not determine, or a quantity its scale cannot hold."""


# a quantity's scale: the law is linear in scale(value)
SCALES = {"lin": (lambda x: x, lambda y: y), "log": (np.log, np.exp)}


class Law:
    """Each quantity of a model as a linear function of a point's features, on its scale (lin:
    the value; log: its logarithm, for a positive quantity that changes by ratios), fitted by
    least squares at the fit points. basis: {quantity: (scale, features)}, features(point) a 1-D
    array; fit: {point: {quantity: value}}. A point whose features are not a combination of the
    fit points' (outside the span of the fit set) is not determined by the fit: at() refuses it
    (LawError) rather than guess."""

    def __init__(self, basis, fit):
        self.basis, self.points = basis, list(fit)
        if not self.points:
            raise LawError("a law with no fit point")
        self.coef, self.span, self.residual = {}, {}, {}
        for q, (scale, feat) in basis.items():
            fwd = SCALES[scale][0]
            X = np.array([feat(p) for p in self.points], dtype=float)
            vals = np.array([fit[p][q] for p in self.points], dtype=float)
            if scale == "log" and np.any(vals <= 0):
                bad = self.points[int(np.argmin(vals))]
                raise LawError(f"{q} is {vals.min():.4g} at {pvt_name(bad)}: a log-scale quantity must be positive")
            y = fwd(vals)
            self.coef[q] = np.linalg.lstsq(X, y, rcond=None)[0]
            # the row space of the fit: right singular vectors of the non-zero singular values
            _, sv, vt = np.linalg.svd(X, full_matrices=False)
            self.span[q] = vt[sv > sv.max() * 1e-10]
            self.residual[q] = float(np.max(np.abs(X @ self.coef[q] - y)))

    def determined(self, q, point):
        """Whether the fit set determines quantity q at point (its features in the fit's span)."""
        phi = np.asarray(self.basis[q][1](point), dtype=float)
        n = np.linalg.norm(phi)
        return n == 0 or np.linalg.norm(phi - self.span[q].T @ (self.span[q] @ phi)) <= 1e-8 * n

    def at(self, point):
        """{quantity: value} at point; LawError naming the first quantity the fit does not determine."""
        out = {}
        for q, (scale, feat) in self.basis.items():
            if not self.determined(q, point):
                raise LawError(f"the fit set ({len(self.points)} points) does not determine {q} at {pvt_name(point)}")
            out[q] = float(SCALES[scale][1](np.asarray(feat(point), dtype=float) @ self.coef[q]))
        return out


def check_dir(pvt, out):
    """The folder of the model's bench runs at one PVT point."""
    return Path(out) / "_".join(str(x) for x in pvt)


def report_lines(res, tolerances):
    """(lines, ok) of {pvt: (params, [(figure, extracted, model, difference, tolerance, ok)])},
    tolerances: {figure: (kind, tol)}."""
    lines, ok = [], True
    for pvt, (p, rows) in res.items():
        lines.append(f"{pvt_name(pvt)}: "
                     + " ".join(f"{k}={v:.4g}" for k, v in p.items()))
        for name, ref, got, diff, tol, good in rows:
            ok &= good
            lines.append(f"  {name:15s} extracted {ref:11.4g} model {got:11.4g} diff {diff:9.3g} "
                         f"(tolerance {tol:g}{'' if tolerances[name][0] == 'abs' else ' relative'}) "
                         f"{'ok' if good else 'FAIL'}")
    return lines, ok


def main(argv=None):
    # --main-job: the main job's model check, with the run and points the cell names
    return cells.run_hook("model", "behavioural model", sys.argv[1:] if argv is None else argv,
                          {("--main-job",): "MAIN_JOB_ARGS"})


if __name__ == "__main__":
    sys.exit(main())
