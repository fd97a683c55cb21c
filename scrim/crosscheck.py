"""An independent cross-check of every datasheet figure, for any cell.

The datasheet's figures come from one code path (the CACE bench templates of scrim.benches and
the measurements of scrim/post.py with the cell's measure.py). A second opinion measures the same
figures again with decks and measurement code of its own: the cell's `crosscheck.py` writes
plain ngspice decks (own stimulus, own .meas or numpy measurement) and shares with the datasheet
only the kit's library lines (Point.lib_lines) and the DUT netlist.

The cell's contract (cells/<cell>/crosscheck.py):
- FIGURES = {name: Figure}: every figure the cross-check compares (a datasheet row may have
  several: settling on the step up and on the step down, pedestal at each input level).
- measure(deck, point, dut, workdir) -> {figure name: value}: run the independent deck group
  `deck` (Figure.deck) at `point` on the DUT netlist `dut` (a flat .subckt of the cell) in its
  own folder `workdir`, with `set num_threads=1`, and return every figure of that deck (a figure
  it cannot measure is absent; a key "<figure>.where" may carry a text such as the device and
  terminal pair of a stress figure).
- PLANT = {"factor2": figures, "swap": (figure_a, figure_b), "sign": figures,
  "best_for_worst": figures}: the figures the planted datasheet errors act on (plant()); for
  every kind but swap a name or a tuple of names, each planted on a copy of its own (a datasheet
  reporting its best point as its worst is planted on a max, a min and an absmax figure).

A figure's datasheet read is the value the datasheet judges (the bench's judged variable: the
worst step, the worst level with its sign), so that a datasheet judging the wrong step or level
disagrees with the independent worst; per-step and per-level figures may stand beside it.

The tolerance guard: at every point a figure is compared, its tolerance must be under half the
datasheet's figure there (|x| - tol > |x| / 2), so that a factor of 2 in either direction fails;
a row where it is not fails whatever the two values. A figure too small to resolve at the typical
point is not compared there (Figure.not_compared, with the reason; the report says so), nor in
the short form one that the short datasheet does not hold (the 30-seed Monte Carlo).

Layout figures (CACE's magic_area: a parameter folder holding magic_stdout.out and no
simulations) are read into records at the typical point (they have no PVT point); the short
form, whose run holds none, takes the newest area run of the flow (scrim.cace_run.area).

Where it runs (per figure): tt/1.8 V/27 C with nominal capacitors and the nominal extraction; the
datasheet's reported worst point of the figure (its full condition: FET corner, capacitor corner,
RC style, vdd, temperature, input); and a scan of its own at the worst point's vdd and
temperature (every FET corner at nominal capacitors and extraction, and the capacitor/RC corner
pairs at the worst point's FET corner), and the typical point. At the first two the figures must agree within the
figure's tolerance; over the scan, the independent worst must not be worse than the datasheet's
reported worst by more than the tolerance (a datasheet that reports its best point as its worst
is caught).

A figure carries its input in its name (pedestal at one input level, settling on one step), so
the points the independent side runs at are PVT points only (Point.pvt(): no extra conditions);
the reported worst keeps its full condition for the report. A Monte Carlo figure (fet "mc":
Point.section mc or mc_<cap>) is read over several records by Figure.aggregate (mean or sigma
over the seeds); the cell usually gives it scan=False.

Planted datasheet errors (plant(), on a deep copy of the records, the figures' reads wrapped):
factor2 (one figure's every value doubled), swap (two figures' reads exchanged), sign (one
figure's values negated: for a max or min figure this also makes its reported worst the best),
best_for_worst (one figure's reported worst is its best point). Each must fail the cross-check
with the independent figures already measured (needed_points() collects the points of the real
and every planted copy before anything is simulated), and the unplanted copy must pass.

    python -m scrim.crosscheck [-j N] [--short] [--cell NAME]

Writes cells/<cell>/docs/crosscheck.md (--short: build/<cell>/crosscheck/crosscheck_short.md,
against the short extracted datasheet, no scan). Exit 0 only when every row passes and every
planted error is caught; 1 otherwise; 2 with one line when there is no datasheet run or the cell
has no crosscheck.py.
"""
import argparse
import concurrent.futures
import copy
import dataclasses
import math
import re
import shutil
import sys
import time
import traceback
from dataclasses import dataclass, field
from pathlib import Path

from . import cells, env, paths

SENSES = ("max", "min", "absmax")
PLANT_KINDS = ("factor2", "swap", "sign", "best_for_worst")
FET_CORNERS = ("tt", "ss", "ff", "sf", "fs")     # the scan's FET corners when the spec names none
NOMINAL_CAP, NOMINAL_RC = "cap_nom", "nom"
MC_FET = "mc"
TYPICAL_FET = "tt"       # the typical point; a layout figure (no PVT point) is held there
# conditions.yaml keys that are CACE's own bookkeeping or the PVT point itself, never an input
RESERVED = frozenset(("DUT_path", "N", "filename", "root", "simpath", "jobs", "random"))
PVT_KEYS = frozenset(("corner", "vdd", "temperature"))
ERROR = "_error"          # key of a deck run's failure text in measure()'s result


@dataclass(frozen=True)
class Figure:
    """One compared figure.

    row: the spec row it belongs to (None: a figure with no row, such as Ron, that informs one).
    deck: the independent deck group that measures it (figures of one deck share a simulation).
    read: callable(Record) -> float or None, the datasheet's figure in one CACE result (None when
        the record does not hold it).
    sense: "max" (larger is worse), "min" (smaller is worse) or "absmax" (larger magnitude is
        worse, the sign kept and compared).
    tol_abs, tol_rel: the tolerance, tol_abs + tol_rel * |datasheet figure|, in the figure's unit.
    why: the tolerance's reason (solver tolerance, sampling instant, integration band ...).
    unit: the unit the figure is in (SI: V, A, W, ohm, dB, V/V, 1).
    scan: whether the scan over FET and capacitor/RC corners applies.
    aggregate: callable([Record]) -> float or None for a figure over several records (the Monte
        Carlo's mean or sigma over its seeds): the datasheet figure at a point is aggregate(every
        record at that PVT point) instead of the worst of read() (it picks its own records).
    reports_best: planted only (plant "best_for_worst"): the datasheet reports the figure's best
        point as its worst.
    scan_short: scan in the short form too (check() sets it on the best_for_worst figures, so
        that the short form still shows a reported best point caught).
    not_compared: ((where, reason), ...), where "tt" (the figure is too small at the typical
        point for any tolerance under half of it: not compared there) or "short" (the short
        datasheet does not hold it: compared in the full form only); the report states each.
    """
    row: str
    deck: str
    read: object
    sense: str
    tol_abs: float
    tol_rel: float
    why: str
    unit: str
    scan: bool = True
    aggregate: object = None
    reports_best: bool = False
    scan_short: bool = False
    not_compared: tuple = ()

    def tolerance(self, datasheet):
        return self.tol_abs + self.tol_rel * abs(datasheet)

    def resolves(self, datasheet):
        """The guard: the tolerance at this datasheet figure is under half of it (|x| - tol >
        |x| / 2), so that half or twice the figure falls outside it."""
        return self.tolerance(datasheet) < abs(datasheet) / 2

    def unresolved(self, where):
        """The reason the figure is not compared at `where` ("tt" or "short"), or None."""
        return dict(self.not_compared).get(where)


@dataclass(frozen=True)
class Point:
    """A simulation point in full: FET corner, capacitor corner, extraction RC style, vdd,
    temperature and the extra conditions of the datasheet's parameter (input, step ...)."""
    fet: str
    cap: str = "cap_nom"
    rc: str = "nom"
    vdd: float = 1.8
    temp: float = 27.0
    cond: tuple = ()            # ((name, value), ...) sorted

    @property
    def section(self):
        """The library section: the kit's own for nominal capacitors, else the flow's corner
        library's <fet>_<cap>; `mc` FET corner: the Monte Carlo section (mc, or mc_<cap>)."""
        if self.cap == "cap_nom":
            return self.fet
        return f"{self.fet}_{self.cap}"

    def lib_lines(self):
        """The `.lib` line a deck loads the models with (the one-section files of
        scrim.benches.libraries, written before any run)."""
        folder = "combined" if self.cap == "cap_nom" else "corners"
        return f".lib {paths.ROOT / 'build' / 'lib' / folder / (self.section + '.lib.spice')} {self.section}\n"

    def label(self):
        extra = " ".join(f"{k}={v:g}" if isinstance(v, float) else f"{k}={v}" for k, v in self.cond)
        return (f"{self.fet} {self.cap} rc={self.rc} {self.vdd:g} V {self.temp:g} C" + (f" {extra}" if extra else ""))

    def pvt(self):
        """The same point without its extra conditions: where the independent side runs."""
        return dataclasses.replace(self, cond=())

    def key(self):
        """A sort key (deterministic order of runs and tables)."""
        return (self.fet, self.cap, self.rc, self.vdd, self.temp, tuple((k, str(v)) for k, v in self.cond))

    def slug(self):
        """A folder name for the point."""
        text = f"{self.fet}_{self.cap}_{self.rc}_{self.vdd:g}v_{self.temp:g}c" + "".join(
            f"_{k}{v:g}" if isinstance(v, float) else f"_{k}{v}" for k, v in self.cond)
        return text.replace("-", "m").replace(".", "p").replace("/", "_").replace(" ", "_")


@dataclass
class Record:
    """One CACE result of the datasheet: its parameter, its full point and what it measured
    (vals: the .data variables; detail: the .data.json scrim/post.py wrote beside it)."""
    param: str
    point: Point
    vals: dict
    detail: dict = field(default_factory=dict)
    run: str = ""


# ---------------------------------------------------------------- the datasheet's side
def _value(text):
    """A condition's value: a number when it reads as one (conditions.yaml holds strings)."""
    if isinstance(text, bool):
        return text
    try:
        return float(text)
    except (TypeError, ValueError):
        return str(text)


def _base_param(pname, bases):
    """The datasheet parameter a CACE parameter folder belongs to: the short forms split one
    parameter into one per PVT point (settling_ss, droop_ff_85c, ..._1p98v_m20c)."""
    hits = [b for b in bases if pname == b or pname.startswith(b + "_")]
    return max(hits, key=len) if hits else pname


def datasheet_runs(cell, short=False):
    """[(pair name, run folder, RC style)] of the datasheet's finished extracted runs: the
    nominal one (runs/rcx, or runs/short_rcx), every corner pair's newest and (full form) the
    Monte Carlo at a pair. EnvError when the nominal run is missing, naming the command."""
    from . import cace_run, pairs, runs, spec as spec_mod
    s = spec_mod.load(cell.spec)
    known = pairs.pairs(s)
    variant = "short_rcx" if short else "rcx"
    nominal = runs.latest_complete(cace_run.out_dir(cell) / "runs" / variant)
    if nominal is None:
        how = ("python -m scrim.cace_run -s rcx" if short
               else f"make cace-extracted CELL={cell.name} (python -m scrim.cace_run --full -s rcx)")
        raise env.EnvError(f"cell {cell.name}: no finished extracted datasheet run in "
                           f"{cell.rel(cace_run.out_dir(cell) / 'runs' / variant)}: make one with {how}")
    nominal_name = next((n for n, p in known.items() if pairs.is_nominal(p)), "nominal")
    out = [(nominal_name, nominal, pairs.NOMINAL_STYLE)]
    for name, d in pairs.latest_runs(s, cell, short).items():
        if Path(d) != Path(nominal):
            out.append((name, d, known[name]["rc"]))
    if not short:
        mc_name, mc_dir = pairs.latest_mc(cell, s)
        if mc_dir is not None:
            out.append((f"{mc_name} (Monte Carlo)", mc_dir, known[mc_name]["rc"]))
    if not any(layout_results(d) for _, d, _ in out):
        # the short form's run has no layout parameter: the flow's own area run (the one the
        # spec check's area row comes from) stands in for it
        area = [d for d in sorted((cace_run.out_dir(cell) / "runs" / "area").glob("RUN_*")) if layout_results(d)]
        if area:
            out.append(("area (CACE magic_area on the layout)", area[-1], pairs.NOMINAL_STYLE))
    return out


# CACE's magic_area result line in magic_stdout.out: width x height (box) area, in microns
MAGIC_AREA = re.compile(r"^microns:\s+([0-9.]+)\s*x\s*([0-9.]+)\s+.*\s+([0-9.]+)\s*$", re.M)


def layout_results(run_dir):
    """{parameter: {"area": um2, "width": um, "height": um}} of a run's layout parameters: CACE's
    magic_area writes magic_stdout.out in the parameter's folder and runs no simulation."""
    out = {}
    for f in sorted(Path(run_dir).glob("parameters/*/magic_stdout.out")):
        if any(f.parent.glob("run_*")):
            continue
        m = MAGIC_AREA.search(f.read_text(errors="replace"))
        if m:
            w, h, a = (float(x) for x in m.groups())
            out[f.parent.name] = {"area": a, "width": w, "height": h}
    return out


def records(cell, short=False, run_list=None):
    """[Record] of every finished CACE run of the extracted datasheet (datasheet_runs(), or
    `run_list` of (name, run folder, RC style)). A record's point: the FET and capacitor corner
    of its corner condition (pairs.split_corner: 'ss_cap_low', 'mc_cap_low', 'mc'), the run's RC
    style, vdd, temperature, and the extra conditions that vary between the records of its
    parameter (an input level, the seed); CACE's own keys never."""
    from . import pairs, runs, summary
    cells.use(cell.name)            # summary.collect reads the current cell's datasheet parameters
    try:
        bases = list(runs.parameters(cell))
    except env.EnvError:
        bases = []
    raw, layout = [], []
    for _, run_dir, rc in (run_list if run_list is not None else datasheet_runs(cell, short)):
        for pname, vals in layout_results(run_dir).items():
            layout.append(Record(pname, Point(TYPICAL_FET), vals, {}, f"{cell.rel(run_dir)}/parameters/{pname}"))
        if not any(Path(run_dir).glob("parameters/*/run_*")):
            continue                # a layout-only run (the area run): no simulations to read
        for pname, rname, cond, vals, detail in summary.collect(run_dir):
            where = f"{cell.rel(run_dir)}/parameters/{pname}/{rname}"
            missing = [k for k in ("corner", "vdd", "temperature") if k not in cond]
            if missing:
                raise env.EnvError(f"{where}: conditions.yaml has no {', '.join(missing)}")
            raw.append((_base_param(pname, bases), cond, vals, detail, rc, where))
    varying = {}
    for param in {r[0] for r in raw}:
        conds = [r[1] for r in raw if r[0] == param]
        keys = sorted({k for c in conds for k in c} - RESERVED - PVT_KEYS)
        varying[param] = [k for k in keys if len({str(c.get(k)) for c in conds}) > 1]
    out = []
    for param, cond, vals, detail, rc, where in raw:
        fet, cap = pairs.split_corner(cond["corner"])
        extra = tuple((k, _value(cond[k])) for k in varying[param] if k in cond)
        point = Point(fet, cap, rc, float(cond["vdd"]), float(cond["temperature"]), extra)
        out.append(Record(param, point, dict(vals), dict(detail or {}), where))
    return out + layout[:1]         # one layout: the first run's result stands for it


def _badness(sense, v):
    """How bad a value is (larger is worse); a non-finite value is the worst there is."""
    if v is None:
        return None
    if not math.isfinite(v):
        return math.inf
    return {"max": v, "min": -v, "absmax": abs(v)}[sense]


def _worst(sense, values, best=False):
    """(value, tag) of the worst (best=True: the best) of [(value, tag)]; first wins a tie."""
    got = None
    for v, tag in values:
        b = _badness(sense, v)
        if got is None or (b < got[2] if best else b > got[2]):
            got = (v, tag, b)
    return (got[0], got[1]) if got else (None, None)


def _same_pvt(a, b):
    return (a.fet, a.cap, a.rc, a.vdd, a.temp) == (b.fet, b.cap, b.rc, b.vdd, b.temp)


def datasheet_value(fig, records, point):
    """The datasheet's figure at a PVT point (fet, cap, rc, vdd, temp; its extra conditions
    ignored): the worst of the records' read() by fig.sense, or fig.aggregate(the records);
    None when the datasheet does not hold it there."""
    here = [r for r in records if _same_pvt(r.point, point)]
    if fig.aggregate is not None:
        return fig.aggregate(here) if here else None
    return _worst(fig.sense, [(fig.read(r), r.point) for r in here if fig.read(r) is not None])[0]


def reported_worst(fig, records):
    """(value, Point) of the datasheet's worst of the figure over every record (the record's full
    point, extra conditions included), or (None, None). An aggregate figure is judged per PVT
    point. A planted `reports_best` figure reports its best instead."""
    if fig.aggregate is not None:
        pts = sorted({r.point.pvt() for r in records}, key=Point.key)
        vals = [(datasheet_value(fig, records, p), p) for p in pts]
    else:
        vals = [(fig.read(r), r.point) for r in records]
    return _worst(fig.sense, [(v, p) for v, p in vals if v is not None], best=fig.reports_best)


def is_mc(fig, records):
    """A Monte Carlo figure: an aggregate, or one the datasheet holds only at fet mc."""
    if fig.aggregate is not None:
        return True
    fets = {r.point.fet for r in records if fig.read(r) is not None}
    return fets == {MC_FET}


def tt_point(fig, records):
    """The typical point: Point("tt"); for a Monte Carlo figure Point("mc"), or the nominal Monte
    Carlo point the datasheet holds when the spec puts it at another vdd or temperature."""
    if not is_mc(fig, records):
        return Point(TYPICAL_FET)
    want = Point(MC_FET)
    if datasheet_value(fig, records, want) is not None:
        return want
    held = sorted({r.point.pvt() for r in records if r.point.fet == MC_FET and r.point.cap == NOMINAL_CAP
                   and r.point.rc == NOMINAL_RC}, key=Point.key)
    held = [p for p in held if datasheet_value(fig, records, p) is not None]
    return held[0] if held else want


def scan_points(worst, fets=FET_CORNERS, corner_pairs=()):
    """The scan at the worst point's vdd and temperature: every FET corner at nominal capacitors
    and extraction, and each (cap, rc) corner pair at the worst point's FET corner."""
    pts = [Point(f, NOMINAL_CAP, NOMINAL_RC, worst.vdd, worst.temp) for f in fets]
    pts += [Point(worst.fet, cap, rc, worst.vdd, worst.temp) for cap, rc in corner_pairs]
    return list(dict.fromkeys(pts))


def points(fig, records, short=False, fets=FET_CORNERS, corner_pairs=()):
    """[(kind, Point)] where the independent side measures the figure (PVT points): "tt" (unless
    the figure is not compared there), "worst" (the reported worst's PVT point; absent when the
    datasheet holds no value of the figure) and, when fig.scan and not short, "scan"
    (scan_points() and the typical point); in the short form a scan_short figure scans the PVT points the short
    datasheet holds it at, and a figure the short datasheet does not hold has no point."""
    if short and fig.unresolved("short"):
        return []
    tt = tt_point(fig, records)
    out = [] if fig.unresolved("tt") else [("tt", tt)]
    _, worst = reported_worst(fig, records)
    if worst is None:
        return out
    out.append(("worst", worst.pvt()))
    if fig.scan and not short:
        # the typical point too: the reported worst can be no better than the figure there (a
        # datasheet reporting its best point, where every corner is as good, is caught by it)
        out += [("scan", p) for p in dict.fromkeys(scan_points(worst, fets, corner_pairs) + [tt])]
    elif fig.scan and fig.scan_short:
        # the short datasheet holds a few PVT points only, so its worst is the worst of those:
        # the short scan is every point it holds the figure at (a reported best is still caught)
        held = {r.point.pvt() for r in records if fig.read(r) is not None}
        out += [("scan", p) for p in sorted(held, key=Point.key)]
    return out


def scan_setup(cell):
    """(FET corners, [(cap, rc)] of every non-nominal corner pair) from the cell's spec table."""
    from . import pairs, spec as spec_mod
    s = spec_mod.load(cell.spec)
    fets = tuple((s.get("conditions") or {}).get("corners") or FET_CORNERS)
    cp = [(p["cap"], p["rc"]) for p in pairs.pairs(s).values() if not pairs.is_nominal(p)]
    return fets, list(dict.fromkeys(cp))


def figures_of(cell):
    """The cell's FIGURES (EnvError when it has no crosscheck.py)."""
    mod = cell.module("crosscheck")
    if mod is None or not hasattr(mod, "FIGURES") or not hasattr(mod, "measure"):
        raise env.EnvError(f"cell {cell.name} has no cross-check (cells/{cell.name}/crosscheck.py with "
                           "FIGURES and measure(deck, point, dut, workdir))")
    bad = [n for n, f in mod.FIGURES.items() if f.sense not in SENSES]
    if bad:
        raise env.EnvError(f"cell {cell.name}: crosscheck.py figure {bad[0]}: sense is not one of {', '.join(SENSES)}")
    return dict(mod.FIGURES)


def needed_points(cell, copies, short=False, fets=None, corner_pairs=None):
    """Every (deck, PVT point) the comparisons of `copies` [(records, figures)] need (the real
    datasheet and each planted copy), deduplicated, in a deterministic order."""
    if fets is None or corner_pairs is None:
        f, cp = scan_setup(cell)
        fets, corner_pairs = (f if fets is None else fets), (cp if corner_pairs is None else corner_pairs)
    todo = set()
    for recs, figs in copies:
        for fig in figs.values():
            todo.update((fig.deck, p) for _, p in points(fig, recs, short, fets, corner_pairs))
    return sorted(todo, key=lambda dp: (dp[0], dp[1].key()))


# ---------------------------------------------------------------- the independent side
def dut_path(cell, rc):
    """The flat extracted netlist of the cell at RC style `rc` (extracted when missing)."""
    from . import extract
    style = None if rc == NOMINAL_RC else rc
    net = extract.out_dir("ok", cell, style=style) / f"{cell.name}.spice"
    if not net.is_file():
        cells.use(cell.name)        # extract() works on the current cell
        net = extract.extract("ok", style)
    return net


def workdir(cell, deck, point):
    return cell.build / "crosscheck" / deck / point.slug()


def _measure_one(cell_dir, deck, point, dut, folder):
    """One deck run in a worker: the cell's measure() in its own wiped folder; a failure is
    returned as its text (the rows then say what went wrong), never raised."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    try:
        got = cells.Cell(cell_dir).module("crosscheck").measure(deck, point, Path(dut), folder)
        out = {}
        for k, v in dict(got or {}).items():
            out[k] = str(v) if k.endswith(".where") else (None if v is None else float(v))
        return out
    except Exception as e:          # noqa: BLE001 (reported in the rows of every figure of the deck)
        last = traceback.format_exc().strip().splitlines()[-3:]
        return {ERROR: f"{type(e).__name__}: {e} ({' | '.join(x.strip() for x in last[:-1])})"}


def run(cell, jobs=1, short=False, todo=None):
    """Run every (deck, point) of `todo` (default: needed_points of the real datasheet) with the
    cell's measure(), in `jobs` worker processes, each in build/<cell>/crosscheck/<deck>/<point>/
    (wiped first). Returns {(deck, Point): {figure: value, ...}} (a failed run: {ERROR: text})."""
    figs = figures_of(cell)
    if todo is None:
        todo = needed_points(cell, [(records(cell, short), figs)], short)
    todo = sorted(dict.fromkeys(todo), key=lambda dp: (dp[0], dp[1].key()))
    from . import benches
    duts = {rc: dut_path(cell, rc) for rc in sorted({p.rc for _, p in todo})}
    benches.libraries()             # the one-section library files Point.lib_lines names
    args = [(str(cell.dir), deck, p, str(duts[p.rc]), str(workdir(cell, deck, p))) for deck, p in todo]
    out, t0 = {}, time.time()

    def done(k, deck, p, res):
        out[(deck, p)] = res
        print(f"scrim: crosscheck: {k} of {len(args)} deck runs, {time.time() - t0:.0f} s so far", flush=True)

    if jobs <= 1:
        for k, a in enumerate(args, 1):
            done(k, a[1], a[2], _measure_one(*a))
    else:
        with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
            futs = {pool.submit(_measure_one, *a): a for a in args}
            for k, fut in enumerate(concurrent.futures.as_completed(futs), 1):
                a = futs[fut]
                try:
                    res = fut.result()
                except Exception as e:      # noqa: BLE001 (a worker that died: its rows fail)
                    res = {ERROR: f"worker process failed: {type(e).__name__}: {e}"}
                done(k, a[1], a[2], res)
    return {dp: out[dp] for dp in todo}


# ---------------------------------------------------------------- the comparison
@dataclass
class Row:
    """One judged comparison (kind tt, worst or scan) of one figure."""
    figure: str
    row: str
    kind: str
    point: str
    datasheet: float = None
    independent: float = None
    difference: float = None
    tolerance: float = None
    ok: bool = False            # agrees and the tolerance guard holds
    unit: str = ""
    where: str = ""
    note: str = ""
    scan: list = field(default_factory=list)    # scan rows: [(label, datasheet or None, independent)]
    agrees: bool = False        # the two values agree (tt, worst) or the scan finds nothing worse


def _independent(measured, fig, name, point):
    """(value or None, where text, note) of the independent figure at a point."""
    got = measured.get((fig.deck, point.pvt()))
    if got is None:
        return None, "", f"deck {fig.deck} did not run at {point.pvt().label()}"
    if got.get(name) is None:
        why = got.get(ERROR)
        return None, "", (f"deck {fig.deck} failed: {why}" if why else
                          f"the independent side did not measure {name} (deck {fig.deck})")
    if not math.isfinite(got[name]):
        return None, got.get(f"{name}.where", ""), f"the independent side measured {got[name]} for {name}"
    return got[name], got.get(f"{name}.where", ""), ""


def _guard(fig, row, datasheet):
    """Apply the tolerance guard to a judged row (its `agrees` set): ok only when it agrees and
    the tolerance is under half the datasheet's figure."""
    row.ok = row.agrees and fig.resolves(datasheet)
    if not fig.resolves(datasheet):
        row.note = "; ".join(x for x in (row.note, f"tolerance {eng(row.tolerance, fig.unit)} is not under half "
                                         f"the datasheet's {eng(datasheet, fig.unit)}: a factor of 2 would pass") if x)
    return row


def _agree(fig, name, kind, point, label, records, measured):
    ds = datasheet_value(fig, records, point)
    ind, where, note = _independent(measured, fig, name, point)
    row = Row(name, fig.row or "", kind, label, ds, ind, unit=fig.unit, where=where, note=note)
    if ds is None:
        row.note = "; ".join(x for x in ("the datasheet holds no value here", note) if x)
        return row
    row.tolerance = fig.tolerance(ds)
    if ind is None:
        return row
    row.difference = ind - ds
    row.agrees = abs(row.difference) <= row.tolerance   # signed values: a sign flip counts in full
    return _guard(fig, row, ds)


def not_worse(sense, ind, ds, tol):
    """The scan's one-sided rule: the independent worst is not worse than the reported worst by
    more than the tolerance."""
    if sense == "max":
        return ind <= ds + tol
    if sense == "min":
        return ind >= ds - tol
    return abs(ind) <= abs(ds) + tol


def _scan(fig, name, records, measured, worst_value, worst, pts):
    """The scan row: the independent worst over the scan points and the worst point."""
    got, missing, detail = [], [], []
    for p in dict.fromkeys([worst.pvt()] + list(pts)):
        ind, _, note = _independent(measured, fig, name, p)
        detail.append((p.label(), datasheet_value(fig, records, p), ind))
        if ind is None:
            missing.append(f"{p.label()} ({note})")
        else:
            got.append((ind, p))
    ind, at = _worst(fig.sense, got)
    row = Row(name, fig.row or "", "scan", at.label() if at else "-", worst_value, ind, unit=fig.unit,
              tolerance=fig.tolerance(worst_value), scan=detail)
    row.note = f"datasheet worst at {worst.label()}; independent worst over {len(got)} points"
    where = measured.get((fig.deck, at), {}).get(f"{name}.where", "") if at else ""
    row.where = where
    if missing:
        row.note += "; not measured at " + ", ".join(missing)
        return row
    row.difference = ind - worst_value
    row.agrees = not_worse(fig.sense, ind, worst_value, row.tolerance)
    return _guard(fig, row, worst_value)


def compare_figure(name, fig, records, measured, short=False, fets=FET_CORNERS, corner_pairs=()):
    """[Row] of one figure: tt (unless not compared there), worst, and the scan of points() when
    it has one; none in the short form for a figure the short datasheet does not hold."""
    if short and fig.unresolved("short"):
        return []
    rows = []
    if not fig.unresolved("tt"):
        tt = tt_point(fig, records)
        rows.append(_agree(fig, name, "tt", tt, tt.label(), records, measured))
    value, worst = reported_worst(fig, records)
    if worst is None:
        rows.append(Row(name, fig.row or "", "worst", "-", unit=fig.unit,
                        note="the datasheet holds no value of this figure"))
        return rows
    rows.append(_agree(fig, name, "worst", worst.pvt(), worst.label(), records, measured))
    scan = [p for kind, p in points(fig, records, short, fets, corner_pairs) if kind == "scan"]
    if scan:
        rows.append(_scan(fig, name, records, measured, value, worst, scan))
    return rows


def compare(cell, records, measured, short=False, figures=None, fets=None, corner_pairs=None):
    """Report rows ([Row]) of every figure (default: the cell's FIGURES) against `measured`
    ({(deck, PVT point): {figure: value}}, run()'s)."""
    figures = figures_of(cell) if figures is None else figures
    if fets is None or corner_pairs is None:
        f, cp = scan_setup(cell)
        fets, corner_pairs = (f if fets is None else fets), (cp if corner_pairs is None else corner_pairs)
    rows = []
    for name, fig in figures.items():
        rows += compare_figure(name, fig, records, measured, short, fets, corner_pairs)
    return rows


# ---------------------------------------------------------------- planted datasheet errors
def _scaled(fig, k):
    """The figure with every datasheet value multiplied by k (its read and its aggregate)."""
    read = fig.read
    agg = fig.aggregate

    def scaled_read(rec):
        v = read(rec)
        return None if v is None else k * v

    def scaled_agg(recs):
        v = agg(recs)
        return None if v is None else k * v
    return dataclasses.replace(fig, read=scaled_read, aggregate=scaled_agg if agg is not None else None)


def planted_targets(cell):
    """[(kind, [figure names])]: one planted copy each, in PLANT_KINDS order. swap: the pair of
    its PLANT entry; every other kind: each name of its entry (a name or a tuple of names) on a
    copy of its own. A kind the cell names nothing for: one entry with [None]."""
    plan = dict(cell.hook("crosscheck", "PLANT", {}) or {})
    out = []
    for kind in PLANT_KINDS:
        t = plan.get(kind)
        if kind == "swap":
            out.append((kind, list(t) if isinstance(t, (list, tuple)) else [t]))
        elif isinstance(t, (list, tuple)) and t:
            out += [(kind, [n]) for n in t]
        else:
            out.append((kind, [t]))
    return out


def plant(records, kind, cell, figures=None, names=None):
    """(deep copy of the records, figures with the planted error `kind`) on the figure(s) `names`
    (default: the first planted_targets() entry of the kind): factor2 doubles one figure's
    datasheet values, swap exchanges two figures' datasheet reads (one step reported as the
    other), sign negates one figure's values (for a max or min figure its reported worst becomes
    its best too), best_for_worst reports one figure's best point as its worst. EnvError when the
    cell names no usable figure for `kind`."""
    figures = dict(figures_of(cell) if figures is None else figures)
    if kind not in PLANT_KINDS:
        raise env.EnvError(f"unknown planted error {kind!r} (known: {', '.join(PLANT_KINDS)})")
    if names is None:
        names = next(n for k, n in planted_targets(cell) if k == kind)
    names = list(names)
    if any(not n or n not in figures for n in names) or len(names) != (2 if kind == "swap" else 1):
        raise env.EnvError(f"cell {cell.name}: crosscheck.py PLANT names no usable figure for {kind!r} "
                           f"(got {names if kind == 'swap' else names[0]!r})")
    target = names[0]
    recs = copy.deepcopy(records)
    if kind == "factor2":
        figures[target] = _scaled(figures[target], 2.0)
    elif kind == "sign":
        figures[target] = _scaled(figures[target], -1.0)
    elif kind == "best_for_worst":
        figures[target] = dataclasses.replace(figures[target], reports_best=True)
    else:
        a, b = (figures[n] for n in names)
        figures[names[0]] = dataclasses.replace(a, read=b.read, aggregate=b.aggregate)
        figures[names[1]] = dataclasses.replace(b, read=a.read, aggregate=a.aggregate)
    return recs, figures


def planted_copies(cell, records, figures=None):
    """[(kind, [figure names], (records, figures) or the EnvError text when the cell names no
    usable figure)], one per planted_targets() entry."""
    out = []
    for kind, names in planted_targets(cell):
        try:
            out.append((kind, names, plant(records, kind, cell, figures, names)))
        except env.EnvError as e:
            out.append((kind, names, str(e)))
    return out


def planted_report(cell, records, measured, short=False, figures=None, copies=None, fets=None, corner_pairs=None):
    """[{kind, figures, caught, evidence}], one per planted copy, compared with the independent
    figures already measured. Caught: a row of the planted figure(s) disagrees on real values
    (both present; a row failing only on a missing value or on the tolerance guard does not
    count). The short form scans only scan_short figures, so a reported best point
    (best_for_worst) on a figure that does not scan there cannot be caught: caught None, said
    so."""
    copies = planted_copies(cell, records, figures) if copies is None else copies
    out = []
    figs_now = figures if figures is not None else figures_of(cell)
    for kind, names, c in copies:
        if short and kind == "best_for_worst" and not any(n in figs_now and figs_now[n].scan_short for n in names):
            out.append({"kind": kind, "figures": names, "caught": None,
                        "evidence": "not applicable: the figure does not scan in the short form, the check that catches it"})
            continue
        if not isinstance(c, tuple):
            out.append({"kind": kind, "figures": names, "caught": False, "evidence": c or "not planted"})
            continue
        recs, figs = c
        rows = [r for r in compare(cell, recs, measured, short, {n: figs[n] for n in names}, fets, corner_pairs)]
        bad = [r for r in rows if not r.agrees and r.datasheet is not None and r.independent is not None]
        ev = (f"{bad[0].figure} {bad[0].kind} at {bad[0].point}: datasheet {eng(bad[0].datasheet, bad[0].unit)}, "
              f"independent {eng(bad[0].independent, bad[0].unit)}" if bad else
              "every row of the planted figure(s) agrees" +
              (f" ({sum(not r.ok for r in rows)} fail on a missing value or the tolerance guard)"
               if any(not r.ok for r in rows) else ""))
        out.append({"kind": kind, "figures": names, "caught": bool(bad), "evidence": ev,
                    "failing": len(bad)})
    return out


# ---------------------------------------------------------------- the report
PREFIXES = {-18: "a", -15: "f", -12: "p", -9: "n", -6: "u", -3: "m", 0: "", 3: "k", 6: "M", 9: "G", 12: "T"}
NO_PREFIX = ("dB", "1", "%", "", "um2")     # um2: an area in um2 reads as it is specified


def eng(v, unit=""):
    """A value in engineering form with its unit (1.234 mV, 12.5 kohm, -61.2 dB)."""
    if v is None:
        return "-"
    if not math.isfinite(v):
        return f"{v} {unit}".strip()
    if unit in NO_PREFIX or v == 0:
        return f"{v:.4g} {'' if unit == '1' else unit}".strip()
    e = max(-18, min(12, 3 * math.floor(math.log10(abs(v)) / 3)))
    m = v / 10 ** e
    if float(f"{abs(m):.4g}") >= 1000 and e < 12:       # 999.96 mV reads as 1 V, not 1000 mV
        e, m = e + 3, m / 1000
    return f"{m:.4g} {PREFIXES[e]}{unit}"


def table(rows):
    """Text lines of the rows (the console table)."""
    head = f"{'figure':24s} {'kind':5s} {'datasheet':>12s} {'independent':>12s} {'difference':>12s} {'tolerance':>12s} result  point"
    out = [head]
    for r in rows:
        out.append(f"{r.figure:24s} {r.kind:5s} {eng(r.datasheet, r.unit):>12s} {eng(r.independent, r.unit):>12s} "
                   f"{eng(r.difference, r.unit):>12s} {eng(r.tolerance, r.unit):>12s} {'PASS' if r.ok else 'FAIL':6s}  "
                   f"{r.point}" + (f"  [{r.note}]" if r.note and not r.ok else ""))
    return out


def _md(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


def not_compared(fig, short=False):
    """[(where, reason)] of where the figure is not compared in this form: "at tt" and, in the
    short form, "in the short form"."""
    out = []
    if short and fig.unresolved("short"):
        out.append(("in the short form", fig.unresolved("short")))
    elif fig.unresolved("tt"):
        out.append(("at tt", fig.unresolved("tt")))
    return out


def document(cell, rows, planted, wall, short=False, figures=None, run_list=None):
    """Write the report: cells/<cell>/docs/crosscheck.md, or (short)
    build/<cell>/crosscheck/crosscheck_short.md. Returns its path."""
    figures = figures_of(cell) if figures is None else figures
    doc = (cell.build / "crosscheck" / "crosscheck_short.md") if short else (cell.docs / "crosscheck.md")
    ok = all(r.ok for r in rows) and all(p["caught"] is not False for p in planted)
    text = [f"# {cell.name}: independent cross-check of the datasheet", "",
            f"Generated by `python -m scrim.crosscheck{' --short' if short else ''}`. Every figure of the "
            f"extracted datasheet{' (short form)' if short else ''} is measured again by the cell's own "
            f"decks (`{cell.rel(cell.dir / 'crosscheck.py')}`: plain ngspice decks, own stimulus and "
            "measurement; shared with the datasheet are only the kit's library section and the extracted "
            "DUT netlist) and compared:", "",
            "- **tt**: tt, nominal capacitors, nominal extraction, 1.8 V, 27 C (a Monte Carlo figure: the "
            "kit's mc section at its nominal point); **worst**: the datasheet's reported worst point of the "
            "figure with its full condition. Both must agree: |independent - datasheet| <= tolerance = "
            "tol_abs + tol_rel x |datasheet| (signed figures keep their sign: a sign flip fails).",
            *([] if short else [
                "- **scan**: at the reported worst's vdd and temperature, every FET corner at nominal "
                "capacitors and extraction and every capacitor/RC corner pair at the worst's FET corner, and tt "
                "(a reported worst can be no better than the figure at tt). The "
                "independent worst over the scan and the worst point must not be worse than the datasheet's "
                "reported worst by more than the tolerance (a datasheet reporting its best point as its worst "
                "fails here)."]),
            "- A figure the independent side did not measure (or measured as NaN), or that the datasheet lacks "
            "at a point, fails.",
            "- The tolerance guard: at every point a figure is compared, its tolerance is under half the "
            "datasheet's figure there, so that half or twice the figure fails; a row where it is not fails. A "
            "figure too small to resolve at tt is not compared there (said under the figure, with the reason)"
            + ("; a figure the short datasheet does not hold is compared in the full form only." if short else "."),
            ""]
    if run_list:
        text += ["Datasheet runs compared:", ""]
        text += [f"- {name} (RC style {rc}): `{cell.rel(d)}`" for name, d, rc in run_list]
        text.append("")
    text += [f"Result: {'PASS' if ok else 'FAIL'} ({sum(r.ok for r in rows)} of {len(rows)} rows pass, "
             f"{sum(p['caught'] is True for p in planted)} of {sum(p['caught'] is not None for p in planted)} "
             "planted errors caught).", ""]
    for name, fig in figures.items():
        mine = [r for r in rows if r.figure == name]
        absent = [(w, why) for w, why in not_compared(fig, short)]
        text += [f"## {name}", "",
                 f"Row {fig.row or '(none: informs)'}, deck `{fig.deck}`, worst is the "
                 f"{ {'max': 'largest', 'min': 'smallest', 'absmax': 'largest magnitude (sign kept)'}[fig.sense]}; "
                 f"tolerance {eng(fig.tol_abs, fig.unit)} + {fig.tol_rel:g} x |datasheet|: {fig.why}", "",
                 *[x for w, why in absent for x in (f"Not compared {w}: {why}", "")],
                 *(["| figure | row | kind | point | datasheet | independent | difference | tolerance | result | where |",
                    "|---|---|---|---|---|---|---|---|---|---|"] if mine else [])]
        for r in mine:
            where = "; ".join(x for x in (r.where, r.note) if x)
            text.append(f"| {name} | {_md(r.row or '-')} | {r.kind} | {_md(r.point)} | {eng(r.datasheet, r.unit)} | "
                        f"{eng(r.independent, r.unit)} | {eng(r.difference, r.unit)} | {eng(r.tolerance, r.unit)} | "
                        f"{'PASS' if r.ok else 'FAIL'} | {_md(where)} |")
        for r in mine:
            if r.scan:
                text += ["", "Scan points (informative; the scan row above is the judgement):", "",
                         "| point | datasheet | independent |", "|---|---|---|"]
                text += [f"| {_md(lab)} | {eng(d, r.unit) if d is not None else 'not in the datasheet'} | "
                         f"{eng(i, r.unit)} |" for lab, d, i in r.scan]
        text.append("")
    text += ["## Planted datasheet errors", "",
             "Each planted on a copy of the datasheet's records and compared with the same independent "
             "figures (no new simulation); each must fail, the unplanted datasheet must pass.", "",
             "| kind | figure | caught | evidence |", "|---|---|---|---|"]
    text += [f"| {p['kind']} | {_md(', '.join(str(n) for n in p['figures']))} | "
             f"{ {True: 'yes', False: 'no', None: 'n/a'}[p['caught']]} | "
             f"{_md(p['evidence'])} |" for p in planted]
    text += ["", f"Wall time: {wall:.0f} s." if wall is not None else ""]
    doc.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text("\n".join(text).rstrip() + "\n")
    return doc


def check(cell, jobs=2, short=False):
    """The whole cross-check of a cell: (rows, planted, wall s, report path). EnvError when
    there is nothing to check (no datasheet run, no crosscheck.py)."""
    t0 = time.time()
    figs = figures_of(cell)
    if short:     # the best_for_worst figures scan even here, so their plants are caught in CI
        for kind, names in planted_targets(cell):
            for n in names:
                if kind == "best_for_worst" and n in figs:
                    figs[n] = dataclasses.replace(figs[n], scan_short=True)
    run_list = datasheet_runs(cell, short)
    recs = records(cell, short, run_list)
    fets, cp = scan_setup(cell)
    copies = planted_copies(cell, recs, figs)
    used = [c for _, _, c in copies if isinstance(c, tuple)]
    todo = needed_points(cell, [(recs, figs)] + used, short, fets, cp)
    measured = run(cell, jobs, short, todo)
    rows = compare(cell, recs, measured, short, figs, fets, cp)
    planted = planted_report(cell, recs, measured, short, figs, copies, fets, cp)
    wall = time.time() - t0
    doc = document(cell, rows, planted, wall, short, figs, run_list)
    return rows, planted, wall, doc


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-j", "--jobs", type=int, default=2, help="worker processes (one ngspice thread each)")
    ap.add_argument("--short", action="store_true",
                    help="against the short extracted datasheet; no scan but the best_for_worst figure's")
    ap.add_argument("--cell", help="the cell (default: $SCRIM_CELL, else the only cell)")
    a = ap.parse_args(argv)
    try:
        cell = cells.use(a.cell) if a.cell else cells.current()
        rows, planted, wall, doc = check(cell, a.jobs, a.short)
    except env.EnvError as e:
        print(f"scrim: {e}", file=sys.stderr)
        return 2
    print("\n".join(table(rows)))
    for name, fig in figures_of(cell).items():
        for w, why in not_compared(fig, a.short):
            print(f"not compared {name} {w}: {why}")
    for p in planted:
        print(f"planted {p['kind']:15s} {', '.join(str(n) for n in p['figures']):30s} "
              f"{ {True: 'caught', False: 'NOT CAUGHT', None: 'n/a'}[p['caught']]}: {p['evidence']}")
    ok = all(r.ok for r in rows) and all(p["caught"] is not False for p in planted)
    print(f"scrim: wrote {cell.rel(doc)}; crosscheck {'PASS' if ok else 'FAIL'} "
          f"({sum(not r.ok for r in rows)} failing rows, {sum(p['caught'] is False for p in planted)} planted errors "
          f"not caught, {wall:.0f} s)")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
