"""Parasitic extraction of the layout (R and C, flat) and the check that the sizing's parasitic
assumptions cover it.

    python -m scrim.extract [--variant ok] [--netlist FILE]

Extraction: Magic flattens th_boot, extracts with resistance (extresist) and writes a flat
netlist with every coupling capacitance above 0.01 fF: the commands of CACE's own `rcx` source,
run here so that one netlist (build/extract/<variant>/th_boot.spice) feeds both the check below
and the CACE runs on the extracted netlist (install() puts it where CACE looks, newer than the
layout, so CACE does not extract again). Flat on purpose: a hierarchical ext2spice (CACE's `pex`
source) hands the substrate capacitance of every top-level net to the isolated p-well net bb,
since the well is the first substrate region Magic meets in the device subcells (vhold-bb 4.1 fF
and no vhold-vss at all, against 0.3 fF and 23 fF flat).

Check: the extracted capacitance is summed per group of the sizing's assumptions
(design_inputs.yaml, `assumptions`: c_route_hold, c_route_boost, c_boost_moving, c_cb_fringe,
c_pwell_bb, c_nwell_bt, c_vhold_bb) and must lie within TOL (30 %, or 0.3 fF for the small ones)
of its assumption: each of them helps some rows and hurts others (more boost-node load slows the
switch, more bottom-plate fringe raises the boost and the stress), so the sizing must have used
the layout's own figures, not merely larger ones. Exit 1 when a group is off, 0 otherwise.
"""
import argparse
import collections
import re
import shutil
import sys
from pathlib import Path

import yaml

from . import env, magic, paths

CELL = paths.CELL_NAME
OUT = paths.BUILD / "extract"

# assumption -> (pairs of nets whose coupling capacitance it covers). Nets at vin in track (bb,
# xg, vin) move with the boosted pair gb/bt; the rest are fixed in track.
FIXED = ("vdd", "vss", "yp", "trk", "trkb", "trki", "slp", "n2", "holdi", "holdb", "holdb_pd", "vhold")
GROUPS = {
    "c_route_hold": [("vhold", n) for n in FIXED if n != "vhold"],
    "c_route_boost": [(a, n) for a in ("gb",) for n in FIXED if n != "vhold"]
                     + [("bt", n) for n in FIXED if n not in ("vhold", "vss")],
    "c_boost_moving": [(a, n) for a in ("gb", "bt") for n in ("bb", "xg", "vin")
                       if (a, n) != ("bt", "bb")],
    "c_cb_fringe": [("bt", "bb")],
    "c_pwell_bb": [("bb", n) for n in FIXED if n != "vhold"],
    "c_nwell_bt": [("bt", "vss")],
    "c_vhold_bb": [("vhold", "bb")],
}


def tcl(mag):
    # CACE's rcx commands (cace_regenerate.regenerate_netlist), with our paths
    return "\n".join([
        f"path search +{mag.parent}",
        f"load {CELL}",
        "select top cell", "expand",
        f"flatten {CELL}_flat", f"load {CELL}_flat", "select top cell",
        f"cellname delete {CELL}", f"cellname rename {CELL}_flat {CELL}",
        "extract path extfiles", "extract do unique", "extract do resistance", "extract all",
        "ext2spice lvs", "ext2spice cthresh 0.01", "ext2spice extresist on",
        f"ext2spice -p extfiles -o {CELL}.spice",
    ])


def extract(variant="ok"):
    """Flat R+C netlist of build/layout/<variant> (built first if missing). Returns its path."""
    from . import layout
    mag = layout.OUT / variant / f"{CELL}.mag"
    if not mag.is_file():
        layout.build(variant)
    folder = OUT / variant
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "extfiles").mkdir(parents=True)
    magic.run(tcl(mag), folder, "extract")
    out = folder / f"{CELL}.spice"
    if not out.is_file() or f".subckt {CELL} " not in out.read_text():
        raise env.EnvError(f"magic wrote no {CELL} subckt into {out}; see {folder / 'extract.log'}")
    return out


def install(netlist, cace_variants):
    """Copy the netlist to build/cace/<variant>/netlist/rcx/ for each CACE variant (full, short,
    ...), where CACE's `-s rcx` reads it; copied after the layout was written, it is newer."""
    out = []
    for v in cace_variants:
        dst = paths.BUILD / "cace" / v / "netlist" / "rcx" / f"{CELL}.spice"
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


def check(netlist, assumptions=None):
    """[(assumption, extracted F, assumed F, ok)] for every group."""
    a = assumptions or yaml.safe_load(paths.DESIGN_INPUTS.read_text())["assumptions"]
    caps = couplings(netlist)
    rows = []
    for name, pairs in GROUPS.items():
        total = sum(caps.get(tuple(sorted(p)), 0.0) for p in set(pairs))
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
