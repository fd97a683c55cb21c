"""The datasheet over corner-RC pairs: a capacitor/resistor corner of the kit crossed with an
extraction RC style of Magic, as the cell's spec table names them (`corner_pairs`).

MIM dielectric and inter-metal dielectric are separate process steps, so their corners are not
correlated and the sign-off covers the crossed extremes. Each pair other than the nominal one
is one CACE run of the extracted datasheet on a copy with:
- the netlist extracted at the pair's RC style (scrim.extract, its own folder per style);
- the bench templates with the kit's library line swapped for the flow's corner library
  (scrim.corners: FET corner x capacitor corner, generated from the kit's continuous/ files),
  its corners named `<fet>_<cap>`;
- the pair's points: every FET corner at the vdd and temperature extremes (`points: extremes`)
  or every PVT point of the spec (`points: all`).
The nominal pair (cap_nom, the nominal style) is the extracted datasheet itself (scrim.cace_run
--full -s rcx), its Monte Carlo included. After the pairs, the cell's Monte Carlo (its MC_PARAM,
every seed of the spec) runs again at the pair worst for the row it measures (MC_ROWS[0]): that
pair's extraction, the kit's mc section with the pair's capacitor corner (scrim.corners,
mc_<cap>); its mean, sigma and worst stand in the report beside the pairs.

    python -m scrim.pairs [-j N] [--pair NAME ...] [--short] [--report-only]

--short runs each pair at its short points only (the cell's SHORT_PVT), for CI.

Every spec row the pairs run (every row but those whose parameters the pairs leave out:
`exempt_rows`) must be measured at every pair: a row missing at a pair fails the table, one line
naming the row and the pair. The report is docs/datasheet_pairs.md with its machine-readable
twin docs/datasheet_pairs.json (the short form: datasheet_pairs_short.md and .json).
"""
import argparse
import copy
import json
import math
import re
import shutil
import sys
import time
from pathlib import Path

import yaml

from . import cells, env, spec as spec_mod, summary

# the benches' library folder (scrim.benches.lib_line, as escaped in a template) and the pairs'
KIT_LIB = r"CACE\{root\}/build/lib/combined/"
CORNER_LIB = r"CACE\{root\}/build/lib/corners/"
NOMINAL_STYLE = "nom"


def pairs(spec):
    """{name: pair} from the spec table's corner_pairs, each with cap, rc, points, why."""
    out = spec.get("corner_pairs") or {}
    for name, p in out.items():
        for f in ("cap", "rc", "points", "why"):
            if not p.get(f):
                raise spec_mod.SpecError(f"corner pair {name}: no {f}")
        if p["points"] not in ("all", "extremes"):
            raise spec_mod.SpecError(f"corner pair {name}: points {p['points']!r} is neither all nor extremes")
    return out


def is_nominal(pair):
    return pair["cap"] == "cap_nom" and pair["rc"] == NOMINAL_STYLE


def points(spec, pair):
    """(corners, vdd list, temperature list) of a pair's run."""
    c = spec["conditions"]
    if pair["points"] == "all":
        return list(c["corners"]), list(c["vdd"]), list(c["temp"])
    return list(c["corners"]), [min(c["vdd"]), max(c["vdd"])], [min(c["temp"]), max(c["temp"])]


def corner_name(fet, cap):
    from . import corners
    return corners.section(fet, cap)


def split_corner(name):
    """(FET corner, capacitor corner) of a corner condition: 'ss_cap_low' or plain 'ss'."""
    m = re.fullmatch(r"([a-z]+)_(cap_[a-z]+)", str(name))
    return (m[1], m[2]) if m else (str(name), "cap_nom")


def templates(cell, out):
    """The cell's bench templates with the kit's library sections swapped for the corner
    library's (scrim.corners, one section per file: scrim.benches.libraries)."""
    from . import benches
    benches.libraries()
    out = Path(out)
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    for t in sorted(cell.templates.glob("*.sch")):
        (out / t.name).write_text(t.read_text().replace(KIT_LIB, CORNER_LIB))
    return out


def leaves_out(p):
    """Whether the pairs' runs leave a datasheet parameter out: a parameter measured by a tool
    other than a simulation bench (area: one layout, CACE's magic_area) or a Monte Carlo one (a
    seed condition); the nominal run alone has those."""
    return not isinstance(p.get("tool"), dict) or "seed" in (p.get("conditions") or {})


def outputs(p):
    """The datasheet variables a parameter measures: a simulation bench's variables, else the
    names of its spec entries (CACE's magic_area reports its spec's names)."""
    tool = p.get("tool")
    if isinstance(tool, dict):
        return {v for t in tool.values() if isinstance(t, dict) for v in (t.get("variables") or []) if v}
    return set(p.get("spec") or {})


def exempt_rows(spec, params):
    """The spec rows the pairs do not measure: every datasheet variable the row is judged on comes
    from parameters the pairs leave out (`leaves_out`) and from none they keep. A row no parameter
    measures is not exempt (it is missing everywhere)."""
    kept = set().union(*(outputs(p) for p in params.values() if not leaves_out(p)))
    left = set().union(*(outputs(p) for p in params.values() if leaves_out(p)))
    out = []
    for row in spec["rows"]:
        v = set(spec_mod.variables(spec, row))
        if v & left and not v & kept:
            out.append(row)
    return out


def pair_rows(spec, cell=None, params=None):
    """The spec rows every pair must measure: every row but the exempt ones of the cell's
    datasheet (params: its parameters, default the cell's datasheet as scrim.cace_run writes it)."""
    if params is None:
        from . import cace_run
        params = cace_run.datasheet(spec, cell=cell)["parameters"]
    exempt = exempt_rows(spec, params)
    return [r for r in spec["rows"] if r not in exempt]


def datasheet(name, pair, spec=None, cell=None, short=False, mc=False):
    """The extracted datasheet of one pair (a dict) and the folder its copy lives in; mc=True:
    the cell's Monte Carlo only, on the kit's mc section at the pair's capacitor corner."""
    from . import cace_run, corners, summary
    cell = cell or cells.current()
    s = spec or spec_mod.load(cell.spec)
    variant = f"pair_{name}" + ("_short" if short else "") + ("_mc" if mc else "")
    folder = cace_run.out_dir(cell) / variant
    ds = cace_run.datasheet(s, folder, variant, cell=cell)
    corners_, vdd, temp = points(s, pair)
    ds["paths"]["templates"] = cell.rel(templates(cell, folder / "templates"))
    dc = ds["default_conditions"]
    dc["corner"] = {**dc["corner"], "description": f"FET corner x capacitor corner {pair['cap']} "
                    "(the flow's corner library)", "enumerate": [corner_name(k, pair["cap"]) for k in corners_]}
    dc["vdd"] = {**dc["vdd"], "enumerate": vdd}
    dc["temperature"] = {**dc["temperature"], "enumerate": temp}
    keep = {}
    mc_param = summary.monte_carlo(cell)[0]
    for pname, p in ds["parameters"].items():
        if mc and pname == mc_param:
            p["conditions"]["corner"] = {"enumerate": [corners.mc_section(pair["cap"])]}
        elif mc or leaves_out(p):
            continue                      # area (one layout) and the Monte Carlo: nominal run only
        keep[pname] = p
    if mc and not keep:
        raise env.EnvError(f"cell {cell.name} has no Monte Carlo parameter (datasheet.py MC_PARAM)")
    ds["parameters"] = keep
    if short:       # each parameter at the cell's short-form points, one parameter per point
        split = {}
        for pname, p in keep.items():
            for k, v, t in cace_run.short_pvt(pname, cell):
                q = copy.deepcopy(p)
                q["display"] += f" {corner_name(k, pair['cap'])} {v} V {t} C"
                q["conditions"].update(corner={"enumerate": [corner_name(k, pair["cap"])]},
                                       vdd={"enumerate": [v]}, temperature={"enumerate": [t]})
                split[f"{pname}_{k}_{v}v_{t}c".replace("-", "m").replace(".", "p")] = q
        ds["parameters"] = split
    ds["description"] += f"; corner pair {name}: {pair['cap']} with extraction style {pair['rc']}"
    return ds, folder, variant


def run_pair(name, pair, jobs, spec=None, cell=None, short=False, mc=False):
    """Extract at the pair's style, write the pair's datasheet (mc: its Monte Carlo), run CACE
    on it. (rc, run dir, log)."""
    from . import cace_run, extract
    cell = cell or cells.current()
    ds, folder, variant = datasheet(name, pair, spec, cell, short, mc)
    y = cace_run.dump(ds, folder / f"{cell.name}.yaml", cell)
    style = None if pair["rc"] == NOMINAL_STYLE else pair["rc"]
    extract.install(extract.extract("ok", style=style), [variant])
    return cace_run.run(y, jobs, source="rcx")


def measured(spec, name, pair, run_dir):
    """{row: (worst value, full condition)} of one pair's run: the condition names the FET
    corner, the capacitor corner, the RC style, vdd, temperature and the input."""
    from . import summary
    out = {}
    for row, (v, cond) in summary.measured(summary.collect(run_dir), spec=spec).items():
        for k in re.findall(r"corner=(\S+)", cond):
            fet, cap = split_corner(k)
            cond = cond.replace(f"corner={k}", f"corner={fet} cap={cap} rc={pair['rc']}")
        if "corner=" in cond and " rc=" not in cond:
            cond = cond.replace("corner=", f"pair={name} corner=", 1)
        out[row] = (v, f"[{name}] {cond}")
    return out


def _judged(spec, row, v):
    """The value a row is judged on: a signed row (the pedestal) on its magnitude."""
    return abs(v) if spec["rows"][row].get("signed") else v


def _margin(spec, row, v):
    """The margin a pair's worst is ranked by: a figure that is not finite (NaN, or None: no
    figure) ranks below every finite one, so that it is the row's worst and fails it."""
    return spec_mod.margin(spec, row, _judged(spec, row, v)) if summary.finite(v) else -math.inf


def table(spec, per_pair, rows=None, cell=None):
    """(text lines, ok, worst): per row the worst of every pair against the limit (PASS/FAIL) and
    the target (met/MISSED; `-` for a row without one), and the worst over the pairs with its full
    condition. per_pair: {pair: {row: (value, condition)}}; rows: the rows every pair must measure
    (default pair_rows of the cell). A row missing at a pair fails the table, one line naming the
    row and the pair; an exempt row is shown where some pair measured it. A value that is not
    finite (NaN, inf, or None: no figure) at any pair is the row's worst (printed nan) and fails
    it, its condition naming the pair and the point. worst: {row: (value, condition, pair)}."""
    need = list(pair_rows(spec, cell) if rows is None else rows)
    shown = [r for r in spec["rows"] if r in need or any(r in m for m in per_pair.values())]
    names = list(per_pair)
    head = (f"{'row':15s} " + " ".join(f"{n:>13s}" for n in names)
            + f" {'limit':>9s} {'target':>9s}  {'result':7s} target")
    out, worst, ok, missing = [head], {}, True, []
    for row in shown:
        vals = []
        for n in names:
            v = per_pair[n].get(row)
            if v is None:
                vals.append(f"{'-':>13s}")
                if row in need:
                    missing.append((row, n))
                continue
            x, cond = (math.nan, f"{v[1]}; {summary.unjudged(None)}") if v[0] is None else v[:2]
            vals.append(f"{x:13.4g}")
            key = _margin(spec, row, x)
            if row not in worst or key < worst[row][3]:     # the first non-finite one stays
                worst[row] = (x, cond, n, key)
        lim, target, _, _ = spec_mod.limits(spec)[row]
        cols = f" {lim:9.4g} {'-' if target is None else format(target, '9.4g'):>9s}  "
        if row not in worst:
            ok = False
            out.append(f"{row:15s} " + " ".join(vals) + cols + f"{'MISSING':7s} -")
            continue
        w = _judged(spec, row, worst[row][0])
        good = summary.finite(w) and spec_mod.passes(spec, row, w)
        hit = "-" if target is None else \
            ("met" if summary.finite(w) and spec_mod.meets_target(spec, row, w) else "MISSED")
        ok &= good
        out.append(f"{row:15s} " + " ".join(vals) + cols + f"{'PASS' if good else 'FAIL':7s} {hit}")
    if missing:
        ok = False
        out += [""] + [f"MISSING: row {row} not measured at pair {n} (the table fails)" for row, n in missing]
    out += ["", "Worst over the pairs, with its full condition:"]
    out += [f"{row:15s} {w[0]:11.4g}  {w[1]}" for row, w in worst.items()]
    return out, ok, {r: w[:3] for r, w in worst.items()}


def report(per_pair, worst, mc=None):
    """The machine-readable report: {"pairs": {pair: {row: [value, condition]}}, "worst": {row:
    [value, condition, pair]}, "mc": {pair, row, n, mean, sigma, worst} or None}. mc: (pair, the
    Monte Carlo's statistics as scrim.summary.mc_stats gives them)."""
    return {"pairs": {n: {r: [v[0], v[1]] for r, v in m.items()} for n, m in per_pair.items()},
            "worst": {r: [w[0], w[1], w[2]] for r, w in worst.items()},
            "mc": None if not mc else {"pair": mc[0], **{k: mc[1][k] for k in ("row", "n", "mean", "sigma", "worst")}}}


WORST_BLOCK = "Worst over the pairs, with its full condition:"


def named_worst(path):
    """{row: pair} the pairs report at `path` names as worst: its .json ("worst") when that file
    exists, else the .md beside it (its "Worst over the pairs" block, each line's condition
    starting with [pair])."""
    path = Path(path)
    js, md = path.with_suffix(".json"), path.with_suffix(".md")
    if js.is_file():
        return {r: w[2] for r, w in json.loads(js.read_text())["worst"].items()}
    text = md.read_text().splitlines()
    if WORST_BLOCK not in text:
        raise env.EnvError(f"{md}: no block {WORST_BLOCK!r}")
    out = {}
    for ln in text[text.index(WORST_BLOCK) + 1:]:
        m = re.match(r"(\S+)\s+\S+\s+\[([^\]]+)\]", ln)
        if not m:
            break
        out[m[1]] = m[2]
    return out


def latest_runs(spec, cell, short=False):
    """{pair: newest finished run folder}: the nominal pair's is the extracted datasheet's own."""
    from . import cace_run, runs
    out = {}
    for name, pair in pairs(spec).items():
        variant = ("short_rcx" if short else "rcx") if is_nominal(pair) else \
            f"pair_{name}" + ("_short" if short else "")
        d = runs.latest_complete(cace_run.out_dir(cell) / "runs" / variant)
        if d is not None:
            out[name] = d
    return out


def worst_pair(spec, per_pair, row):
    """The pair whose worst `row` has the least margin (None when no pair measured it); a pair
    whose figure is not finite (NaN, or None: no figure) is the worst, the first such in order."""
    have = {n: m[row][0] for n, m in per_pair.items() if row in m}
    if not have:
        return None
    return min(have, key=lambda n: _margin(spec, row, have[n]))


def latest_mc(cell, spec):
    """(pair, newest finished Monte Carlo run at a pair) or (None, None)."""
    from . import cace_run, runs
    got = []
    for name in pairs(spec):
        d = runs.latest_complete(cace_run.out_dir(cell) / "runs" / f"pair_{name}_mc")
        if d is not None:
            got.append((d.name, name, d))
    return (max(got)[1], max(got)[2]) if got else (None, None)


def mc_lines(spec, name, pair, run_dir):
    """(lines, ok, statistics or None) of the Monte Carlo at pair `name`: the summary's line."""
    from . import summary
    st = summary.mc_stats(summary.collect(run_dir), spec)
    if st is None:
        return [f"Monte Carlo at {name}: no result in {run_dir}"], False, None
    return [f"At pair {name} ({pair['cap']}, RC style {pair['rc']}; the kit's mc section with "
            f"{pair['cap']}): " + summary.mc_line(st, spec)], st["pass"], st


def document(cell, spec, lines, ok, run_dirs, wall, short, mc=None, data=None):
    """Write the cell's docs/datasheet_pairs.md (short: datasheet_pairs_short.md) and, from
    `data` (report()), the .json beside it."""
    doc = cell.docs / ("datasheet_pairs_short.md" if short else "datasheet_pairs.md")
    if data is not None:
        doc.with_suffix(".json").write_text(json.dumps(data, indent=1) + "\n")
    text = [f"# {cell.name}: extracted datasheet over the corner pairs", "",
            "Generated by `python -m scrim.pairs` (part of `make datasheet`): the extracted netlist at each "
            "pair's RC style, the FET corners crossed with the pair's capacitor corner (the flow's corner "
            "library from the kit's continuous/ files), at the pair's points (spec.yaml, corner_pairs). "
            f"{'All PASS.' if ok else 'Rows that FAIL stand on docs/unmet.yaml with their value and condition.'}",
            "", "| pair | capacitor corner | RC style | points | why | run |", "|---|---|---|---|---|---|"]
    for name, p in pairs(spec).items():
        d = run_dirs.get(name)
        text.append(f"| {name} | {p['cap']} | {p['rc']} | {p['points']} | {p['why']} | "
                    f"{cell.rel(d) if d else 'not run'} |")
    text += ["", "Each row's worst per pair (row unit; the pedestal as its magnitude) against the limit "
             "(PASS/FAIL) and the design target (met, MISSED, or - for a row without one), then the worst "
             f"over every pair; the same figures in {doc.with_suffix('.json').name}:", "",
             "```", *lines, "```", ""]
    if mc:
        text += ["## Monte Carlo at the worst pair", "",
                 "The cell's Monte Carlo (every seed of the spec) at the pair worst for the row it measures:", "",
                 "```", *mc, "```", ""]
    if wall:
        text.append(f"Wall time of the pair runs: {wall:.0f} s.")
    doc.write_text("\n".join(text) + "\n")
    return doc


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-j", "--jobs", type=int, default=2)
    ap.add_argument("--pair", nargs="+", help="only these pairs (default: every non-nominal pair)")
    ap.add_argument("--short", action="store_true", help="each pair at the cell's short-form points only")
    ap.add_argument("--report-only", action="store_true", help="no simulation: report the newest finished runs")
    a = ap.parse_args(argv)
    try:
        cell = cells.current()
        s = spec_mod.load(cell.spec)
        known = pairs(s)
        unknown = set(a.pair or ()) - set(known)
        if unknown:
            raise env.EnvError(f"no corner pair {', '.join(sorted(unknown))} in {cell.rel(cell.spec)} "
                               f"(known: {', '.join(known)})")
        todo = {} if a.report_only else \
            {k: p for k, p in known.items() if not is_nominal(p) and (not a.pair or k in a.pair)}
        t0 = time.time()
        for k, (name, pair) in enumerate(todo.items(), 1):
            rc, run_dir, log = run_pair(name, pair, a.jobs, s, cell, a.short)
            print(f"scrim: pair {name} ({pair['cap']}, {pair['rc']}): {k} of {len(todo)} done, "
                  f"{time.time() - t0:.0f} s so far, CACE exit {rc}, run {run_dir}", flush=True)
            if rc not in (0, 2) or not run_dir:
                print(log[-2000:])
                raise env.EnvError(f"pair {name}: CACE did not finish (exit {rc})")
        run_dirs = latest_runs(s, cell, a.short)
        per_pair = {n: measured(s, n, known[n], d) for n, d in run_dirs.items()}
        lines, ok, worst = table(s, per_pair, cell=cell)
        mc, mc_name, mc_dir, mc_st = None, None, None, None
        mc_rows = summary.monte_carlo(cell)[1]
        if mc_rows and not a.short:
            if a.report_only or a.pair:
                mc_name, mc_dir = latest_mc(cell, s)
            else:
                mc_name = worst_pair(s, per_pair, mc_rows[0])
                print(f"scrim: Monte Carlo at {mc_name}, the pair worst for {mc_rows[0]} "
                      f"({time.time() - t0:.0f} s so far)", flush=True)
                rc, mc_dir, log = run_pair(mc_name, known[mc_name], a.jobs, s, cell, mc=True)
                if rc not in (0, 2) or not mc_dir:
                    print(log[-2000:])
                    raise env.EnvError(f"Monte Carlo at pair {mc_name}: CACE did not finish (exit {rc})")
            if mc_dir:
                mc, good, mc_st = mc_lines(s, mc_name, known[mc_name], mc_dir)
                ok &= good
            else:
                ok = False
                mc = ["Monte Carlo at the worst pair: no finished run"]
        wall = time.time() - t0 if todo else None
    except env.EnvError as e:
        print(f"scrim: {e}", file=sys.stderr)
        return 2
    print("\n".join(lines + (mc or [])))
    missing = [n for n in known if n not in run_dirs]
    if missing:
        print(f"scrim: no finished run for pair(s) {', '.join(missing)}")
    data = report(per_pair, worst, (mc_name, mc_st) if mc_st else None)
    doc = document(cell, s, lines, ok, run_dirs, wall, a.short, mc, data)
    print(f"scrim: wrote {cell.rel(doc)} and its .json; corner pairs {'PASS' if ok and not missing else 'FAIL'}")
    return 0 if ok and not missing else 1


if __name__ == "__main__":
    sys.exit(main())
