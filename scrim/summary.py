"""Spec check over a CACE run: reads the run's results and the spec table, prints one line per
spec row (worst value, worst condition, limit, design target, margin, PASS/FAIL), the
cell's informative lines and the Monte Carlo's, draws the cell's plots and, for the full run,
writes the cell's datasheet document (docs/datasheet_schematic.md). Exit status 1 on any FAIL or
missing row.

    python -m scrim.summary RUN_DIR [--doc cells/<cell>/docs/datasheet_schematic.md] [--plots DIR]
                            [--pending area] [--wall S]

A row named in --pending (area, until the layout exists) prints PENDING and is never a pass; it
fails the exit status unless the row stands on the unmet list (docs/unmet.yaml). A run folder
that CACE did not finish (no completion mark: killed halfway) is refused. Every figure is read
from the run folder: the .data line CACE read and the .json that scrim/post.py wrote beside it.

The cell's part (cells/<cell>/datasheet.py): MC_PARAM, the Monte Carlo parameter, and MC_ROWS,
the rows it measures (their corner figure leaves its runs out; the worst table has them as
mc_<row>); extra_lines(entries, spec), the informative lines; DOC_SCOPE, DOC_INVARIANTS and
NOTES, the document's text; and plots.py: plots(entries, mc stats, folder).
"""
import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from . import cells, runs, spec as spec_mod, speccheck

PVT_KEYS = ("corner", "vdd", "temperature")


def condition_keys(cell=None):
    """The conditions a worst value names: PVT, those the cell's datasheet names (its
    CONDITION_KEYS, e.g. an input level), the Monte Carlo seed."""
    cell = cell or cells.current()
    return PVT_KEYS + tuple(cell.hook("datasheet", "CONDITION_KEYS", ())) + ("seed",)


def condition(pname, cond, detail=None, keys=None):
    """The worst condition as the spec check prints it: parameter, conditions (condition_keys),
    the bench's worst level or step."""
    keys = keys or condition_keys()
    at = (detail or {}).get("worst_at")
    return f"{pname}: " + " ".join(f"{k}={cond[k]}" for k in keys if k in cond) + (f" {at}" if at else "")


def collect(run_dir):
    """[(parameter, run folder, conditions, {variable: value}, post json or {})] of a run."""
    run_dir = Path(run_dir)
    out = []
    for pname, prun in runs.results(run_dir).items():
        for rname, cond, vals in prun:
            js = list((run_dir / "parameters" / pname / rname).glob("*.data.json"))
            detail = json.loads(js[0].read_text()) if js else {}
            out.append((pname, rname, cond, vals, detail))
    return out


def monte_carlo(cell=None):
    """(the cell's Monte Carlo parameter, the rows it measures) or (None, ())."""
    cell = cell or cells.current()
    return cell.hook("datasheet", "MC_PARAM"), tuple(cell.hook("datasheet", "MC_ROWS", ()))


def finite(x):
    """A figure a reduction can judge: a number, not NaN or infinite (None: no figure)."""
    return x is not None and math.isfinite(x)


def unjudged(x):
    """How a figure no reduction can judge is named: 'missing figure' (None) or NaN, +inf, -inf."""
    if x is None:
        return "missing figure"
    return "NaN" if math.isnan(x) else f"{x:+g}"


def unjudged_text(points):
    """The condition of a reduction with figures it cannot judge: [(figure, where)] -> the first
    named in full, then how many more there are."""
    x, where = points[0]
    more = len(points) - 1
    return f"{unjudged(x)} at {where}" + (f"; {more} more point{'s' * (more > 1)} without a finite figure"
                                          if more else "")


def measured(entries, mc=False, spec=None):
    """{row: (worst value, condition text)} over the entries, each row judged on the datasheet
    variables its spec row names; mc=False leaves the Monte Carlo runs out of the rows the Monte
    Carlo measures (they have their own line), mc=True judges those rows on its runs only.
    A point whose figure is NaN, infinite or missing (None: its simulation or post step gave none)
    makes the row's worst NaN, with a condition naming that point ('NaN at <parameter>:
    <conditions>, <run>'), so that the row fails there: never an exception, never skipped."""
    spec = spec or spec_mod.load()
    mc_param, mc_rows = monte_carlo()
    keys = condition_keys()
    m = {}
    for row in spec["rows"]:
        vars_, how = spec_mod.variables(spec, row), spec_mod.worst_of(spec, row)
        best, bad = None, []
        for pname, rname, cond, vals, detail in entries:
            if (pname == mc_param) != mc and row in mc_rows:
                continue
            for v in vars_:
                if v not in vals:            # a parameter that does not measure v
                    continue
                x = vals[v]
                where = condition(pname, cond, detail, keys) + ("" if v == row else f" ({v})")
                if not finite(x):
                    bad.append((x, f"{where}, {rname}"))
                    continue
                key = {"max": x, "absmax": abs(x), "min": -x}[how]
                if best is None or key > best[2]:
                    if v == "stress":
                        where += peak_where(detail.get("stress_detail"))
                    best = (abs(x) if how == "absmax" else x, where, key)
        if bad:
            m[row] = (math.nan, unjudged_text(bad))
        elif best:
            m[row] = best[:2]
    return m


def peak_where(pk):
    """The stress invariant's place as the spec check prints it: device, terminal pair (nets), time,
    the sign of V(a)-V(b) there, and the time that pair spends above the judged level (longest
    excursion, total, count), then the longest single excursion of any pair where it is another's
    (scrim/post.py: peak_detail)."""
    if not pk or not pk.get("device"):
        return ""
    pair = pk.get("pair") or {}
    terms = pair.get("terminals", [])
    out = (f" device {pk['device']} {'-'.join(terms)} "
           f"({' to '.join(pair.get('nets', []))}) at {pk['time'] * 1e9:.2f} ns")
    if pk.get("signed") is not None and len(terms) == 2:
        out += f", V({terms[0]})-V({terms[1]}) {pk['signed']:+.6g} V"
    ab, lvl = pk.get("above"), pk.get("level")
    if ab is not None and lvl is not None:
        out += (f"; above {lvl:.8g} V: longest {ab['longest'] * 1e9:.3f} ns, total {ab['total'] * 1e9:.3f} ns"
                f" ({ab['count']} excursions)")
        lon = pk.get("longest_above")
        if lon and lon["duration"] > ab["longest"]:
            lp = lon.get("pair") or {}
            out += (f"; longest of any pair {lon['duration'] * 1e9:.3f} ns ({lon['device']} "
                    f"{'-'.join(lp.get('terminals', []))} at {lon['start'] * 1e9:.2f} ns)")
    return out


HELD = "stress_held"


def held_line(entries):
    """The printed held stress (post.py's stress_held, judged by no row): the largest voltage one
    terminal pair of a device holds for post.HOLD_S over every transient, with its condition,
    device and pair; a value that is not finite is named as such. None when no run has it."""
    best = None
    for pname, rname, cond, vals, detail in entries:
        x = vals.get(HELD)
        if x is None:
            continue
        if not math.isfinite(x):
            best = (x, pname, cond, detail)
            break
        if best is None or x > best[0]:
            best = (x, pname, cond, detail)
    if best is None:
        return None
    from . import post
    x, pname, cond, detail = best
    h = (detail.get("stress_detail") or {}).get("held") or {}
    pair = h.get("pair") or {}
    return (f"stress held >= {post.HOLD_S * 1e9:g} ns (printed, not judged): worst {x:.6g} V at "
            f"{condition(pname, cond, detail)} device {h.get('device')} {'-'.join(pair.get('terminals', []))} "
            f"({' to '.join(pair.get('nets', []))})")


def missing_simulations(entries):
    return [(p, r) for p, r, _, vals, _ in entries if any(v is None for v in vals.values())]


def mc_stats(entries, spec):
    """The Monte Carlo of the cell's first MC row: n (seeds run), mean, sigma (ddof=1), worst (the
    row's worst_of: the signed value of largest magnitude for a signed row) and worst_at (its
    seed's condition), limit, pass (every seed inside the limit, judged as scrim.spec.passes
    judges the row), values (the finite ones), bad (the seeds without a finite figure, named).
    A seed whose figure is NaN, infinite or missing fails the pass and is named in worst_at (worst
    is then NaN; mean and sigma are those of the finite seeds)."""
    mc_param, mc_rows = monte_carlo()
    if not mc_rows:
        return None
    row = mc_rows[0]
    var = spec_mod.variables(spec, row)[0]
    keys = condition_keys()
    seeds = [(vals[var], condition(p, cond, detail, keys) + f", {rname}")
             for p, rname, cond, vals, detail in entries if p == mc_param and var in vals]
    if not seeds:
        return None
    good = [(x, w) for x, w in seeds if finite(x)]
    bad = [(x, w) for x, w in seeds if not finite(x)]
    a = np.array([x for x, _ in good], dtype=float)
    how = spec_mod.worst_of(spec, row)
    judged = np.abs(a) if how == "absmax" else a
    if bad:
        worst, worst_at = math.nan, unjudged_text(bad)
    else:
        i = int(np.argmin(judged) if how == "min" else np.argmax(judged))
        worst, worst_at = float(a[i]), good[i][1]
    return {"n": len(seeds), "mean": float(a.mean()) if len(a) else math.nan,
            "sigma": float(a.std(ddof=1)) if len(a) > 1 else 0.0,
            "worst": worst, "worst_at": worst_at, "limit": spec["rows"][row]["limit"],
            "pass": not bad and all(spec_mod.passes(spec, row, float(j)) for j in judged),
            "values": a.tolist(), "bad": [f"{unjudged(x)} at {w}" for x, w in bad], "row": row}


def mc_line(st, spec):
    """The Monte Carlo's line: mean, sigma and worst against the row's limit, then the worst
    seed's condition (or the first seed without a finite figure)."""
    r = spec["rows"][st["row"]]
    k, unit = (1e3, "mV") if r["unit"] == "V" else (1.0, r["unit"])
    lim = ("+-" if r.get("signed") else "") + f"{st['limit'] * k:g} {unit}"
    at = st.get("worst_at")
    return (f"Monte Carlo {st['row']} ({st['n']} fixed seeds): mean {st['mean'] * k:.4f} {unit}, "
            f"sigma {st['sigma'] * k:.4f} {unit}, worst {st['worst'] * k:.4f} {unit} against "
            f"{lim}: {'PASS' if st['pass'] else 'FAIL'}"
            + ("" if not at else f" ({at})" if st.get("bad") else f" (worst at {at})"))


def extra_lines(entries, spec):
    """The cell's informative lines (its datasheet.extra_lines), the held stress (held_line), then
    the Monte Carlo's."""
    out, ok = list(cells.current().hook("datasheet", "extra_lines", lambda e, s: [])(entries, spec)), True
    held = held_line(entries)
    if held:
        out.append(held)
    st = mc_stats(entries, spec)
    if st:
        ok &= st["pass"]
        out.append(mc_line(st, spec))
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
    """The cell's plots (its plots.py) as PNG into folder; the files written."""
    fn = cells.current().hook("plots", "plots")
    return fn(entries, st, folder) if fn else []


def fault_lines(faults):
    """faults: {key: (description, [(row, value, result)])} -> text lines."""
    out = ["Planted faults (python -m scrim.cace_run --fault KEY, on a faulty copy of the schematic in build/):"]
    for key, (desc, rows) in faults.items():
        failed = ", ".join(f"{r} {v:.4g} FAIL" for r, v, good in rows if not good) or "nothing failed"
        out.append(f"- {key}: {' '.join(desc.split())} -> {failed}")
    return out


def worst_table(entries, extra=None):
    """{row: [worst value, condition]} of a run (a Monte Carlo row as mc_<row>), for the
    comparison of two runs."""
    out = {r: [v, c] for r, (v, c) in measured(entries).items()}
    out.update({r: [v, c] for r, (v, c) in (extra or {}).items()})
    mc = measured(entries, mc=True)
    for row in monte_carlo()[1]:
        if row in mc:
            out[f"mc_{row}"] = [mc[row][0], mc[row][1]]
    return out


def write_worst(table, path, wall=None):
    Path(path).write_text(json.dumps({"rows": table, "wall_s": wall}, indent=1) + "\n")


def read_worst(path):
    """(rows, wall time in s or None) written by write_worst."""
    if not Path(path).is_file():
        raise FileNotFoundError(f"{path} missing: run the schematic datasheet first (make cace)")
    d = json.loads(Path(path).read_text())
    return d["rows"], d.get("wall_s")


def source_text(source, cell=None):
    """(title, command, what was run) of a datasheet document."""
    cell = cell or cells.current()
    ds = cell.rel(cell.datasheet)
    return {
        "schematic": ("schematic-level datasheet", "python -m scrim.cace_run --full",
                      f"{ds} on the xschem schematic"),
        "rcx": ("post-layout datasheet (extracted R+C)", "python -m scrim.cace_run --full -s rcx",
                f"a copy of {ds} ({cell.rel(cell.build / 'cace' / 'rcx')}) on the flat R+C netlist Magic "
                "extracts from the layout (scrim.extract: flatten, extresist, coupling caps above 0.01 fF; "
                "the commands of CACE's rcx source)"),
    }[source]


def document(lines, ok, entries, run_dir, wall, plot_files, doc, pending, faults=None,
             source="schematic", compare=None):
    cell = cells.current()
    text = lambda attr: cell.hook("datasheet", attr, "")
    n_sims = len(entries)
    rel = [Path(p).relative_to(Path(doc).parent) for p in plot_files]
    title, cmd, what = source_text(source, cell)
    body = [
        f"# {cell.name}: {title}",
        "",
        f"Generated by `make datasheet` ({cmd}, then scrim.summary) from the "
        f"CACE run of {what}: " + text("DOC_SCOPE"),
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
        text("DOC_INVARIANTS"),
        "",
        *(compare + [""] if compare else []),
        *(cell.hook("datasheet", "NOTES", []) or []),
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
    except runs.IncompleteRun as e:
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
