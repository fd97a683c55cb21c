"""Behavioural (Verilog-A) models of the shelf's cells: what the flow does for every cell's model.

    python -m scrim.vamodel [ARGS]     # the current cell's model.py: main(ARGS) (make model)

A cell's model (cells/<cell>/veriloga/<cell>.va) is compiled by OpenVAF to OSDI (compile_model)
and fitted and checked by the cell's own model.py: its parameters taken from a datasheet run on
the extracted netlist, then the same CACE-generated benches run again with the model in place of
the extracted netlist (run_bench), each figure held to the cell's tolerance (agrees: the gate on
one figure) and reported one line a figure (report_lines).
"""
import functools
import json
import re
import subprocess
import sys
from pathlib import Path

from . import cells, env, runs, spice


def out_dir(cell=None):
    """build/<cell>/veriloga: the compiled model and the model's bench runs."""
    return (cell or cells.current()).build / "veriloga"


def agrees(tolerance, ref, got):
    """The gate on one figure: (difference, ok) of the model's `got` against the extracted `ref`
    under tolerance (kind, tol): |got - ref| for kind "abs", |got - ref| / |ref| for "rel",
    either sign; ok up to the tolerance itself."""
    kind, tol = tolerance
    diff = abs(got - ref) if kind == "abs" else abs(got - ref) / abs(ref)
    return diff, diff <= tol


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
    """[(run folder, conditions, values)] of `bench` at PVT (corner, vdd, temp) in the run (full
    datasheet names the parameter after the bench, the short form bench_corner[_temp])."""
    corner, vdd, temp = pvt
    # the short form's names of this bench (settling_tt, droop_ff_85c): a bench named like the
    # start of another (sleep, sleep_states) must not take the other's runs
    short = re.compile(re.escape(bench) + r"_(" + "|".join(map(re.escape, _corners())) + r")(_-?[0-9.]+c)?")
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


def pvt_name(pvt):
    return "/".join(f"{x:g}" if isinstance(x, float) else x for x in pvt)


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
