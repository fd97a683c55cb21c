"""A CACE run folder: its completion mark and its results.

A run folder gets its completion mark (COMPLETE) only once CACE has returned (scrim.cace_run.run);
a run killed halfway is never read as a result. results() reads the figures of a finished run
from the raw .data files, one column per variable of each parameter's ngspice tool (the cell's
datasheet parameters name them).
"""
from pathlib import Path

import yaml

from . import cells, env, spec as spec_mod

COMPLETE = "scrim_complete.yaml"


class IncompleteRun(env.EnvError):
    """A run folder that CACE did not finish (killed, crashed, or still running)."""


def mark_complete(run_dir, returncode):
    """Written once CACE has returned: a run folder without it (a run killed halfway) is never
    read as a result. CACE exits 0 on a pass and 2 on a failed spec; anything else is a crash."""
    sims = list(Path(run_dir).glob("parameters/*/run_*"))
    (Path(run_dir) / COMPLETE).write_text(yaml.safe_dump(
        {"cace_exit": returncode, "simulations": len(sims), "finished": returncode in (0, 2)}))


def check_complete(run_dir):
    """Raise IncompleteRun unless CACE finished the run folder."""
    mark = Path(run_dir) / COMPLETE
    if not mark.is_file():
        raise IncompleteRun(f"run {run_dir} has no completion mark ({COMPLETE}): it was killed or is "
                            "still running; run the datasheet again")
    m = yaml.safe_load(mark.read_text())
    if not m.get("finished"):
        raise IncompleteRun(f"run {run_dir}: CACE ended with exit {m.get('cace_exit')}; run it again")


def latest_complete(runs_folder):
    """The newest finished run folder in a CACE runs folder, or None."""
    done = [d for d in sorted(Path(runs_folder).glob("RUN_*")) if (d / COMPLETE).is_file()]
    for d in reversed(done):
        try:
            check_complete(d)
            return d
        except IncompleteRun:
            continue
    return None


def parameters(cell=None, spec=None):
    """The cell's CACE parameters (its datasheet.py), from its spec table."""
    cell = cell or cells.current()
    fn = cell.hook("datasheet", "parameters")
    if fn is None:
        raise cells.CellError(f"cell {cell.name} has no datasheet.py with parameters(spec): no CACE datasheet")
    return fn(spec or spec_mod.load(cell.spec))


def results(run_dir, cell=None):
    """{parameter: [(run folder, conditions, {variable: value})]} read from the raw .data files
    (one line per run, one column per variable of the parameter's ngspice tool, in volts)."""
    run_dir = Path(run_dir)
    check_complete(run_dir)
    tools = [p["tool"]["ngspice"] for p in parameters(cell).values() if isinstance(p["tool"], dict)]
    out = {}
    for pdir in sorted((run_dir / "parameters").iterdir()):
        if not any(pdir.glob("run_*")):   # parameters without simulations (area)
            continue
        tool = _tool(pdir, tools)
        stem = Path(tool["template"]).stem
        vals = []
        for rdir in sorted(pdir.glob("run_*")):
            cond = yaml.safe_load((rdir / "conditions.yaml").read_text())
            data = list(rdir.glob(f"{stem}_*{tool.get('suffix', '.data')}"))
            row = {}
            if data:
                cols = data[0].read_text().split()
                row = {v: float(x) for v, x in zip(tool["variables"], cols) if v}
            vals.append((rdir.name, cond, {v: row.get(v) for v in tool["variables"] if v}))
        out[pdir.name] = vals
    return out


def _tool(pdir, tools):
    """ngspice tool block of the parameter run in `pdir`, found by the template CACE copied there."""
    for t in tools:
        if (pdir / t["template"]).exists():
            return t
    raise KeyError(f"no known ngspice template in {pdir}")
