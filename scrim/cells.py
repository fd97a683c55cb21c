"""The shelf's cells, found by convention: every folder cells/<name>/ with a manifest.yaml is a
cell (folders whose name starts with '_' are templates, not cells).

A cell's files live at fixed places inside its folder (Cell's properties); its own design code
is Python modules in the folder, imported as cells.<name>.<module> (`Cell.hook`: a module or an
attribute the cell lacks falls back to the flow's default, as a technology module is looked up
before the generic one).

Which cell a flow command works on: `use(name)`, else $SCRIM_CELL (the Makefile's CELL), else
the only cell on the shelf. An unknown name, or a manifest without a required field, is one
CellError naming what is wrong and the known cells.
"""
import importlib
import os
import sys
from pathlib import Path

import yaml

from . import env, paths

CELLS = Path(os.environ.get("SCRIM_CELLS") or paths.ROOT / "cells")    # $SCRIM_CELLS: tests only
MANIFEST = "manifest.yaml"
REQUIRED = ("name", "description", "pins", "nets")
DIRECTIONS = ("in", "out", "inout")
KINDS = ("signal", "clock", "power", "ground")


class CellError(env.EnvError):
    pass


def _check(folder, m):
    """What is wrong with a manifest (empty when usable)."""
    if not isinstance(m, dict):
        return ["manifest is not a mapping"]
    out = [f"no {f}" for f in REQUIRED if not m.get(f)]
    if out:
        return out
    if m["name"] != folder.name:
        out.append(f"name {m['name']!r} is not the folder's name {folder.name!r}")
    if not isinstance(m["pins"], dict):
        return out + ["pins is not a mapping"]
    for p, d in m["pins"].items():
        if not isinstance(d, dict) or d.get("direction") not in DIRECTIONS or d.get("kind") not in KINDS:
            out.append(f"pin {p}: needs direction ({'/'.join(DIRECTIONS)}) and kind ({'/'.join(KINDS)})")
    return out


class Cell:
    """One cell folder: its manifest and the places of its files."""

    def __init__(self, folder):
        self.dir = Path(folder)
        path = self.dir / MANIFEST
        try:
            m = yaml.safe_load(path.read_text())
        except (OSError, yaml.YAMLError) as e:
            raise CellError(f"cell {self.dir.name}: cannot read {MANIFEST} ({type(e).__name__})") from None
        bad = _check(self.dir, m)
        if bad:
            raise CellError(f"cell {self.dir.name}: {MANIFEST}: " + "; ".join(bad))
        self.manifest = m
        self.name = m["name"]

    def __repr__(self):
        return f"Cell({self.name})"

    # --- the manifest -------------------------------------------------------------------
    @property
    def pins(self):
        """Pin names in the subcircuit's order."""
        return list(self.manifest["pins"])

    def pins_of(self, kind):
        return [p for p, d in self.manifest["pins"].items() if d["kind"] == kind]

    def direction(self, pin):
        return self.manifest["pins"][pin]["direction"]

    def nets(self, what):
        """A list (or name) of nets the checks need: clock, fixed, internal, hold."""
        return self.manifest["nets"].get(what)

    # --- files, by convention -----------------------------------------------------------
    spec = property(lambda self: self.dir / "spec.yaml")
    design_inputs = property(lambda self: self.dir / "design_inputs.yaml")
    sizing_table = property(lambda self: self.dir / "sizing.yaml")
    data = property(lambda self: self.dir / "data")
    device_table = property(lambda self: self.dir / "data" / "device_char.json")
    cace = property(lambda self: self.dir / "cace")
    datasheet = property(lambda self: self.dir / "cace" / f"{self.name}.yaml")
    templates = property(lambda self: self.dir / "cace" / "templates")
    xschem = property(lambda self: self.dir / "xschem")
    schematic = property(lambda self: self.dir / "xschem" / f"{self.name}.sch")
    symbol = property(lambda self: self.dir / "xschem" / f"{self.name}.sym")
    lef = property(lambda self: self.dir / "lef" / f"{self.name}.lef")
    veriloga = property(lambda self: self.dir / "veriloga" / f"{self.name}.va")
    docs = property(lambda self: self.dir / "docs")
    plots = property(lambda self: self.dir / "docs" / "plots")
    build = property(lambda self: paths.BUILD / self.name)

    def rel(self, path):
        """A path of the cell relative to the repository (as CACE datasheets name them)."""
        return os.path.relpath(path, paths.ROOT)

    # --- the cell's own code ------------------------------------------------------------
    def has_module(self, module):
        return (self.dir / f"{module}.py").is_file()

    def module(self, module):
        """cells.<name>.<module>, or None when the cell has no such file."""
        if not self.has_module(module):
            return None
        return importlib.import_module(f"cells.{self.name}.{module}")

    def hook(self, module, attr, default=None):
        """The cell's module.attr, else `default` (the flow's own)."""
        mod = self.module(module)
        return getattr(mod, attr, default) if mod is not None else default


def names(root=None):
    """Names of the cell folders (manifest.yaml present; '_' folders are templates)."""
    return sorted(d.name for d in Path(root or CELLS).iterdir()
                  if d.is_dir() and not d.name.startswith("_") and (d / MANIFEST).is_file())


def discover(root=None):
    """{name: Cell} of every cell on the shelf (a malformed manifest raises CellError)."""
    return {n: Cell(Path(root or CELLS) / n) for n in names(root)}


_current = None


def use(name):
    """Make `name` the current cell of this process; returns it."""
    global _current
    _current = get(name)
    return _current


def get(name):
    known = names()
    if name not in known:
        raise CellError(f"no cell {name!r} on the shelf (known cells: {', '.join(known) or 'none'})")
    try:
        return Cell(CELLS / name)
    except CellError as e:
        raise CellError(f"{e} (known cells: {', '.join(known)})") from None


def current():
    """The cell this process works on: use(), else $SCRIM_CELL, else the only cell."""
    if _current is not None:
        return _current
    name = os.environ.get("SCRIM_CELL")
    if name:
        return get(name)
    known = names()
    if len(known) != 1:
        raise CellError(f"{len(known)} cells on the shelf ({', '.join(known)}): name one (CELL=... or $SCRIM_CELL)")
    return get(known[0])


def run_hook(module, what, argv, args_for=None):
    """A flow entry point that hands the command line to the current cell's module.main(argv);
    one line and exit 2 when there is no current cell or it has no such module. `args_for`:
    {argv: attribute of the module holding the arguments to use instead} (the main job's)."""
    try:
        cell = current()
    except CellError as e:
        print(f"scrim: {e}", file=sys.stderr)
        return 2
    fn = cell.hook(module, "main")
    if fn is None:
        print(f"scrim: cell {cell.name} has no {what} (cells/{cell.name}/{module}.py with main(argv))",
              file=sys.stderr)
        return 2
    attr = (args_for or {}).get(tuple(argv))
    return fn(list(cell.hook(module, attr, [])) if attr else argv)


def main(argv=None):
    """`python -m scrim.cells [NAME ...]`: check the named cells (default: every cell) and print
    their names, one line; exit 2 with one line naming what is wrong and the known cells."""
    argv = sys.argv[1:] if argv is None else argv
    try:
        got = [get(n) for n in argv] if argv else list(discover().values())
        if not got:
            raise CellError(f"no cell on the shelf (no {CELLS}/*/{MANIFEST})")
    except CellError as e:
        print(f"scrim: {e}", file=sys.stderr)
        return 2
    print(" ".join(c.name for c in got))
    return 0


if __name__ == "__main__":
    sys.exit(main())
