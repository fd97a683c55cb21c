"""LVS of the layout against the xschem schematic: Magic extraction (ext2spice lvs) and netgen
with the kit's sky130A setup. netgen always exits 0, so its report is read here: a pass is
"Circuits match uniquely." with no property error, every pin matched and no black box.

    python -m scrim.lvs [--variant ok]

Exit 0 on a clean match, 1 on anything else (with the reason).
"""
import re
import subprocess
import sys
from pathlib import Path

from . import env, magic, paths, schematic

CELL = paths.CELL_NAME


def extract(folder, cell=CELL):
    """Layout netlist for LVS (build folder only)."""
    tcl = "\n".join([f"load {cell}", "extract path extfiles", "extract all",
                     "ext2spice lvs", "ext2spice -p extfiles -o lvs_layout.spice"])
    (Path(folder) / "extfiles").mkdir(exist_ok=True)
    magic.run(tcl, folder, "extract_lvs")
    out = Path(folder) / "lvs_layout.spice"
    if not out.is_file():
        raise env.EnvError(f"magic wrote no {out}")
    return out


def schematic_netlist():
    return schematic.netlist(paths.CELL / "xschem" / f"{CELL}.sch", lvs=True)


def netgen(layout_spice, schem_spice, folder, cell=CELL):
    env.check(("netgen",))
    setup = env.pdk_path() / "libs.tech" / "netgen" / "sky130A_setup.tcl"
    folder = Path(folder)
    out = folder / "lvs.out"
    out.unlink(missing_ok=True)
    cmd = ["netgen", "-batch", "lvs", f"{layout_spice} {cell}", f"{schem_spice} {cell}",
           str(setup), str(out), "-json"]
    r = subprocess.run(cmd, capture_output=True, text=True, cwd=folder)
    (folder / "netgen.log").write_text(r.stdout + r.stderr)
    if not out.is_file():
        raise env.EnvError(f"netgen wrote no report; see {folder / 'netgen.log'}")
    return out, r.stdout + r.stderr


def verdict(report_text, log_text=""):
    """(ok, reasons): reads netgen's report the way a designer would."""
    text = report_text + "\n" + log_text
    reasons = []
    final = re.findall(r"Final result:\s*(.*)", text)
    if not final:
        reasons.append("no final result in netgen's report")
    elif not any("Circuits match uniquely" in f for f in final):
        reasons.append("final result: " + final[-1].strip())
    if "Property errors were found" in text:
        reasons.append("property errors were found")
    if re.search(r"Netlists do not match", text):
        reasons.append("netlists do not match")
    if re.search(r"(?i)pins? .*(mismatch|do not match)|Cell pin lists .* altered", text) and \
            "Cell pin lists are equivalent" not in text:
        reasons.append("pin lists differ")
    for m in re.finditer(r"Cell (\S+) .*(black box|is a black box)", text):
        reasons.append(f"black box: {m.group(1)}")
    if "Cell pin lists are equivalent" not in text and "Circuits match uniquely" in text:
        reasons.append("pin lists were not reported equivalent")
    return (not reasons), reasons


def run(folder):
    """Extract the layout in `folder` and compare it with the schematic. Returns
    (ok, reasons, report path)."""
    lay = extract(folder)
    sch = schematic_netlist()
    out, log = netgen(lay, sch, folder)
    ok, reasons = verdict(out.read_text(), log)
    return ok, reasons, out


def main(argv=None):
    from . import layout

    def check(folder):
        ok, reasons, out = run(folder)
        return ok, f"scrim: LVS {'match' if ok else 'FAIL'} ({out})" + "".join(f"\n  {r}" for r in reasons)
    return layout.check_cli(__doc__, argv, check)


if __name__ == "__main__":
    sys.exit(main())
