"""Where a CACE datasheet run's time goes, measured outside CACE on the decks of a finished run.

    python -m scrim.profile RUN_DIR [RUN_DIR ...] [--pvt tt/1.8/27 ss/1.62/85] [--repeat N]

For every bench of the run (the deck tb_<bench>.spice of each run folder) and each PVT point
asked (corner/vdd/temperature; a bench without a corner condition, the Monte Carlo, at its own
point, first seed), one run folder's deck is copied to build/<cell>/profile/ and re-run one
process at a time, `repeat` times (the least of each figure is kept), in variants:

- lib: a deck that only loads the library (the deck's .lib and .param lines, one resistor, op);
- parse: the whole deck with an empty .control (library, bench and DUT netlist read; no analysis);
- nowrite: the deck without its `write` and `shell` lines (every analysis, no raw file);
- sim: the deck without its `shell` line (CACE's deck less the post-processing);
- post: the deck's `shell` command (scrim/post.py) on the raw file of `sim`, and in this process
  its steps one by one (raw read, stress monitor, the cell's measurement, hold and sleep
  invariants, plot curves and .json); python start-up is the script run without arguments (its
  imports, then a usage error);
- xschem: CACE's netlisting of the run's substituted template (its command line, CACE 2.13).

Seconds are CPU seconds (user + sys) of the child processes (the post steps: of this process),
so that other load on the machine inflates them less than it would wall time. CACE's own work per
run (condition sets, substitution, the .spiceinit copy, thread hand-over) is read from the run
folder's file times: the netlisting phase of a parameter per run less the xschem time measured here,
and the collection after its last simulation per run. Simulations per datasheet are counted from
the datasheet (--datasheet, default the current cell's committed one): the product of the
enumerated conditions the bench's template uses.

Each re-run's .data line and stress detail are checked against the CACE run's own (a row whose
figures differ is marked). --try EDIT ... also runs each deck edited (EXPERIMENTS: `sections`, the
library's section from its own file, scrim.spice.section_lib; `saves`, only the vectors the
post-processing reads; `klu`, the KLU solver) and says whether the raw data and the .data line
came out identical.

Prints one markdown table per run folder, the edits tried, and the projection: CPU seconds of the
datasheet and its wall time on --cores cores if the simulations kept every core busy (--target
SOURCE=N: also at N simulations, the benches without a seed condition grown in proportion), and
that of a model of CACE 2.13's schedule (schedule()).
"""
import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import yaml

from . import cells, paths, spice

PVT = ("tt/1.8/27", "ss/1.62/85")
REPEAT = 1
CORES = 8
COLUMNS = [("lib", "library"), ("parse", "netlist parse"), ("analysis", "analysis"),
           ("write", "raw write"), ("startup", "python start-up"), ("read", "raw read"),
           ("stress", "stress monitor"), ("measure", "measurement"), ("post_rest", "post rest"),
           ("xschem", "xschem"), ("cace", "CACE"), ("total", "total")]


def _cpu_children():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def timed(cmd, cwd, env=None):
    """(CPU seconds of the child, wall seconds, CompletedProcess) of one command."""
    c0, w0 = _cpu_children(), time.perf_counter()
    p = subprocess.run(cmd, cwd=cwd, env=env, capture_output=True, text=True)
    return _cpu_children() - c0, time.perf_counter() - w0, p


def _cpu_self():
    r = resource.getrusage(resource.RUSAGE_SELF)
    return r.ru_utime + r.ru_stime


# ------------------------------------------------------------------ the run folder

def runs_of(run_dir):
    """[(parameter, run folder, deck, conditions)] of every simulation of a CACE run folder."""
    out = []
    for deck in sorted((Path(run_dir) / "parameters").rglob("tb_*.spice")):
        cond = deck.parent / "conditions.yaml"
        if cond.is_file():
            param = deck.relative_to(Path(run_dir) / "parameters").parts[0]
            out.append((param, deck.parent, deck, yaml.safe_load(cond.read_text())))
    return out


def bench_of(deck):
    return Path(deck).stem[len("tb_"):]


def source_of(cond):
    """schematic or rcx (the netlist folder of the run's DUT)."""
    parts = Path(cond["DUT_path"]).parts
    return parts[-2]


def _same(a, b):
    try:
        return abs(float(a) - float(b)) < 1e-9
    except (TypeError, ValueError):
        return str(a) == str(b)


def pick(runs, pvt):
    """{(bench, pvt label): (parameter, folder, deck, conditions)}: per bench, the first run at each
    PVT point (corner/vdd/temp); a bench without a corner condition is taken once, at its first
    run (the Monte Carlo's first seed)."""
    out = {}
    for param, folder, deck, c in runs:
        b = bench_of(deck)
        if "corner" not in c:
            label = f"{c.get('vdd', '-')} V {c.get('temperature', '-')} C" + (f" seed {c['seed']}" if "seed" in c else "")
            if not any(k[0] == b for k in out):
                out[(b, label)] = (param, folder, deck, c)
            continue
        for p in pvt:
            corner, vdd, temp = p.split("/")
            if c["corner"] == corner and _same(c["vdd"], vdd) and _same(c["temperature"], temp):
                out.setdefault((b, p), (param, folder, deck, c))
    return out


def datasheet_sims(ds_path):
    """{bench: simulations} of a CACE datasheet: the product of the enumerated conditions (the
    parameter's, else the default) that the bench's template uses."""
    ds = yaml.safe_load(Path(ds_path).read_text())
    tpl_dir = Path(ds_path).parent / ds["paths"]["root"] / ds["paths"]["templates"]
    out = {}
    for p in ds["parameters"].values():
        tool = p.get("tool")
        if not isinstance(tool, dict) or "ngspice" not in tool:
            continue
        tpl = tool["ngspice"]["template"]
        used = set(re.findall(r"CACE\\\{(\w+)\\\}", (tpl_dir / tpl).read_text()))
        n = 1
        for name in used:
            c = (p.get("conditions") or {}).get(name) or ds["default_conditions"].get(name) or {}
            n *= max(len(c.get("enumerate") or []), 1)
        b = Path(tpl).stem[len("tb_"):]
        out[b] = out.get(b, 0) + n
    return out


def cace_times(run_dir):
    """{parameter: (netlisting s/run, collection s/run)} from the run folder's file times: the
    netlisting phase (first conditions.yaml to last .spiceinit) per run, and the collection
    (last ngspice output to the simulation summary) per run."""
    out = {}
    for pdir in sorted((Path(run_dir) / "parameters").iterdir()):
        conds = sorted(pdir.rglob("conditions.yaml"))
        if not conds:
            continue
        folders = [c.parent for c in conds]
        inits = [f / ".spiceinit" for f in folders if (f / ".spiceinit").is_file()]
        outs = [f / "ngspice_stdout.out" for f in folders if (f / "ngspice_stdout.out").is_file()]
        summ = pdir / "simulation_summary.csv"
        gen = (max(p.stat().st_mtime for p in inits) - min(p.stat().st_mtime for p in conds)) / len(conds) if inits else None
        col = ((summ.stat().st_mtime - max(p.stat().st_mtime for p in outs)) / len(conds)
               if summ.is_file() and outs else None)
        out[pdir.name] = (gen, col)
    return out


def cace_wall(run_dir):
    """CACE's own wall time of the run (its flow.log), seconds, or None."""
    log = Path(run_dir) / "flow.log"
    m = re.search(r"evaluations in (\d+):(\d+):(\d+)", log.read_text()) if log.is_file() else None
    return int(m[1]) * 3600 + int(m[2]) * 60 + int(m[3]) if m else None


# ------------------------------------------------------------------ deck variants

CONTROL_RE = re.compile(r"^\.control\s*$.*?^\.endc\s*$", re.M | re.S | re.I)


def lib_deck(deck):
    """Only the library: the deck's .lib and .param lines, one resistor and an op."""
    keep = [ln for ln in deck.splitlines() if re.match(r"\s*\.(lib|param)\s", ln, re.I)]
    return ("* library only (scrim.profile)\n" + "\n".join(keep) +
            "\nVprofile a 0 1\nRprofile a 0 1k\n.control\nset num_threads=1\nop\n.endc\n.end\n")


def parse_deck(deck):
    """The whole deck with an empty .control: library, bench and DUT read, no analysis."""
    return CONTROL_RE.sub(".control\nset num_threads=1\n.endc", deck, count=1)


def without(deck, *commands):
    """The deck without its .control lines that start with one of `commands`."""
    return "\n".join(ln for ln in deck.splitlines()
                     if not re.match(r"\s*(%s)\b" % "|".join(commands), ln)) + "\n"


def shell_line(deck):
    m = re.search(r"^\s*shell\s+(.*)$", deck, re.M)
    return m[1].split() if m else None


def xschem_cmd(folder, deck_name, templates):
    """CACE 2.13's netlisting command of a run (parameter_ngspice.py), output into folder."""
    sym = next(Path(folder).glob("*.sym"), None)
    tcl = " ; ".join([f"append XSCHEM_LIBRARY_PATH :{sym}", f"append XSCHEM_LIBRARY_PATH :{templates}"])
    rc = Path(os.environ["PDK_ROOT"]) / os.environ["PDK"] / "libs.tech" / "xschem" / "xschemrc"
    return ["xschem", "-n", "-s", "-r", "-x", "-q", "--tcl", tcl, "--rcfile", str(rc), "-o", str(folder),
            "-N", deck_name, str(Path(folder) / (Path(deck_name).stem + ".sch"))]


# ------------------------------------------------------------------ experiments: deck edits

def sections_deck(deck):
    """Every `.lib FILE SECTION` line of the deck loading a one-section file of FILE instead
    (scrim.spice.section_lib: generated from FILE's own lines, include paths absolute)."""
    return re.sub(r"^(\s*\.lib\s+)(\S+)(\s+)(\S+)\s*$",
                  lambda m: f"{m[1]}{spice.section_lib(m[4], m[2])}{m[3]}{m[4]}", deck, flags=re.M | re.I)


def klu_deck(deck):
    """The deck with ngspice's KLU sparse solver in place of its default Sparse 1.3 (the same
    tolerances; another pivot order, so the last digits may move)."""
    return re.sub(r"^\.control\s*$", ".option klu\n.control", deck, count=1, flags=re.M | re.I)


def raw_names(path):
    """Vector names of an ngspice raw file's header, as written (v(x1.gb), i(vdd))."""
    with open(path, "rb") as f:
        head = b""
        while b"Binary:" not in head:
            chunk = f.read(1 << 16)
            if not chunk:
                break
            head += chunk
    lines = head[:head.index(b"Binary:")].decode("latin-1").splitlines()
    i = lines.index("Variables:")
    return [ln.split()[1] for ln in lines[i + 1:] if len(ln.split()) >= 3]


def saves_deck(deck, scratch):
    """The deck saving only what the post-processing reads (a `save` line before the analyses):
    every vector of the bench's own nets and sources, and of the DUT's nets that a device of the
    DUT netlist touches (scrim.post.dut_devices); the DUT's other nodes (parasitic networks) and
    the devices' internal nodes are left out. Read from the baseline's raw file."""
    from . import post
    raw = Path(scratch) / "tran.raw"
    dut = re.search(r"^\s*\.include\s+(\S+)", deck, re.M)[1]
    if not raw.is_file() or re.search(r"^\s*(ac|noise|op|dc|pz|sens|tf)\b", deck, re.M):
        return None          # only a deck whose one analysis is the transient (a save list also cuts .noise)
    pins, devs = post.dut_devices(dut)
    inner = {f"x1.{n}" for nets in devs.values() for n in nets if n not in pins}
    keep = [n for n in raw_names(raw)[1:] if "#" not in n and
            (not n.lower().startswith("v(x1.") or n.lower()[2:-1] in inner)]
    return re.sub(r"^(\s*set\s+num_threads\s*=\s*1\s*)$", lambda m: m[1] + "\nsave " + " ".join(keep),
                  deck, count=1, flags=re.M)


def both_deck(deck, scratch):
    """sections_deck and saves_deck together."""
    d = saves_deck(deck, scratch)
    return None if d is None else sections_deck(d)


EXPERIMENTS = {"sections": sections_deck, "klu": klu_deck, "saves": saves_deck, "sections+saves": both_deck}


def raw_data(path):
    """(variable lines, data bytes) of an ngspice raw file: what a figure can depend on (the
    header's date and title left out)."""
    data = Path(path).read_bytes()
    k = data.index(b"Binary:\n")
    head = data[:k].decode("latin-1")
    return head[head.index("Variables:"):], data[k:]


def same_vectors(raw, base):
    """Whether every vector of raw file `raw` holds, to the bit, what the same-named vector of
    `base` holds (the same time points): the whole data block when both name the same vectors."""
    a, b = raw_data(raw), raw_data(base)
    if a[0] == b[0]:
        return a[1] == b[1]
    from . import post
    wa, wb = post.read_raw(raw), post.read_raw(base)
    return all(k in wb and wa[k].shape == wb[k].shape and bool((wa[k] == wb[k]).all()) for k in wa)


def detail(folder):
    """The figures and the stress monitor's per-device detail of a run folder's .data.json (the
    plot curves left out), or None."""
    f = sorted(p for p in Path(folder).glob("tb_*_*.data.json"))
    if not f:
        return None
    d = json.loads(f[0].read_text())
    return {k: d.get(k) for k in ("values", "stress_detail")}


def common(a, b):
    """a and b agree wherever both have a value: mappings on their shared keys (a later
    post-processing may add figures), anything else equal."""
    if isinstance(a, dict) and isinstance(b, dict):
        return all(common(a[k], b[k]) for k in a.keys() & b.keys())
    return a == b


def same_figures(new, old):
    """The .data line `new` begins with the columns of `old`, as printed (invariants added after
    the run's keep their place at the end)."""
    if new is None or old is None:
        return new == old
    return new.split()[:len(old.split())] == old.split()


def data_file(folder):
    """Text of the .data file CACE reads in a run folder (or None)."""
    f = sorted(p for p in Path(folder).glob("tb_*_*.data"))
    return f[0].read_text() if f else None


# ------------------------------------------------------------------ one simulation

def post_steps(argv):
    """CPU seconds of scrim/post.py's steps run in this process on the same arguments: {read
    (the raw file), stress (the stress monitor), measure (the cell's figures), rest (hold and
    sleep invariants, plot curves as json)}. The raw file is kept."""
    from . import post
    bench, raw, dut, out = argv[:4]
    conds = dict(a.split("=", 1) for a in argv[4:])
    cell = post.cell_of(dut, conds.pop("cell", None))
    measure = cell.module("measure")
    c = {k: float(v) for k, v in conds.items()}
    t = {}
    t0 = _cpu_self()
    w = post.read_raw(raw)
    t["read"] = _cpu_self() - t0
    t0 = _cpu_self()
    if hasattr(post, "stress_level"):      # the monitor with the stress limit (stress_peak)
        post.stress_monitor(w, dut, post.stress_level(cell))
    else:
        post.stress_monitor(w, dut)
    t["stress"] = _cpu_self() - t0
    t0 = _cpu_self()
    measure.measure(bench, w, c, Path(out).parent)
    t["measure"] = _cpu_self() - t0
    t0 = _cpu_self()
    track, sleep = cell.nets("track"), cell.nets("sleep")
    post.hold_invariant(w, c["vdd"], cell.nets("hold"), track, sleep)
    post.sleep_invariant(w, c["vdd"], post.supply_sources(cell), track, sleep)
    json.dumps({"waves": post.waves_for_plot(w, cell.pins_of("signal") + cell.pins_of("clock"))})
    t["rest"] = _cpu_self() - t0
    return t


def profile_one(folder, deck_path, cond, scratch, templates, repeat=REPEAT, experiments=None):
    """{column: CPU seconds} of one simulation, each figure the least of `repeat` runs."""
    scratch = Path(scratch)
    shutil.rmtree(scratch, ignore_errors=True)
    scratch.mkdir(parents=True)
    for f in (".spiceinit", *[p.name for p in Path(folder).glob("*.sym")], Path(deck_path).stem + ".sch"):
        if (Path(folder) / f).is_file():
            shutil.copy(Path(folder) / f, scratch / f)
    deck = Path(deck_path).read_text().replace(str(cond["simpath"]), str(scratch))
    shell = shell_line(deck)
    variants = {"lib": lib_deck(deck), "parse": parse_deck(deck),
                "nowrite": without(deck, "write", "shell"), "sim": without(deck, "shell")}
    best = {}

    def keep(k, v):
        best[k] = min(best.get(k, v), v)

    env = {**os.environ, "SCRIM_KEEP_RAW": "1"}
    for _ in range(repeat):
        for name, text in variants.items():
            (scratch / f"{name}.spice").write_text(text)
            cpu, wall, p = timed(["ngspice", "--batch", f"{name}.spice"], scratch)
            (scratch / f"{name}.log").write_text(p.stdout + p.stderr)
            if name in ("sim", "nowrite") and p.returncode != 0:
                raise RuntimeError(f"ngspice failed on {scratch / name}.spice (exit {p.returncode})")
            keep(name, cpu)
        if shell:
            cpu, _, p = timed(shell, scratch, env)
            if p.returncode != 0:
                raise RuntimeError(f"post-processing failed in {scratch}: {p.stderr.strip()[-400:]}")
            keep("post", cpu)
            cpu, _, _ = timed(shell[:2], scratch)      # the script with no arguments: its imports, then a usage error
            keep("startup", cpu)
            for k, v in post_steps(shell[2:]).items():
                keep(k, v)
        xs = xschem_cmd(scratch / "xschem", Path(deck_path).name, templates)
        (scratch / "xschem").mkdir(exist_ok=True)
        for f in scratch.glob("*.sym"):
            shutil.copy(f, scratch / "xschem" / f.name)
        shutil.copy(scratch / (Path(deck_path).stem + ".sch"), scratch / "xschem")
        cpu, _, p = timed(xs, scratch / "xschem")
        keep("xschem", cpu)
    same = same_figures(data_file(scratch), data_file(folder)) and common(detail(scratch), detail(folder))
    exp = {}
    for name, edit in (experiments or {}).items():
        sub = scratch / name
        sub.mkdir()
        shutil.copy(scratch / ".spiceinit", sub / ".spiceinit")
        text = (edit(without(deck, "shell"), scratch) if edit in (saves_deck, both_deck)
                else edit(without(deck, "shell")))
        if text is None:
            continue
        (sub / "sim.spice").write_text(text.replace(str(scratch), str(sub)))
        cpus = []
        for _ in range(repeat):
            cpu, _, p = timed(["ngspice", "--batch", "sim.spice"], sub)
            (sub / "sim.log").write_text(p.stdout + p.stderr)
            if p.returncode != 0:
                break
            cpus.append(cpu)
        if len(cpus) < repeat:
            exp[name] = {"before": best["sim"], "after": None, "raw_identical": None, "data_identical": False,
                         "data": f"ngspice failed (exit {p.returncode})"}
            continue
        raw_same = None
        if shell:
            raw_same = same_vectors(sub / "tran.raw", scratch / "tran.raw")
            cmd = [a.replace(str(scratch), str(sub)) for a in shell]
            _, _, p = timed(cmd, sub, {**os.environ, "SCRIM_KEEP_RAW": ""})
        exp[name] = {"before": best["sim"], "after": min(cpus), "raw_identical": raw_same,
                     "data_identical": data_file(sub) == data_file(scratch), "data": data_file(sub)}
    if shell:
        (scratch / "tran.raw").unlink(missing_ok=True)
    row = {"same_as_run": same, "data": data_file(scratch), "experiments": exp,
           "lib": best["lib"], "parse": best["parse"] - best["lib"], "analysis": best["nowrite"] - best["parse"],
           "write": best["sim"] - best["nowrite"], "xschem": best["xschem"], "ngspice": best["sim"]}
    if shell:
        row.update(startup=best["startup"], read=best["read"], stress=best["stress"], measure=best["measure"],
                   post_rest=best["post"] - best["startup"] - best["read"] - best["stress"] - best["measure"],
                   post=best["post"])
    return row


# ------------------------------------------------------------------ the table

def profile_run(run_dir, pvt=PVT, repeat=REPEAT, datasheet=None, cell=None, progress=None, only=None,
                experiments=None):
    """{"source", "rows": [{bench, pvt, sims, columns...}], "cace_wall", "runs"} of one run folder."""
    cell = cell or cells.current()
    runs = runs_of(run_dir)
    if not runs:
        raise cells.CellError(f"no simulation decks under {run_dir}/parameters")
    source = source_of(runs[0][3])
    sims = datasheet_sims(datasheet or cell.datasheet)
    counted = {}
    for _, _, deck, _ in runs:
        counted[bench_of(deck)] = counted.get(bench_of(deck), 0) + 1
    ct = cace_times(run_dir)
    ds = yaml.safe_load(Path(datasheet or cell.datasheet).read_text())
    templates = (Path(datasheet or cell.datasheet).parent / ds["paths"]["root"] / ds["paths"]["templates"]).resolve()
    rows = []
    picked = pick(runs, pvt)
    for (bench, label), (param, folder, deck, cond) in sorted(picked.items(), key=lambda kv: kv[0]):
        if only and bench not in only:
            continue
        if progress:
            progress(f"{source} {bench} {label}")
        scratch = cell.build / "profile" / f"{source}_{Path(run_dir).name}" / f"{bench}_{label.replace('/', '_').replace(' ', '_')}"
        r = profile_one(folder, deck, cond, scratch, templates, repeat, experiments)
        gen, col = ct.get(param, (None, None))
        r["cace"] = max((gen or 0.0) - r["xschem"], 0.0) + (col or 0.0)
        r["total"] = r["ngspice"] + r.get("post", 0.0) + r["xschem"] + r["cace"]
        rows.append({"bench": bench, "pvt": label, "sims": sims.get(bench, counted[bench]), "seeded": "seed" in cond,
                     **r})
    return {"source": source, "run": str(run_dir), "rows": rows, "cace_wall": cace_wall(run_dir),
            "runs": len(runs), "order": list(sims)}


def _f(v):
    return "" if v is None else f"{v:.2f}"


def table(prof):
    """Markdown table of one profiled run."""
    head = ["bench", "PVT", "sims"] + [c[1] for c in COLUMNS]
    lines = [f"**{prof['source']}** ({prof['run']}; {prof['runs']} simulations in that run"
             + (f", CACE wall {prof['cace_wall']} s" if prof["cace_wall"] else "") + "); CPU seconds per simulation",
             "", "| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for r in prof["rows"]:
        lines.append("| " + " | ".join([r["bench"], r["pvt"] + ("" if r.get("same_as_run", True) else " (*)"),
                                        str(r["sims"])] + [_f(r.get(k)) for k, _ in COLUMNS]) + " |")
    if not all(r.get("same_as_run", True) for r in prof["rows"]):
        lines.append("\n(*) the re-run's .data line differs from the CACE run's (the DUT netlist changed since?)")
    return "\n".join(lines)


def per_bench(prof, edits=()):
    """{bench: (simulations, mean CPU s/sim over the PVT points measured, {column: mean}, seeded)};
    with `edits` (names of deck edits tried), each simulation's total less what those edits saved
    (the ngspice time of the deck with every edit: saved seconds added up edit by edit)."""
    out = {}
    for r in prof["rows"]:
        out.setdefault(r["bench"], []).append(r)
    res = {}
    for b, rs in out.items():
        mean = {k: sum(r.get(k) or 0.0 for r in rs) / len(rs) for k, _ in COLUMNS}
        saved = sum(sum(e["before"] - e["after"] for n, e in r.get("experiments", {}).items()
                        if n in edits and e["data_identical"] and e["after"] is not None)
                    for r in rs) / len(rs)
        mean["total"] -= saved
        res[b] = (rs[0]["sims"], mean["total"], mean, rs[0].get("seeded", False))
    return res


def projection(prof, cores=CORES, target=None, edits=()):
    """(CPU s of the datasheet, {column: CPU s}, wall s on `cores` if every core stayed busy, sims);
    target: the datasheet's simulations if the benches without a seed condition (PVT benches)
    grew in proportion to reach it (more corners; the Monte Carlo stays)."""
    pb = per_bench(prof, edits)
    n_all = sum(v[0] for v in pb.values())
    n_seed = sum(v[0] for v in pb.values() if v[3])
    scale = 1.0 if target is None else (target - n_seed) / (n_all - n_seed)
    cols = {k: 0.0 for k, _ in COLUMNS}
    sims = 0.0
    for b, (n, _, mean, seeded) in pb.items():
        f = 1.0 if seeded else scale
        sims += n * f
        for k in cols:
            cols[k] += n * f * mean[k]
    return cols["total"], cols, cols["total"] / cores, round(sims)


def experiments_table(prof):
    """Markdown table of the deck edits tried: CPU s of the deck without post-processing before and
    after, and whether the raw file's data and the .data line CACE reads are identical."""
    rows = [(r, n, e) for r in prof["rows"] for n, e in r.get("experiments", {}).items()]
    if not rows:
        return ""
    yn = {True: "identical", False: "DIFFERENT", None: "-"}
    lines = ["", f"Deck edits on **{prof['source']}** (CPU s of ngspice per simulation):", "",
             "| edit | bench | PVT | before | after | saved | raw data | .data | .data line |", "|---" * 9 + "|"]
    for r, n, e in rows:
        after, saved = ("-", "-") if e["after"] is None else (f"{e['after']:.2f}", f"{e['before'] - e['after']:.2f}")
        lines.append(f"| {n} | {r['bench']} | {r['pvt']} | {e['before']:.2f} | {after} | {saved} | "
                     f"{yn[e['raw_identical']]} | {yn[e['data_identical']]} | `{(e['data'] or '').strip()}` |")
    return "\n".join(lines)


# ------------------------------------------------------------------ CACE's schedule

PARALLEL_PARAMETERS = 4     # CACE 2.13's default --parallel-parameters
SCHEDULE_SEEDS = 5          # runs of the scheduling model (which waiting job wins a freed slot)


def schedule(params, cores=CORES, parallel=PARALLEL_PARAMETERS, netlist_s=0.15, pool=8, seed=1):
    """Wall seconds of CACE 2.13's schedule of `params` [(name, simulations, s/simulation)], in
    the datasheet's order: at most `parallel` parameters at once, each netlisting its runs one
    after another (netlist_s each, no core counted) and then handing them to a pool of `pool`
    threads that wait on the -j semaphore (`cores`); a freed slot goes to one waiting thread
    (the semaphore's notify_all: any of them; drawn with a fixed seed)."""
    import heapq
    import random
    rng = random.Random(seed)
    queue = list(params)
    active = {}             # name: [jobs left to start, running, s/sim]
    events = []             # (time, kind, name)
    now, free = 0.0, cores

    def start_params():
        while queue and len(active) < parallel:
            name, n, t = queue.pop(0)
            active[name] = [n, 0, t, False]
            heapq.heappush(events, (now + n * netlist_s, 1, name))

    start_params()
    while events:
        now, kind, name = heapq.heappop(events)
        if kind == 1:
            active[name][3] = True          # netlisted: its jobs wait on the semaphore
        else:
            free += 1
            active[name][1] -= 1
            if active[name][0] == 0 and active[name][1] == 0:
                del active[name]
                start_params()
        while free:
            waiting = [(k, min(a[0], pool - a[1])) for k, a in active.items() if a[3] and a[0] and a[1] < pool]
            if not waiting:
                break
            k = rng.choices([w[0] for w in waiting], weights=[w[1] for w in waiting])[0]
            active[k][0] -= 1
            active[k][1] += 1
            free -= 1
            heapq.heappush(events, (now + active[k][2], 2, k))
    return now


def schedule_table(prof, cores=CORES, scale=1.0, orders=None, edits=()):
    """Lines: the modelled wall time of the datasheet under CACE's schedule, as the datasheet
    orders its parameters and with --parallel-parameters raised and the longest first."""
    pb = per_bench(prof, edits)
    params = [(b, round(n * (1.0 if seeded else scale)), mean) for b, (n, mean, _, seeded) in pb.items()]
    order = orders or [b for b in prof.get("order", [])] or [p[0] for p in params]
    by = {p[0]: p for p in params}
    as_is = [by[b] for b in order if b in by]
    longest = sorted(params, key=lambda p: -p[1] * p[2])
    out = []
    for label, ps, par in (("datasheet order, --parallel-parameters 4", as_is, 4),
                           (f"longest first, --parallel-parameters {len(params)}", longest, len(params))):
        walls = [schedule(ps, cores, par, seed=s) for s in range(1, SCHEDULE_SEEDS + 1)]
        out.append((label, sum(walls) / len(walls), max(walls)))
    return out


def identical_edits(prof):
    """The deck edits whose .data came out identical on every row they were tried on."""
    res = {}
    for r in prof["rows"]:
        for n, e in r.get("experiments", {}).items():
            res[n] = res.get(n, True) and bool(e["data_identical"])
    return tuple(sorted(n for n, ok in res.items() if ok))


def summary(profs, cores=CORES, targets=None):
    """Projection lines: per run, the datasheet's CPU seconds by column and its wall time on
    `cores` (CPU / cores), as measured, with each deck edit tried, and with all of them; and at
    targets {source: simulations} (more corners) the same."""
    lines = ["", f"Projection (mean of the PVT points measured x simulations of the datasheet; wall = CPU / {cores} "
                 "cores, every core busy):", ""]
    head = ["run", "edits", "sims"] + [c[1] for c in COLUMNS] + [f"wall on {cores}"]
    lines += ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for p in profs:
        tried = list(identical_edits(p))
        sets = [()] + [(n,) for n in tried]      # a combination is an edit of its own (sections+saves)
        for target in [None] + ([targets[p["source"]]] if targets and p["source"] in targets else []):
            for ed in sets:
                cpu, cols, wall, n = projection(p, cores, target, ed)
                lines.append("| " + " | ".join([p["source"], "+".join(ed) or "none", str(n)]
                                               + [f"{cols[k]:.0f}" for k, _ in COLUMNS[:-1]]
                                               + [f"{cpu:.0f}", f"{wall:.0f} s"]) + " |")
    lines.append("\n(deck edits: only those whose .data came out identical; their saving is taken off the "
                 "total, the columns stay as measured)")
    lines += ["", f"CACE 2.13's schedule on {cores} cores (scrim.profile.schedule, mean and worst of "
                  f"{SCHEDULE_SEEDS} draws of which waiting job gets a freed slot):", "",
              "| run | edits | sims | schedule | wall (mean) | wall (worst) |", "|---|---|---|---|---|---|"]
    for p in profs:
        tried = identical_edits(p)
        for target in [None] + ([targets[p["source"]]] if targets and p["source"] in targets else []):
            for ed in [()] + [(n,) for n in tried]:
                n = projection(p, cores, target, ed)[3]
                scale = 1.0 if target is None else _scale(p, target)
                for label, mean, worst in schedule_table(p, cores, scale, edits=ed):
                    lines.append(f"| {p['source']} | {'+'.join(ed) or 'none'} | {n} | {label} | {mean:.0f} s | {worst:.0f} s |")
    return "\n".join(lines)


def _scale(prof, target):
    pb = per_bench(prof)
    n_all = sum(v[0] for v in pb.values())
    n_seed = sum(v[0] for v in pb.values() if v[3])
    return (target - n_seed) / (n_all - n_seed)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run_dirs", nargs="+", metavar="RUN_DIR")
    ap.add_argument("--pvt", nargs="+", default=list(PVT), help="corner/vdd/temperature points (default: %(default)s)")
    ap.add_argument("--repeat", type=int, default=REPEAT, help="runs of each variant; the least is kept")
    ap.add_argument("--cores", type=int, default=CORES)
    ap.add_argument("--datasheet", help="the CACE datasheet the simulations are counted from (default: the cell's)")
    ap.add_argument("--json", help="also write the figures to this file")
    ap.add_argument("--bench", nargs="+", help="only these benches")
    ap.add_argument("--try", dest="tries", nargs="+", choices=sorted(EXPERIMENTS), default=[],
                    help="deck edits to time against each deck, with the raw data and .data compared")
    ap.add_argument("--target", nargs="+", default=[], metavar="SOURCE=SIMS",
                    help="also project a datasheet of SIMS simulations for that source (rcx=1300)")
    ap.add_argument("--cell")
    a = ap.parse_args(argv)
    try:
        cell = cells.use(a.cell) if a.cell else cells.current()
        profs = [profile_run(Path(d), a.pvt, a.repeat, a.datasheet, cell,
                             progress=lambda s: print(f"scrim.profile: {s}", file=sys.stderr, flush=True), only=a.bench,
                             experiments={k: EXPERIMENTS[k] for k in a.tries})
                 for d in a.run_dirs]
    except (cells.CellError, RuntimeError) as e:
        print(f"scrim.profile: {e}", file=sys.stderr)
        return 2
    print("\n\n".join(table(p) + experiments_table(p) for p in profs) + "\n" + summary(profs, a.cores, {k: int(v) for k, v in (t.split("=") for t in a.target)}))
    if a.json:
        Path(a.json).write_text(json.dumps(profs, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
