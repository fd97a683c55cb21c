"""SPICE subcircuit of a cell written from its sizing table (scrim.schematic draws the same
circuit in xschem; this netlist serves hand-analysis cross-checks and benches). The pins, in
the subcircuit's order, are the manifest's; the subcircuit is named after the cell."""
import yaml

from . import cells


def subckt(sizing=None, name=None, cell=None):
    """.subckt text of `sizing` (default: the cell's sizing.yaml); cell defaults to the current one."""
    cell = cell or cells.current()
    name = name or cell.name
    s = sizing or yaml.safe_load(cell.sizing_table.read_text())
    # source/drain extent: the same figure the characterization used (xschem's sky130 default)
    ext = yaml.safe_load(cell.design_inputs.read_text())["characterization"]["diff_ext"]
    out = [f".subckt {name} {' '.join(cell.pins)}"]
    for n, d in s["devices"].items():
        w, l, nf = d["w"], d["l"], d["nf"]
        ad, pd = w * ext, 2 * (w + ext)
        out.append(f"X{n} {d['d']} {d['g']} {d['s']} {d['b']} sky130_fd_pr__{d['type']} L={l} W={w} nf={nf} "
                   f"ad={ad:.4f} as={ad:.4f} pd={pd:.4f} ps={pd:.4f} nrd=0 nrs=0 sa=0 sb=0 sd=0 mult={d['mult']} m={d['mult']}")
    for n, c in s["capacitors"].items():
        out.append(f"X{n} {c['top']} {c['bot']} sky130_fd_pr__{c['type']} W={c['w']} L={c['l']} MF=1 m=1")
    out.append(f".ends {name}")
    return "\n".join(out) + "\n"


def mismatches(sizing, text):
    """Devices of the sizing table whose netlist line is missing or differs in nets, W or L."""
    text = text.replace("\n+", " ")  # xschem wraps long instance lines as '+' continuations
    lines = {ln.split()[0][1:]: ln.split() for ln in text.splitlines() if ln.startswith("X")}
    out = []
    for n, d in sizing["devices"].items():
        f = lines.get(n)
        if f is None:
            out.append(f"{n}: missing")
            continue
        params = dict(p.split("=", 1) for p in f[6:] if "=" in p)
        if f[1:5] != [d["d"], d["g"], d["s"], d["b"]] or f[5] != f"sky130_fd_pr__{d['type']}" \
                or float(params["W"]) != d["w"] or float(params["L"]) != d["l"]:
            out.append(f"{n}: {' '.join(f[:6])} W={params['W']} L={params['L']}")
    for n, c in sizing["capacitors"].items():
        f = lines.get(n)
        params = dict(p.split("=", 1) for p in (f or [])[4:] if "=" in p)
        if f is None or f[1:3] != [c["top"], c["bot"]] or float(params["W"]) != c["w"] or float(params["L"]) != c["l"]:
            out.append(f"{n}: missing or differs")
    return out
