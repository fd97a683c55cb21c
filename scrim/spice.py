"""Batch ngspice: run a deck in a folder, read `wrdata` tables back."""
import re
import subprocess
from pathlib import Path

import numpy as np


class SpiceError(RuntimeError):
    pass


# every deck runs one ngspice thread: parallelism only across runs, each in its own folder
ONE_THREAD = "set num_threads=1"


def one_thread(deck: str) -> bool:
    """The deck's .control sets one thread (as its own line)."""
    return re.search(r"^\s*set\s+num_threads\s*=\s*1\s*$", deck, re.M) is not None


def run(deck: str, workdir: Path, name: str = "deck") -> str:
    """Write `deck` to workdir/name.spice, run `ngspice -b`, return its log.

    ngspice exits 0 on many model errors, so the log is scanned too. No wall-clock limit: every
    solve is bounded by ngspice's own iteration counts (itl1, itl2, itl4 at their defaults) and
    every transient by its stop time and minimum step.
    """
    if not one_thread(deck):
        raise SpiceError(f"deck {name} does not set `{ONE_THREAD}` in its .control")
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{name}.spice"
    path.write_text(deck)
    proc = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True,
                          text=True)
    log = proc.stdout + proc.stderr
    (workdir / f"{name}.log").write_text(log)
    bad = [ln for ln in log.splitlines()
           if ln.lower().startswith(("error", "fatal")) or "singular matrix" in ln.lower()
           or "timestep too small" in ln.lower()]
    if proc.returncode != 0 or bad:
        raise SpiceError(f"ngspice failed on {path}: " + "; ".join(bad[:3] or [f"exit {proc.returncode}"]))
    return log


def read_wrdata(path: Path) -> dict:
    """Read a file written with wr_singlescale and wr_vecnames: {name: array}."""
    lines = Path(path).read_text().splitlines()
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    return {n: data[:, i] for i, n in enumerate(names)}
