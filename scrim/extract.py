"""Parasitic extraction of the current cell's layout (R and C, flat) and the check that the
sizing's parasitic assumptions cover it.

    python -m scrim.extract [--variant ok] [--netlist FILE]

Extraction: Magic flattens the cell, extracts with resistance (extresist) and writes a flat
netlist with every coupling capacitance above 0.01 fF: the commands of CACE's own `rcx` source,
run here so that one netlist (build/<cell>/extract/<variant>/<cell>.spice) feeds both the check
below and the CACE runs on the extracted netlist (install() puts it where CACE looks, newer than
the layout, so CACE does not extract again). Flat on purpose: a hierarchical ext2spice (CACE's
`pex` source) hands the substrate capacitance of every top-level net to the first substrate
region Magic meets in the device subcells, an isolated p-well's net if the cell has one (a few
fF on the wrong net, and none to the real substrate).

Check: the extracted coupling capacitance is summed per group of the cell's parasitic
assumptions (groups(): the cell's parasitics.py `groups(fixed)`, {assumption: [(net, net)]},
given the manifest's `fixed` nets; the assumed values are design_inputs.yaml `assumptions`) and
must lie within TOL (30 %, or 0.3 fF for the small ones) of its assumption: a parasitic helps
some rows and hurts others, so the sizing must have used the layout's own figures, not merely
larger ones. Exit 1 when a group is off, 0 otherwise. A cell without parasitics.py has no groups
to check.
"""
import argparse
import collections
import re
import shutil
import sys
from pathlib import Path

import yaml

from . import cells, env, layout, magic


def groups(cell=None):
    """{assumption: [(net, net)]}: the pairs of nets whose coupling capacitance each of the
    cell's parasitic assumptions covers (its parasitics.py `groups(fixed)`, called with the
    manifest's `fixed` nets; {} for a cell without one)."""
    cell = cell or cells.current()
    make = cell.hook("parasitics", "groups")
    return make(tuple(cell.nets("fixed") or ())) if make else {}


def __getattr__(name):
    """GROUPS: the current cell's groups() (kept for callers of the name; call groups())."""
    if name == "GROUPS":
        return groups()
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")


def out_dir(variant="ok", cell=None):
    """Where the extraction of a layout variant goes: build/<cell>/extract/<variant>."""
    return (cell or cells.current()).build / "extract" / variant


def tcl(mag, name):
    # CACE's rcx commands (cace_regenerate.regenerate_netlist), with our paths
    return "\n".join([
        f"path search +{mag.parent}",
        f"load {name}",
        "select top cell", "expand",
        f"flatten {name}_flat", f"load {name}_flat", "select top cell",
        f"cellname delete {name}", f"cellname rename {name}_flat {name}",
        "extract path extfiles", "extract do unique", "extract do resistance", "extract all",
        "ext2spice lvs", "ext2spice cthresh 0.01", "ext2spice extresist on",
        f"ext2spice -p extfiles -o {name}.spice",
    ])


def extract(variant="ok"):
    """Flat R+C netlist of the current cell's layout variant (built first if missing) in
    out_dir(variant). Returns its path."""
    cell = cells.current()
    name = cell.name
    mag = layout.out_dir(variant, cell) / f"{name}.mag"
    if not mag.is_file():
        layout.build(variant)
    folder = out_dir(variant, cell)
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "extfiles").mkdir(parents=True)
    magic.run(tcl(mag, name), folder, "extract")
    out = folder / f"{name}.spice"
    if not out.is_file() or f".subckt {name} " not in out.read_text():
        raise env.EnvError(f"magic wrote no {name} subckt into {out}; see {folder / 'extract.log'}")
    return out


def install(netlist, cace_variants):
    """Copy the netlist to build/<cell>/cace/<variant>/netlist/rcx/ for each CACE variant (full,
    short, ...), where CACE's `-s rcx` reads it; copied after the layout was written, it is newer."""
    cell = cells.current()
    out = []
    for v in cace_variants:
        dst = cell.build / "cace" / v / "netlist" / "rcx" / f"{cell.name}.spice"
        dst.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(netlist, dst)
        out.append(dst)
    return out


def couplings(netlist):
    """{(net, net): F} summed over the extracted capacitors (resistor sub-nodes net.nK / net.tK
    merged into their net)."""
    text = Path(netlist).read_text().replace("\n+", " ")
    units = {"f": 1e-15, "p": 1e-12, "a": 1e-18}
    caps = collections.Counter()
    for line in text.splitlines():
        tok = line.split()
        if not tok or tok[0][0] not in "cC":
            continue
        a, b = (re.sub(r"\.[nt]\d+$", "", t).lower() for t in tok[1:3])
        m = re.fullmatch(r"([\d.eE+-]+)([fpa]?)F?", tok[3], re.I)
        if not m or a == b:
            continue
        caps[tuple(sorted((a, b)))] += float(m[1]) * units.get(m[2].lower(), 1.0)
    return dict(caps)


TOL, TOL_ABS = 0.30, 0.3e-15


def tolerance(assumed):
    """How far a group may lie from its assumption (F): TOL of it, at least TOL_ABS (the floor
    governs assumptions under 1 fF)."""
    return max(TOL * assumed, TOL_ABS)


def within(extracted, assumed):
    """The gate on one group: the extracted sum within tolerance(assumed) of the assumption,
    above or below (the limit itself is inside)."""
    return abs(extracted - assumed) <= tolerance(assumed)


def check(netlist, assumptions=None, pairs_of=None):
    """[(assumption, extracted F, assumed F, ok)] for every group of `pairs_of` (default: the
    current cell's groups(); assumptions default to its design_inputs.yaml `assumptions`)."""
    if assumptions is None or pairs_of is None:
        cell = cells.current()
        a = assumptions or yaml.safe_load(cell.design_inputs.read_text())["assumptions"]
        pairs_of = groups(cell) if pairs_of is None else pairs_of
    else:
        a = assumptions
    caps = couplings(netlist)
    rows = []
    for name, pairs in pairs_of.items():
        total = sum(caps.get(p, 0.0) for p in {tuple(sorted(p)) for p in pairs})   # each pair once, either way round
        rows.append((name, total, a[name], within(total, a[name])))
    return rows


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--variant", default="ok")
    ap.add_argument("--netlist", help="check this netlist instead of extracting the layout")
    a = ap.parse_args(argv)
    try:
        net = Path(a.netlist) if a.netlist else extract(a.variant)
        rows = check(net)
    except env.EnvError as e:
        print(f"scrim: {e}", file=sys.stderr)
        return 2
    print(f"scrim: extracted netlist {net}")
    print(f"{'assumption':16s} {'extracted':>10s} {'assumed':>10s}")
    for name, got, want, ok in rows:
        print(f"{name:16s} {got * 1e15:8.2f} fF {want * 1e15:8.2f} fF  {'ok' if ok else 'OFF'}")
    bad = [r[0] for r in rows if not r[3]]
    print(f"scrim: parasitics {'as the sizing assumed' if not bad else 'NOT as assumed: ' + ', '.join(bad)}"
          f" (tolerance {TOL:.0%} or {TOL_ABS * 1e15:g} fF)")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
