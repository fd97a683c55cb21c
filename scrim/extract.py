"""Parasitic extraction of the current cell's layout (R and C, flat) and the check that the
sizing's parasitic assumptions cover it.

    python -m scrim.extract [--variant ok] [--style hrhc|lrlc|hrlc|lrhc|nom] [--netlist FILE]

Extraction: Magic flattens the cell, extracts with resistance (extresist) and writes a flat
netlist with every coupling capacitance above 0.01 fF: the commands of CACE's own `rcx` source,
run here so that one netlist (build/<cell>/extract/<variant>/<cell>.spice) feeds both the check
below and the CACE runs on the extracted netlist (install() puts it where CACE looks, newer than
the layout, so CACE does not extract again). Flat on purpose: a hierarchical ext2spice (CACE's
`pex` source) hands the substrate capacitance of every top-level net to the first substrate
region Magic meets in the device subcells, an isolated p-well's net if the cell has one (a few
fF on the wrong net, and none to the real substrate).

RC corners (`style`): the kit's Magic tech file has the extraction style ngspice with variants
(hrhc) high R and high C, (lrlc), (hrlc), (lrhc), and () the nominal one, Magic's default. With a
style the script sets `extract style ngspice(<style>)` before `extract all` (extresist, run by
`extract all` under `extract do resistance`, takes its sheet resistances from the same style) and
writes into build/<cell>/extract/<variant>_<style>; Magic's own word for the style it extracted
with (`extract list style`, and the style line of the .ext file) is checked. Without a style the
script and the folder are today's (nominal: ngspice(), Magic's default). `nom` asks for ngspice()
by name, into <variant>_nom.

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


# RC-corner extraction styles: our name -> Magic's style (the kit tech file's ngspice variants)
STYLES = {"hrhc": "ngspice(hrhc)", "lrlc": "ngspice(lrlc)", "hrlc": "ngspice(hrlc)",
          "lrhc": "ngspice(lrhc)", "nom": "ngspice()"}
STYLE_MARK = "SCRIM-EXTRACT-STYLE"


def style_name(style):
    """Our name of an extraction style (None: today's, no style set), given ours or Magic's."""
    if style is None:
        return None
    by_magic = {v: k for k, v in STYLES.items()}
    if style in STYLES or style in by_magic:
        return by_magic.get(style, style)
    raise env.EnvError(f"unknown extraction style {style!r} (known: {', '.join(STYLES)}, "
                       f"or Magic's {', '.join(STYLES.values())})")


def out_dir(variant="ok", cell=None, style=None):
    """Where the extraction of a layout variant goes: build/<cell>/extract/<variant>, or
    <variant>_<style> for an RC-corner style."""
    style = style_name(style)
    return (cell or cells.current()).build / "extract" / (variant if style is None else f"{variant}_{style}")


def tcl(mag, name, style=None):
    # CACE's rcx commands (cace_regenerate.regenerate_netlist), with our paths; a style is set
    # before anything is extracted and Magic's current style printed for extract() to check
    style = style_name(style)
    chosen = [] if style is None else [f"extract style {STYLES[style]}",
                                       f'puts "{STYLE_MARK} [extract list style]"']
    return "\n".join([
        f"path search +{mag.parent}",
        f"load {name}",
        "select top cell", "expand",
        f"flatten {name}_flat", f"load {name}_flat", "select top cell",
        f"cellname delete {name}", f"cellname rename {name}_flat {name}",
        *chosen,
        "extract path extfiles", "extract do unique", "extract do resistance", "extract all",
        "ext2spice lvs", "ext2spice cthresh 0.01", "ext2spice extresist on",
        f"ext2spice -p extfiles -o {name}.spice",
    ])


def extract(variant="ok", style=None):
    """Flat R+C netlist of the current cell's layout variant (built first if missing) in
    out_dir(variant, style=style), extracted with Magic's style STYLES[style] (None: Magic's
    default, the nominal ngspice()). Returns its path."""
    style = style_name(style)
    cell = cells.current()
    name = cell.name
    mag = layout.out_dir(variant, cell) / f"{name}.mag"
    if not mag.is_file():
        layout.build(variant)
    folder = out_dir(variant, cell, style)
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "extfiles").mkdir(parents=True)
    log = magic.run(tcl(mag, name, style), folder, "extract")
    if style is not None:
        said = re.findall(rf"^{STYLE_MARK} (.*)$", log, re.M)
        ext = folder / "extfiles" / f"{name}.ext"
        used = re.findall(r"^style (\S+)$", ext.read_text(), re.M) if ext.is_file() else []
        if said != [STYLES[style]] or used != [STYLES[style]]:
            raise env.EnvError(f"magic did not extract with style {STYLES[style]} (it says {said or 'nothing'}, "
                               f"the .ext file {used or 'nothing'}); see {folder / 'extract.log'}")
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


def resistances(netlist):
    """{net: ohm}: the sum of the extracted resistors inside each net (both ends on the net or
    its resistor sub-nodes net.nK / net.tK), a measure of its wiring's resistance."""
    text = Path(netlist).read_text().replace("\n+", " ")
    units = {"k": 1e3, "m": 1e-3, "meg": 1e6}
    out = collections.Counter()
    for line in text.splitlines():
        tok = line.split()
        if len(tok) < 4 or tok[0][0] not in "rR":
            continue
        a, b = (re.sub(r"\.[nt]\d+$", "", t).lower() for t in tok[1:3])
        m = re.fullmatch(r"([\d.eE+-]+)(meg|[km]?)(ohm)?", tok[3], re.I)
        if m and a == b:
            out[a] += float(m[1]) * units.get(m[2].lower(), 1.0)
    return dict(out)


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
    ap.add_argument("--style", choices=list(STYLES),
                    help="RC-corner extraction style (Magic's ngspice(<style>); default: the nominal, as always)")
    ap.add_argument("--netlist", help="check this netlist instead of extracting the layout")
    a = ap.parse_args(argv)
    try:
        net = Path(a.netlist) if a.netlist else extract(a.variant, a.style)
        rows = check(net)
    except env.EnvError as e:
        print(f"scrim: {e}", file=sys.stderr)
        return 2
    print(f"scrim: extracted netlist {net}" + (f" (style {STYLES[a.style]})" if a.style and not a.netlist else ""))
    print(f"{'assumption':16s} {'extracted':>10s} {'assumed':>10s}")
    for name, got, want, ok in rows:
        print(f"{name:16s} {got * 1e15:8.2f} fF {want * 1e15:8.2f} fF  {'ok' if ok else 'OFF'}")
    bad = [r[0] for r in rows if not r[3]]
    print(f"scrim: parasitics {'as the sizing assumed' if not bad else 'NOT as assumed: ' + ', '.join(bad)}"
          f" (tolerance {TOL:.0%} or {TOL_ABS * 1e15:g} fF)")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
