"""Magic 8.3 in batch, and a reader for the .mag files it writes.

Magic's exit code says little (a Tcl error inside a sourced script still exits 0), so every
script ends by printing a sentinel and `run` checks for it.
"""
import subprocess
from pathlib import Path

from . import env
from .kit import sky130 as kit

DONE = "SCRIM-MAGIC-DONE"
UNIT_NM = kit.MAG_UNIT_NM     # nm per .mag unit


def rcfile():
    return kit.magicrc()


def run(tcl: str, workdir, name="script"):
    """Run `tcl` in Magic (no display) with the kit's rc, in workdir. Returns the log."""
    env.check(("magic",))
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    script = workdir / f"{name}.tcl"
    script.write_text(tcl + f'\nputs "{DONE}"\nquit -noprompt\n')
    r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile()), script.name],
                       cwd=workdir, capture_output=True, text=True)
    log = r.stdout + r.stderr
    (workdir / f"{name}.log").write_text(log)
    if DONE not in log:
        tail = "\n".join(log.strip().splitlines()[-8:])
        raise env.EnvError(f"magic did not finish {script} (exit {r.returncode}):\n{tail}")
    return log


def read_mag(path):
    """{layer: [(x0, y0, x1, y1) in nm]}, plus 'uses' [(cell, inst, transform)] and
    'props' {key: value} of one .mag file."""
    out, layer = {"uses": [], "props": {}}, None
    lines = Path(path).read_text().splitlines()
    for i, ln in enumerate(lines):
        if ln.startswith("<< ") and ln.endswith(" >>"):
            layer = ln[3:-3]
            continue
        f = ln.split()
        if not f:
            continue
        if f[0] == "rect" and layer:
            out.setdefault(layer, []).append(tuple(int(v) * UNIT_NM for v in f[1:5]))
        elif f[0] == "use":
            out["uses"].append([f[1], f[2] if len(f) > 2 else None, None])
        elif f[0] == "transform" and out["uses"]:
            out["uses"][-1][2] = [int(v) for v in f[1:7]]
        elif f[0] == "string" and layer == "properties":
            out["props"][f[1]] = " ".join(f[2:])
    return out
