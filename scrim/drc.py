"""DRC of a layout on both of the kit's full decks: Magic's drc(full) (euclidean) on the .mag,
and KLayout's sky130A_mr.drc with feol, beol and offgrid on the GDS. Density and fill are not
checked on a cell (they belong to a finished tile). Nothing is waived.

    python -m scrim.drc [--variant ok]      # builds the layout first if it is missing

Prints one line per rule with the count and exits non-zero on any error of either deck.

A run is read as a verdict only when it shows that the full deck ran to its end:
- Magic: the script prints the DRC style and the metric that were in force when the check ran
  and its total error-tile count at the end; the style must be drc(full), the metric euclidean,
  and the count must be nil exactly when no error is listed. Anything else raises DrcRunError.
- KLayout: the tool must exit 0 and write a report that holds every rule category the deck
  defines for the sections asked for (feol, beol, offgrid: read from the deck itself, so a run
  whose flags were dropped or that stopped early does not read as zero errors); no report, an
  unreadable one or one missing a category raises DrcRunError.
DrcRunError is an env.EnvError: the command line exits 2 on it, and sign-off stops.
"""
import re
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

from . import cells, env, layout, magic
from .kit import sky130 as kit

MAGIC_STYLE = kit.MAGIC_DRC_STYLE
SECTIONS = kit.KLAYOUT_DRC_SECTIONS
THREADS = 2          # the KLayout deck's own default is 4
LIST_MARGIN = kit.DRC_LIST_MARGIN     # um round the cell that Magic checks and lists


def _name(cell):
    """The layout's cell name: `cell` as given, else the current cell's."""
    return cell or cells.current().name


class DrcRunError(env.EnvError):
    """A DRC run whose output cannot be read as a verdict (wrong deck, unfinished run)."""


# --- Magic --------------------------------------------------------------------------------
def magic_script(cell=None, style=MAGIC_STYLE):
    """The Magic DRC script; `style` other than drc(full) only to test the reader."""
    cell = _name(cell)
    return "\n".join([
        # the box is the area checked and listed: the cell grown by more than any rule's reach
        # (an error box can lie outside the cell's bounding box: a width error on the cell's
        # edge was counted but not listed with the box on the bounding box)
        f"load {cell}", "select top cell", f"box grow c {LIST_MARGIN}um",
        f"drc style {style}", "drc euclidean on",
        "drc check", "drc catchup",
        'puts "DRCSTYLE [drc list style]"',
        'puts "DRCMETRIC"', "drc euclidean",          # prints "DRC measurements are Euclidean."
        'foreach {why boxes} [drc listall why] { foreach b $boxes { puts "DRCERR $b | $why" } }',
        'puts "DRCCOUNT [drc list count total]"'])


def read_magic_log(log, where="magic DRC"):
    """{rule text: [(x0, y0, x1, y1) um]} from the log of magic_script; DrcRunError unless the
    log shows drc(full), euclidean, and a total count equal to the boxes listed."""
    lines = log.splitlines()
    style = [ln[9:].strip() for ln in lines if ln.startswith("DRCSTYLE ")]
    if style != [MAGIC_STYLE]:
        raise DrcRunError(f"{where}: DRC style {style[0] if style else 'not printed'!r} ran, "
                          f"not {MAGIC_STYLE}: no verdict")
    i = lines.index("DRCMETRIC") if "DRCMETRIC" in lines else -1
    if i < 0 or i + 1 >= len(lines) or lines[i + 1].strip() != "DRC measurements are Euclidean.":
        raise DrcRunError(f"{where}: the check did not run with euclidean measurement: no verdict")
    out, n = {}, 0
    for ln in lines:
        if ln.startswith("DRCERR "):
            b, why = ln[7:].split(" | ", 1)
            out.setdefault(why.strip(), []).append(tuple(int(v) * magic.UNIT_NM / 1000 for v in b.split()))
            n += 1
    total = [ln[9:].strip() for ln in lines if ln.startswith("DRCCOUNT ")]
    if len(total) != 1 or not total[0].isdigit():
        raise DrcRunError(f"{where}: no total error count printed (the run did not finish): no verdict")
    if (int(total[0]) == 0) != (n == 0):       # tiles and listed boxes differ in number; not in nil
        raise DrcRunError(f"{where}: Magic counts {total[0]} error tiles but listed {n} errors: no verdict")
    return out


def magic_drc(folder, cell=None, style=MAGIC_STYLE):
    """{rule text: [(x0, y0, x1, y1) um]} from Magic's full deck on folder/cell.mag."""
    cell = _name(cell)
    log = magic.run(magic_script(cell, style), folder, "drc_magic")
    return read_magic_log(log, f"magic DRC of {Path(folder) / cell}")


# --- KLayout --------------------------------------------------------------------------------
def deck():
    return kit.klayout_drc_deck()


def deck_categories(sections=SECTIONS, path=None):
    """The rule categories (output names) the KLayout deck writes for the given sections, with
    seal, floating-metal off and the SRAM exclusion on, as the command line runs it. Read from
    the deck: a line-by-line walk over its if/else/end blocks."""
    flags = {"FEOL": "feol" in sections, "BEOL": "beol" in sections, "OFFGRID": "offgrid" in sections,
             **kit.KLAYOUT_DRC_FLAGS}
    stack, out = [], []
    for ln in Path(path or deck()).read_text().splitlines():
        s = ln.strip()
        if s.startswith("#"):
            continue
        s = s.split(" #")[0].strip()
        m = re.match(r"if\s+(.+?)$", s)
        if m:
            stack.append([m.group(1), flags.get(m.group(1))])
            continue
        if s == "else" and stack:
            stack[-1][1] = None if stack[-1][1] is None else not stack[-1][1]
            continue
        if re.match(r"end\b", s) and stack:
            stack.pop()
            continue
        if stack and all(v is True for _, v in stack) and any(c in ("FEOL", "BEOL", "OFFGRID") for c, _ in stack):
            out += re.findall(r"""\.output\(\s*["']([^"']+)["']""", s)
    return sorted(set(out))


def klayout_drc(folder, cell=None, sections=SECTIONS, gds=None):
    """{rule: [(x0, y0, x1, y1) um]} from the kit's KLayout deck (feol, beol, offgrid on) on
    folder/cell.gds; `sections` other than all three only to test the reader."""
    env.check(("klayout",))
    cell = _name(cell)
    folder = Path(folder).resolve()          # KLayout resolves a relative report path elsewhere
    gds = Path(gds or folder / (cell + ".gds")).resolve()
    report = folder / "drc_klayout.lyrdb"
    report.unlink(missing_ok=True)
    cmd = ["klayout", "-b", "-r", str(deck()), "-rd", f"input={gds}",
           "-rd", f"top_cell={cell}", "-rd", f"report={report}", "-rd", f"thr={THREADS}"]
    for s in sections:
        cmd += ["-rd", f"{s}=1"]
    r = subprocess.run(cmd, capture_output=True, text=True)
    log = folder / "drc_klayout.log"
    log.write_text(r.stdout + r.stderr)
    if r.returncode != 0 or not report.is_file():
        raise DrcRunError(f"klayout DRC {'wrote no report' if not report.is_file() else 'failed'} "
                          f"(exit {r.returncode}); see {log}: no verdict")
    return read_lyrdb(report)


def read_lyrdb(path, sections=SECTIONS):
    """{rule: [(x0, y0, x1, y1) um or None]}, one entry per item of the report; DrcRunError if
    the report is missing, unreadable, or lacks a rule category of the sections that ran."""
    path = Path(path)
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as e:
        raise DrcRunError(f"KLayout report {path} unreadable ({e}): no verdict")
    if root.tag != "report-database":
        raise DrcRunError(f"{path} is not a KLayout report database: no verdict")
    have = {(c.findtext("name") or "").strip() for c in root.iter("category")}
    missing = [c for c in deck_categories(sections) if c not in have]
    if missing:
        raise DrcRunError(f"KLayout report {path} lacks {len(missing)} of the deck's rule categories for "
                          f"{'/'.join(sections)} (first {', '.join(missing[:3])}): the run did not finish "
                          "or ran without those sections: no verdict")
    out = {}
    for item in root.iter("item"):
        cat = (item.findtext("category") or "").strip().strip("'")
        nums = []
        for v in item.iter("value"):
            nums += [float(t) for t in re.findall(r"-?\d+(?:\.\d+)?(?:e-?\d+)?", v.text or "")]
        xs, ys = nums[0::2], nums[1::2]
        mult = item.findtext("multiplicity") or "1"
        out.setdefault(cat, []).extend([(min(xs), min(ys), max(xs), max(ys)) if len(nums) >= 2 else None]
                                       * max(1, int(mult) if mult.strip().isdigit() else 1))
    return out


# --- verdict --------------------------------------------------------------------------------
def count(result):
    return sum(len(v) for v in result.values())


def report(name, result):
    lines = [f"{name}: {count(result)} errors"]
    for why, boxes in sorted(result.items()):
        first = boxes[0]
        at = f" first at ({first[0]:.2f}, {first[1]:.2f})" if first else ""
        lines.append(f"  {len(boxes):4d}  {why}{at}")
    return lines


def run(folder, cell=None):
    """Both decks on the layout in `folder`: (magic result, klayout result)."""
    return magic_drc(folder, cell), klayout_drc(folder, cell)


def gate(folder, cell=None):
    """The DRC gate: (passed, text); passed only if both full decks ran and found nothing."""
    m, k = run(folder, cell)
    text = "\n".join(report("Magic drc(full)", m) + report("KLayout sky130A_mr.drc (feol beol offgrid)", k))
    return not (count(m) or count(k)), text


def main(argv=None):
    return layout.check_cli(__doc__, argv, gate)


if __name__ == "__main__":
    sys.exit(main())
