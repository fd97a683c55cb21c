"""The CACE bench templates of a cell (xschem .sch), written from the cell's bench descriptions.

`python -m scrim.benches --write` regenerates cells/<cell>/cace/templates/tb_*.sch; a test
checks that the committed templates are what this module writes. Every bench instantiates the
cell's symbol (x1) with an ideal source on every pin that is not an output (the supply at
CACE{vdd}, ground at 0, each input from the bench's stimulus) and a load capacitor on every
output; the library, the common header and the one-thread line are the flow's, the stimulus and
the .control the cell's (cells/<cell>/benches.py: `benches()`, {bench: dict(text, <pin>: stimulus,
control, and lib, extra, pre_control, <pin>_ref where needed)}; optional SOURCES, the order of the
sources, and LOADS, {output pin: capacitance}).

Every transient bench hands its raw file to scrim/post.py (`post_call`), which measures the
bench's figures (the cell's measure.py) and the invariants (stress, hold, sleep power) on that
transient. See scrim/post.py.
"""
import argparse
import re
import sys

from . import cells, paths

TMAX = 0.1e-9                 # largest time step: 10 points a ns for the stress monitor's 1 ns hold

# the library: the kit's combined library, one section per file (scrim.spice.section_lib, written
# by scrim.cace_run before every CACE run into build/lib/<library folder>/): ngspice reads every
# section's files of a .lib file, 5.4 s a deck for the combined library against 0.2 s for one
# section, figures bit-identical (cells/<cell>/docs/runtime.md). CACE{root} is the repository.
SECTIONS = "build/lib"


def lib_line(section, library="combined"):
    """The `.lib` line of one section of a library the flow splits (library: the folder name of
    the library file, `combined` for the kit's, `corners` for scrim.corners')."""
    return f".lib CACE{{root}}/{SECTIONS}/{library}/{section}.lib.spice {section}\n"


def libraries():
    """Write the one-section files the benches' library lines name: every section of the kit's
    combined library and of the flow's corner library (scrim.corners). {section: path}."""
    from . import corners, env, spice
    out = spice.section_libs(env.combined_lib(), paths.ROOT / SECTIONS / "combined")
    out.update(spice.section_libs(corners.library(), paths.ROOT / SECTIONS / "corners"))
    return out


LIB = ("* the kit's combined library, the corner's section on its own (loads in 0.2 s, not 5.5)\n"
       + lib_line("CACE{corner}"))
THREADS = ("* one thread per ngspice run: CACE runs the simulations in parallel, each in its own\n"
           "* run folder (-j); more threads than cores spin\n"
           "set num_threads=1\n")
WRITE_RAW = "write CACE{simpath}/tran.raw\n"
LOAD = "CACE{c_load}"         # an output's load unless the cell's LOADS names another


def head(cell):
    """The lines after the library: the DUT, temperature, gmin, integration method and, for a
    cell with a hold node, its start at ground."""
    text = (".include CACE{DUT_path}\n.temp CACE{temperature}\n"
            "* leakage matters in every bench (droop, sleep tail): default gmin adds ~2 pA a node\n"
            ".option gmin=CACE{gmin}\n"
            "* gear: the trapezoidal rule rings +-30 mV step to step on stiff nodes (seen at 1 ns steps)\n"
            ".option method=gear\n"
            "* reltol 1e-5, not the default 1e-3: at 1e-3 the independent cross-check (scrim.crosscheck)\n"
            "* found settling 11 % low (ss/1.62/85 extracted 0.860 mV; 0.970 at 1e-5, 0.988 at 1e-6), the\n"
            "* 0.3 ns holdb spike 60 mV low and the supply charge 3 % low; 1e-5 costs ~17 % of CPU\n"
            ".option reltol=1e-5\n")
    hold = cell.nets("hold")
    if hold:
        gnd = cell.pins_of("ground")[0]
        text += (f"* {hold} starts at {gnd}, as after a long sleep: the DC level of the floating hold node is\n"
                 "* otherwise whatever the solver lands on (the extracted netlist once started at 40 V)\n"
                 f".ic v({hold})=0\n")
    return text


def post_call(bench, conds="", write=True):
    """The .control lines that hand the transient's raw file to scrim/post.py with the supply
    and the bench's conditions `conds` (key=CACE{...} ...); write=False when the bench wrote the
    raw file earlier, before other analyses replaced the current plot."""
    return ((WRITE_RAW if write else "") +
            "* measurements and invariants in Python (scrim/post.py): see the module's docstring\n"
            f"shell CACE{{root}}/.venv/bin/python CACE{{root}}/scrim/post.py {bench} CACE{{simpath}}/tran.raw "
            "CACE{DUT_path} CACE{simpath}/CACE{filename}_CACE{N}.data "
            f"vdd=CACE{{vdd}} {conds}\n").replace("  ", " ")


def source_name(pin):
    """The bench source on a pin: Vdd on vdd, Vtrk on trk (ngspice reads its current as
    i(vdd), i(vtrk))."""
    return pin[0].upper() + pin[1:] if pin[0] in "vV" else f"V{pin}"


def sources(cell):
    """Pins that get a source, in the templates' order: the cell's SOURCES, else supplies,
    grounds, then inputs in the manifest's order. Every pin but the outputs, once."""
    want = [p for p in cell.pins if cell.direction(p) != "out"]
    order = cell.hook("benches", "SOURCES")
    if order is None:
        order = cell.pins_of("power") + cell.pins_of("ground") + [
            p for p in want if p not in cell.pins_of("power") + cell.pins_of("ground")]
    if sorted(order) != sorted(want):
        raise cells.CellError(f"cell {cell.name}: benches.SOURCES {list(order)} is not every pin but the outputs {want}")
    return list(order)


def symbol_pins(cell):
    """[(pin, x, y)] of the symbol's pin boxes (centres), in the symbol's order."""
    out = []
    for m in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)", cell.symbol.read_text(), re.M):
        x1, y1, x2, y2 = (float(v) for v in m.groups()[:4])
        out.append((m[5], (x1 + x2) / 2, (y1 + y2) / 2))
    return out


def _num(v):
    return f"{v:g}"


def _esc(s):
    return s.replace("{", "\\{").replace("}", "\\}")


def _source(x, name, value, net, i, ref="GND"):
    return (f"C {{devices/vsource.sym}} {x} 0 0 0 {{name={name}\nvalue=\"{_esc(value)}\"\nsavecurrent=false}}\n"
            f"N {x} -30 {x} -60 {{lab={net}}}\n"
            f"C {{devices/lab_pin.sym}} {x} -60 0 0 {{name=l{i} sig_type=std_logic lab={net}}}\n"
            f"N {x} 30 {x} 60 {{lab={ref}}}\n"
            + (f"C {{devices/gnd.sym}} {x} 60 0 0 {{name=l{i + 1} lab=GND}}\n" if ref == "GND" else
               f"C {{devices/lab_pin.sym}} {x} 60 0 0 {{name=l{i + 1} sig_type=std_logic lab={ref}}}\n"))


def sch(name, d, cell=None):
    """The template of bench `name` (description d) of the cell."""
    cell = cell or cells.current()
    out = ["v {xschem version=3.4.7 file_version=1.2\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n",
           f"T {{{cell.name} {_esc(d['text'])}\n(CACE template written by python -m scrim.benches)}} "
           "0 -400 0 0 0.3 0.3 {}\n",
           f"C {{{cell.symbol.name}}} 0 0 0 0 {{name=x1}}\n"]
    # a wire 60 out from each pin of the symbol, away from its body, and the pin's label
    for i, (net, x, y) in enumerate(symbol_pins(cell)):
        dx, dy = (60 if x > 0 else -60, 0) if abs(x) >= abs(y) else (0, 60 if y > 0 else -60)
        flip = 1 if dx > 0 else 0
        x1, y1, x2, y2 = (_num(v) for v in (x, y, x + dx, y + dy))
        out.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}\n"
                   f"C {{devices/lab_pin.sym}} {x2} {y2} 0 {flip} {{name=p{i} sig_type=std_logic lab={net}}}\n")
    srcs = sources(cell)
    for k, pin in enumerate(srcs):
        kind = cell.manifest["pins"][pin]["kind"]
        value = "CACE{vdd}" if kind == "power" else "0" if kind == "ground" else d[pin]
        out.append(_source(400 + 120 * k, source_name(pin), value, pin, 10 + 2 * k, d.get(f"{pin}_ref", "GND")))
    loads = cell.hook("benches", "LOADS", {})
    lab = max(30, 10 + 2 * len(srcs))
    for i, pin in enumerate(p for p in cell.pins if cell.direction(p) == "out"):
        x, n = 400 + 120 * (len(srcs) + i), lab + 2 * i
        out.append(f"C {{devices/capa.sym}} {x} 0 0 0 {{name=Cl{i or ''} value={_esc(loads.get(pin, LOAD))} m=1}}\n"
                   f"N {x} -30 {x} -60 {{lab={pin}}}\n"
                   f"C {{devices/lab_pin.sym}} {x} -60 0 0 {{name=l{n} sig_type=std_logic lab={pin}}}\n"
                   f"N {x} 30 {x} 60 {{lab=GND}}\n"
                   f"C {{devices/gnd.sym}} {x} 60 0 0 {{name=l{n + 1} lab=GND}}\n")
    code = (d.get("lib", LIB) + head(cell) + d.get("extra", "") + ".control\n" + THREADS
            + d.get("pre_control", "") + d["control"] + ".endc\n")
    assert '"' not in code
    out.append(f"C {{devices/code_shown.sym}} 0 240 0 0 {{name=sim only_toplevel=false value=\"\n{_esc(code)}\"}}\n")
    return "".join(out)


def _benches(cell):
    fn = cell.hook("benches", "benches")
    if fn is None:
        raise cells.CellError(f"cell {cell.name} has no benches.py with benches(): no datasheet benches")
    return fn()


def write(folder=None, cell=None):
    """Write the cell's templates (default: the current cell's, into its cace/templates)."""
    cell = cell or cells.current()
    folder = folder or cell.templates
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, d in _benches(cell).items():
        p = folder / f"tb_{name}.sch"
        p.write_text(sch(name, d, cell))
        written.append(p)
    return written


def stale(folder=None, cell=None):
    """Templates that differ from what write() would produce (or are missing / extra)."""
    cell = cell or cells.current()
    folder = folder or cell.templates
    want = {f"tb_{n}.sch": sch(n, d, cell) for n, d in _benches(cell).items()}
    have = {p.name: p.read_text() for p in folder.glob("tb_*.sch")}
    return sorted(n for n in set(want) | set(have) if want.get(n) != have.get(n))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--write", action="store_true")
    a = ap.parse_args(argv)
    try:
        if a.write:
            for p in write():
                print(f"scrim: wrote {p.relative_to(paths.ROOT)}")
            return 0
        s = stale()
    except cells.CellError as e:
        print(f"scrim: {e}", file=sys.stderr)
        return 2
    print("scrim: templates up to date" if not s else f"scrim: stale templates: {s}")
    return 1 if s else 0


if __name__ == "__main__":
    sys.exit(main())
