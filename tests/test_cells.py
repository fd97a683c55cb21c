"""The contract every cell of the shelf meets, checked over every discovered cell.

A cell is a folder cells/<name>/ with a manifest.yaml (cells/_template/README.md says what the
flow calls in it). Every cell must have:
- a manifest naming the folder, its pins in subcircuit order with direction and kind, and the
  nets the checks need; a well-formed spec.yaml and design_inputs.yaml;
- its generated views committed and current: the CACE datasheet (what the writer makes from the
  spec, and field by field what the spec says), the bench templates, the xschem schematic and
  symbol (what the writer draws from the sizing table), the LEF;
- the same pins, with the same directions, in the manifest, the symbol, the schematic's LVS
  netlist, the LEF and the layout (Magic's ports, in order);
- every planted fault mapped to the check that must catch it: each layout variant to a check,
  each schematic or extracted-netlist fault to spec rows that exist.
And the flow names no cell: no discovered cell's name appears anywhere in scrim/.
"""
import os
import re
import subprocess
import sys

import pytest
import yaml

from scrim import cells, paths

CELLS = sorted(cells.discover())
REQUIRED_FILES = ("manifest.yaml", "spec.yaml", "design_inputs.yaml", "sizing.yaml")
DIR_OF = {"in": "in", "out": "out", "inout": "inout"}


@pytest.fixture(params=CELLS)
def cell(request):
    c = cells.use(request.param)
    yield c
    cells._current = None


def test_shelf_has_cells():
    assert CELLS


def test_required_files(cell):
    for f in REQUIRED_FILES:
        assert (cell.dir / f).is_file(), f
    for p in (cell.datasheet, cell.schematic, cell.symbol, cell.lef):
        assert p.is_file(), p
    assert list(cell.templates.glob("*.sch"))


def test_spec_and_datasheet_agree(cell):
    from scrim import dscheck, spec
    ds = yaml.safe_load(cell.datasheet.read_text())
    assert dscheck.mismatches(spec.load(), ds) == []


def test_generated_views_are_current(cell):
    from scrim import benches, cace_run, schematic
    assert yaml.safe_load(cell.datasheet.read_text()) == cace_run.datasheet()
    assert benches.stale() == []
    sizing = yaml.safe_load(cell.sizing_table.read_text())
    assert schematic.schematic_text(sizing) == cell.schematic.read_text()
    assert schematic.symbol_text() == cell.symbol.read_text()


def _symbol_pins(cell):
    return re.findall(r"\{name=(\S+) dir=(\S+)\}", cell.symbol.read_text())


def _lef_pins(cell):
    text = cell.lef.read_text()
    return re.findall(r"^\s*PIN (\S+)", text, re.M)


def _netlist_pins(cell):
    from scrim import schematic
    text = schematic.netlist(cell.schematic, lvs=True).read_text().replace("\n+", " ")
    m = re.search(rf"^\.subckt {cell.name} (.*)$", text, re.M | re.I)
    return m.group(1).split()


def _layout_ports(cell):
    from scrim import layout
    mag = layout.build("ok").dir / f"{cell.name}.mag"
    lines = mag.read_text().splitlines()
    ports = {}
    for a, b in zip(lines, lines[1:]):
        if a.startswith(("rlabel", "flabel")) and b.startswith("port "):
            ports[int(b.split()[1])] = a.split()[-1]
    return [ports[k] for k in sorted(ports)]


def test_same_pins_everywhere(cell):
    pins = cell.pins
    assert [(p, DIR_OF[cell.direction(p)]) for p in pins] == _symbol_pins(cell)
    assert sorted(_lef_pins(cell)) == sorted(pins)
    assert _netlist_pins(cell) == pins
    assert _layout_ports(cell) == pins


def test_every_planted_fault_has_its_check(cell):
    from scrim import spec
    rows = set(spec.load()["rows"])
    fp = cell.module("floorplan")
    if fp is not None:
        assert set(fp.VARIANTS) - {"ok"} == set(fp.FAULT_CHECK), "layout variant without a check"
    faults = cell.module("faults") or cell.module("datasheet")
    for table in ("FAULTS", "RCX_FAULTS"):
        for key, f in (getattr(faults, table, None) or {}).items():
            must_fail = f[3]
            assert must_fail and set(must_fail) <= rows | {"stress"}, (table, key, must_fail)


def test_flow_names_no_cell():
    hits = []
    for p in sorted((paths.ROOT / "scrim").rglob("*")):
        if p.is_file() and p.suffix in (".py", ".tcl", ".md", ".yaml", ""):
            text = p.read_text(errors="replace")
            for name in cells.names():
                for i, line in enumerate(text.splitlines(), 1):
                    if re.search(rf"\b{re.escape(name)}\b", line):
                        hits.append(f"{p.relative_to(paths.ROOT)}:{i}: {name}")
    assert hits == []


def _run(args, environ=None):
    return subprocess.run(args, cwd=paths.ROOT, capture_output=True, text=True,
                          env={**os.environ, **(environ or {})})


def test_unknown_cell_is_one_line_naming_the_known_cells():
    p = _run(["make", "-s", "datasheet", "CELL=nokit"])
    lines = [ln for ln in (p.stdout + p.stderr).splitlines() if ln.startswith("scrim:")]
    assert p.returncode != 0 and len(lines) == 1, p.stdout + p.stderr
    assert "nokit" in lines[0] and all(c in lines[0] for c in CELLS)


@pytest.mark.parametrize("field", cells.REQUIRED)
def test_manifest_missing_a_field_is_one_line(tmp_path, field):
    good = yaml.safe_load((cells.CELLS / CELLS[0] / cells.MANIFEST).read_text())
    for name in CELLS:
        (tmp_path / name).mkdir()
        (tmp_path / name / cells.MANIFEST).write_text(yaml.safe_dump({**good, "name": name}))
    broken = tmp_path / "brokencell"
    broken.mkdir()
    (broken / cells.MANIFEST).write_text(yaml.safe_dump({k: v for k, v in {**good, "name": "brokencell"}.items()
                                                         if k != field}))
    p = _run([sys.executable, "-m", "scrim.cells", "brokencell"], {"SCRIM_CELLS": str(tmp_path)})
    lines = p.stderr.strip().splitlines()
    assert p.returncode == 2 and len(lines) == 1, p.stderr
    assert "brokencell" in lines[0] and f"no {field}" in lines[0] and "known cells" in lines[0]
