"""LVS of the layout against the xschem schematic: Magic extraction (ext2spice lvs) and netgen
with the kit's sky130A setup. netgen always exits 0, so its report, its stdout and its JSON
report are read here (verdict): a pass is "Circuits match uniquely." with no property error,
every pin matched, every cell of our own compared device by device and none of them a black box
or empty. The reader is tested on real netgen runs of tests/cases/netgen/ (tests/test_lvs_reader.py).

    python -m scrim.lvs [--variant ok]
    python -m scrim.lvs --write-fixtures     # re-run netgen on tests/cases/netgen/

Exit 0 on a clean match, 1 on anything else (with the reason).
"""
import json
import re
import subprocess
import sys
from pathlib import Path

from . import cells, env, layout, magic, paths, schematic
from .kit import sky130 as kit


def extract(folder, cell=None):
    """Layout netlist for LVS (build folder only) of the layout `cell` (default: the current
    cell's name) in `folder`."""
    cell = cell or cells.current().name
    tcl = "\n".join([f"load {cell}", "extract path extfiles", "extract all",
                     "ext2spice lvs", "ext2spice -p extfiles -o lvs_layout.spice"])
    (Path(folder) / "extfiles").mkdir(exist_ok=True)
    magic.run(tcl, folder, "extract_lvs")
    out = Path(folder) / "lvs_layout.spice"
    if not out.is_file():
        raise env.EnvError(f"magic wrote no {out}")
    return out


def schematic_netlist(cell=None):
    """The cell's xschem schematic as an LVS netlist (a .subckt of the cell)."""
    return schematic.netlist((cell or cells.current()).schematic, lvs=True)


def netgen(layout_spice, schem_spice, folder, cell=None):
    """Run netgen with the kit's setup in `folder` on the top cell `cell` (default: the current
    cell's name). Returns (report path, stdout+stderr); the JSON report is written next to the
    report (report_json(report path))."""
    env.check(("netgen",))
    cell = cell or cells.current().name
    setup = kit.netgen_setup()
    folder = Path(folder)
    out = folder / "lvs.out"
    for old in (out, report_json(out)):
        old.unlink(missing_ok=True)
    cmd = ["netgen", "-batch", "lvs", f"{layout_spice} {cell}", f"{schem_spice} {cell}",
           str(setup), out.name, "-json"]          # run in `folder`: the report lands there
    r = subprocess.run(cmd, capture_output=True, text=True, cwd=folder)
    (folder / "netgen.log").write_text(r.stdout + r.stderr)
    if not out.is_file():
        said = [ln for ln in (r.stdout + r.stderr).splitlines() if re.match(r"(?i)(cannot|error|no such)", ln)]
        raise env.EnvError(f"netgen wrote no report ({'; '.join(said) or 'no reason given'}); "
                           f"see {folder / 'netgen.log'}")
    return out, r.stdout + r.stderr


def report_json(report):
    """Where netgen's -json writes its JSON report: the report's name with .json."""
    return Path(report).with_suffix(".json")


# The reason signoff.caught() looks for to tell a missized device from a wiring fault.
PROPERTY_ERRORS = "property errors were found"

# The kit's device names (sky130_fd_pr__nfet_01v8, ...) are lower case. netgen sees them as
# placeholder cells (they have no .subckt), calls them black boxes and says they "contain no
# devices" in every report, clean ones included. Magic's wrapper cells carry an upper-case
# suffix (sky130_fd_pr__nfet_01v8_Q6PBMQ) and are our own: an empty one is a fault.
KIT_DEVICE = kit.KIT_DEVICE


def kit_device(name):
    return bool(KIT_DEVICE.fullmatch(name))


def _devices(pairs):
    """'class x n, ...' sorted by class: one wording for the JSON and the stdout counts."""
    return ", ".join(f"{c} x{n}" for c, n in sorted((str(c), int(n)) for c, n in pairs)) or "none"


def _props(side):
    """'instance k=v ...' of one side of a JSON property error."""
    if not side:
        return "-"
    inst, kv = side[0], side[1] if len(side) > 1 else []
    return " ".join([str(inst)] + [f"{k}={v}" for k, v in kv])


def _pin_tables(report):
    """{cell: [(layout pin, schematic pin)]} from the report's "Subcircuit pins:" tables."""
    tables, lines = {}, report.splitlines()
    for i, ln in enumerate(lines):
        if ln.strip() != "Subcircuit pins:" or i + 1 >= len(lines):
            continue
        head = re.match(r"Circuit 1: (\S+)\s*\|Circuit 2: (\S+)", lines[i + 1])
        if not head:
            continue
        rows = tables.setdefault(head.group(1), [])
        for row in lines[i + 3:]:
            if set(row.strip()) <= {"-"}:
                break
            left, _, right = row.partition("|")
            rows.append((left.strip(), right.replace("**Mismatch**", "").strip()))
    return tables


def _contents(log):
    """{cell: {side: (device count, [(class, n)], nets)}} from the "Contents of circuit N"
    blocks that netgen writes only to its stdout."""
    out = {}
    pat = re.compile(r"Contents of circuit ([12]):\s+Circuit: '([^']+)'\n"
                     r"Circuit \S+ contains (\d+) device instances\.\n"
                     r"((?:\s+Class: .*\n)*)"
                     r"Circuit contains (\d+) nets")
    for m in pat.finditer(log):
        classes = re.findall(r"Class: (\S+)\s+instances:\s+(\d+)", m.group(4))
        out.setdefault(m.group(2), {})[m.group(1)] = (int(m.group(3)), classes, int(m.group(5)))
    return out


def verdict(report_text, log_text="", json_text=None):
    """(ok, reasons) from netgen's report, its stdout (`log_text`) and its JSON report
    (`json_text`; None when not at hand, "" when netgen wrote none).

    A pass needs all of: the final result "Circuits match uniquely."; no property error; every
    cell compared device by device with the same devices and nets on both sides and every pin
    matched by name; no cell of our own that is a black box or has no devices. The kit's device
    placeholders are black boxes with no devices in every report and are not faults.
    Not read: "Cell pin lists are equivalent" (printed for every device class, failing reports
    included), which proves nothing."""
    reasons = []

    def add(r):
        if r not in reasons:
            reasons.append(r)

    report, log = report_text or "", log_text or ""
    final = re.findall(r"Final result:\s*(.*)", report) or re.findall(r"Final result:\s*(.*)", log)
    if not final:
        add("no final result in netgen's report")
    elif final[-1].strip().rstrip(".") != "Circuits match uniquely":
        add("final result: " + final[-1].strip())
    if "Property errors were found" in report + log:
        add(PROPERTY_ERRORS)
    if re.search(r"^Netlists do not match", report, re.M):
        add("netlists do not match")
    if re.search(r"failed pin matching|match uniquely with port errors", report):
        add("pin matching failed")

    cells = []                           # JSON entries of cells compared device by device
    if json_text is not None:
        data = []
        if not json_text.strip():
            add("netgen wrote no JSON report")
        else:
            try:
                data = json.loads(json_text)
            except ValueError:
                add("netgen's JSON report does not parse")
        cells = [c for c in data if isinstance(c, dict) and "name" in c] if isinstance(data, list) else []
    for c in cells:
        name = c["name"][0]
        lay, sch = c.get("devices", [[], []])
        if sorted(map(tuple, lay)) != sorted(map(tuple, sch)):
            add(f"{name}: devices differ (layout {_devices(lay)}; schematic {_devices(sch)})")
        nets = c.get("nets", [0, 0])
        if nets[0] != nets[1]:
            add(f"{name}: net count differs (layout {nets[0]}, schematic {nets[1]})")
        if c.get("badnets") or c.get("badelements"):
            add(f"{name}: netlists do not match ({len(c.get('badnets', []))} net and "
                f"{len(c.get('badelements', []))} device groups unmatched)")
        for pair in c.get("properties", []):
            add(PROPERTY_ERRORS)
            lay_p, sch_p = (list(pair) + [None, None])[:2]
            add(f"{name}: property error: layout {_props(lay_p)} / schematic {_props(sch_p)}")

    # Pins: the JSON's lists for every cell compared by devices, the report's tables otherwise.
    pins = {c["name"][0]: list(zip(*c["pins"])) for c in cells if len(c.get("pins", [])) == 2}
    for cell, rows in _pin_tables(report).items():
        if cell in pins:   # the table pairs a renamed pin with its partner, which the JSON drops
            pins[cell] += [(a, b + " (**Mismatch**)") for a, b in rows if a != b and "(no " not in a + b]
        else:
            pins[cell] = rows
    for cell, rows in pins.items():
        for left, right in rows:
            if left != right:
                add(f"pin mismatch in {cell}: layout {left or '-'} / schematic {right or '-'}")

    bb = re.findall(r"(?i)cell (\S+) is a placeholder, treated as a black box", report) + \
        re.findall(r"(?i)Circuit [12] cell (\S+) is a black box", report) + \
        [n for pair in re.findall(r"(?i)Circuit 1 cell (\S+) and Circuit 2 cell (\S+) are black boxes", report)
         for n in pair]
    for name in bb:
        if not kit_device(name):
            add(f"black box: {name} (our own cell, compared by its pins only)")
    for name in re.findall(r"^Circuit (\S+) contains no devices\.", log, re.M):
        if not kit_device(name):
            add(f"{name} contains no devices (netgen's stdout)")
    for name, sides in _contents(log).items():
        if kit_device(name) or len(sides) != 2:
            continue
        (n1, c1, k1), (n2, c2, k2) = sides["1"], sides["2"]
        if n1 != n2 or sorted(c1) != sorted(c2):
            add(f"{name}: devices differ (layout {_devices(c1)}; schematic {_devices(c2)})")
        if k1 != k2:
            add(f"{name}: net count differs (layout {k1}, schematic {k2})")
    for ln in log.splitlines():
        if "*** MISMATCH ***" in ln:
            add("netgen's stdout: " + ln.strip())
    compared = {c["name"][0] for c in cells} | set(re.findall(r"Subcircuit summary:\nCircuit 1: (\S+)", report))
    for a, _ in re.findall(r"Device classes (\S+) and (\S+) are equivalent", report):
        if not kit_device(a) and a not in compared:
            add(f"{a} was compared by its pins only (no device of it compared)")
    return (not reasons), reasons


def run(folder):
    """Extract the layout in `folder` and compare it with the schematic. Returns
    (ok, reasons, report path)."""
    lay = extract(folder)
    sch = schematic_netlist()
    out, log = netgen(lay, sch, folder)
    js = report_json(out)
    ok, reasons = verdict(out.read_text(), log, js.read_text() if js.is_file() else "")
    return ok, reasons, out


# The reader's test cases: hand-written netlist pairs (top cell tcell) and netgen's output on
# each, committed as fixtures (tests/test_lvs_reader.py).
CASES = paths.ROOT / "tests" / "cases" / "netgen"
FIXTURES = paths.ROOT / "tests" / "fixtures" / "netgen"
CASE_TOP = "tcell"
FIXTURE_FILES = ("report.txt", "report.json", "stdout.txt")


def run_case(case_dir, folder, cell=CASE_TOP):
    """netgen on a case folder's layout.spice and schem.spice, run in `folder`. Returns
    {fixture file name: text}: the report, its JSON and netgen's stdout."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for f in ("layout.spice", "schem.spice"):
        (folder / f).write_text((Path(case_dir) / f).read_text())
    out, log = netgen("layout.spice", "schem.spice", folder, cell)
    js = report_json(out)
    return dict(zip(FIXTURE_FILES, (out.read_text(), js.read_text() if js.is_file() else "", log)))


def write_fixtures():
    """Re-run every case of tests/cases/netgen/ and rewrite tests/fixtures/netgen/."""
    for case in sorted(d for d in CASES.iterdir() if d.is_dir()):
        texts = run_case(case, paths.BUILD / "netgen_cases" / case.name)
        (FIXTURES / case.name).mkdir(parents=True, exist_ok=True)
        for f, t in texts.items():
            (FIXTURES / case.name / f).write_text(t)
        ok, reasons = verdict(texts["report.txt"], texts["stdout.txt"], texts["report.json"])
        print(f"{case.name}: {'pass' if ok else 'FAIL: ' + '; '.join(reasons)}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv == ["--write-fixtures"]:
        try:
            return write_fixtures()
        except env.EnvError as e:
            print(f"scrim: {e}", file=sys.stderr)
            return 2

    def check(folder):
        ok, reasons, out = run(folder)
        return ok, f"scrim: LVS {'match' if ok else 'FAIL'} ({out})" + "".join(f"\n  {r}" for r in reasons)
    return layout.check_cli(__doc__, argv, check)


if __name__ == "__main__":
    sys.exit(main())
