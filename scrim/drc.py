"""DRC of a layout on both of the kit's full decks: Magic's drc(full) (euclidean) on the .mag,
and KLayout's sky130A_mr.drc with feol, beol and offgrid on the GDS. Density and fill are not
checked on a cell (they belong to a finished tile). Nothing is waived.

    python -m scrim.drc [--variant ok]      # builds the layout first if it is missing

Prints one line per rule with the count and exits non-zero on any error of either deck.
"""
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

from . import env, magic, paths

CELL = paths.CELL_NAME


def magic_drc(folder, cell=CELL):
    """{rule text: [(x0, y0, x1, y1) um]} from Magic's full deck."""
    tcl = "\n".join([
        f"load {cell}", "select top cell", "drc style drc(full)", "drc euclidean on",
        "drc check", "drc catchup",
        'foreach {why boxes} [drc listall why] { foreach b $boxes { puts "DRCERR $b | $why" } }',
        'puts "DRCSTYLE [drc list style]"'])
    log = magic.run(tcl, folder, "drc_magic")
    out = {}
    for ln in log.splitlines():
        if ln.startswith("DRCERR "):
            b, why = ln[7:].split(" | ", 1)
            out.setdefault(why.strip(), []).append(tuple(int(v) * magic.UNIT_NM / 1000 for v in b.split()))
    return out


def klayout_drc(folder, cell=CELL):
    """{rule: [(x0, y0, x1, y1) um]} from the kit's KLayout deck (feol, beol, offgrid on)."""
    env.check(("klayout",))
    deck = env.pdk_path() / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
    folder = Path(folder)
    report = folder / "drc_klayout.lyrdb"
    report.unlink(missing_ok=True)
    cmd = ["klayout", "-b", "-r", str(deck), "-rd", f"input={folder / (cell + '.gds')}",
           "-rd", f"top_cell={cell}", "-rd", f"report={report}",
           "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1"]
    r = subprocess.run(cmd, capture_output=True, text=True, )
    (folder / "drc_klayout.log").write_text(r.stdout + r.stderr)
    if not report.is_file():
        raise env.EnvError(f"klayout DRC wrote no report (exit {r.returncode}); see {folder / 'drc_klayout.log'}")
    return read_lyrdb(report)


def read_lyrdb(path):
    out = {}
    root = ET.parse(path).getroot()
    for item in root.iter("item"):
        cat = (item.findtext("category") or "").strip("'")
        boxes = []
        for v in item.iter("value"):
            txt = v.text or ""
            nums = [float(t) for t in txt.replace("(", " ").replace(")", " ").replace(";", " ")
                    .replace(",", " ").split() if _isnum(t)]
            if len(nums) >= 4:
                xs, ys = nums[0::2], nums[1::2]
                boxes.append((min(xs), min(ys), max(xs), max(ys)))
        out.setdefault(cat, []).extend(boxes or [None])
    return out


def _isnum(t):
    try:
        float(t)
        return True
    except ValueError:
        return False


def count(result):
    return sum(len(v) for v in result.values())


def report(name, result):
    lines = [f"{name}: {count(result)} errors"]
    for why, boxes in sorted(result.items()):
        first = boxes[0]
        at = f" first at ({first[0]:.2f}, {first[1]:.2f})" if first else ""
        lines.append(f"  {len(boxes):4d}  {why}{at}")
    return lines


def run(folder):
    """Both decks on the layout in `folder`: (magic result, klayout result)."""
    return magic_drc(folder), klayout_drc(folder)


def main(argv=None):
    from . import layout

    def check(folder):
        m, k = run(folder)
        text = "\n".join(report("Magic drc(full)", m) + report("KLayout sky130A_mr.drc (feol beol offgrid)", k))
        return not (count(m) or count(k)), text
    return layout.check_cli(__doc__, argv, check)


if __name__ == "__main__":
    sys.exit(main())
