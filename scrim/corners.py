"""FET corners crossed with capacitor/resistor corners: one ngspice library generated from the
kit's combined library, for any cell.

    python -m scrim.corners [--out FILE]

The kit's combined library ($PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice) has the FET
corners tt ss ff sf fs with nominal resistors and capacitors, and ll hh (hl lh) with tt FETs and
low/high resistors and capacitors; it has no slow FETs with high capacitance. Every one of its
sections is the same recipe: the switches (.param MC_MM_SWITCH, MC_PR_SWITCH, corner_factor,
process_mc_factor, mismatch_factor), the FET, resistor and capacitor parameter files of
continuous/, the continuous/models_*.spice files, the legacy discrete models of the FET corner
(corners/<fet>.spice, corners/<fet>/specialized_cells.spice) and the discrete resistor/capacitor
models of the R/C corner (rescap/res_<r>__cap_<c>.spice and its __lin file).

library() writes one library (default build/corners/pairs.lib, not a cell's: every cell may use
it) with a section `<fet>_<cap>` for each FET corner (FET_CORNERS) and capacitor corner
(CAP_CORNERS). A section is the kit's own section of the FET corner with its resistor/capacitor
lines (RC_FILES) taken from the kit's section of that capacitor corner (RC_SECTION: ll for
cap_low, tt for cap_nom, hh for cap_high), so the resistor corner follows the capacitor corner as
in the kit's ll/hh, and every include path made absolute into the kit (the file lives outside
it). Nothing of the kit is copied by hand: `tt_cap_nom` is the kit's `tt` line for line,
`tt_cap_low` its `ll`, `tt_cap_high` its `hh`; a kit whose sections do not have that shape is a
CornerError, never a guessed library.

The Monte Carlo section gets the same treatment: `mc_<cap>` is the kit's `mc` (process
variation switched on, the kit's global and mismatch statistics) with the resistor/capacitor
parameter files of the capacitor corner (the kit's mc section has no discrete rescap lines), so a
Monte Carlo can run at a capacitor corner; `mc_cap_nom` is the kit's mc line for line.

Use: `.lib <library()> <section(fet, cap)>` in a deck (`.lib <library()> mc_<cap>` for the
Monte Carlo); a deck loads it faster as one section per file (scrim.spice.section_lib).
"""
import argparse
import os
import re
import sys
from pathlib import Path

from . import env, paths

FET_CORNERS = ("tt", "ss", "ff", "sf", "fs")
CAP_CORNERS = ("cap_low", "cap_nom", "cap_high")
# the kit's section (tt FETs) whose resistor/capacitor files each capacitor corner takes
RC_SECTION = {"cap_low": "ll", "cap_nom": "tt", "cap_high": "hh"}
MC_SECTION = "mc"           # the kit's Monte Carlo section
MC_KINDS = ("res_params", "cap_params")   # the R/C lines it has (no discrete rescap models)
# the include lines that choose the resistor/capacitor corner, one of each in every section
RC_FILES = {
    "res_params": re.compile(r"continuous/parameters_res_\w+\.spice$"),
    "cap_params": re.compile(r"continuous/parameters_cap_\w+\.spice$"),
    "rescap": re.compile(r"rescap/res_[a-z]+__cap_[a-z]+\.spice$"),
    "rescap_lin": re.compile(r"rescap/res_[a-z]+__cap_[a-z]+__lin\.spice$"),
}
DEFAULT = paths.BUILD / "corners" / "pairs.lib"
INCLUDE = re.compile(r"^\.(include|inc)\s+(\"?)([^\"\s]+)\2\s*$", re.I)


class CornerError(env.EnvError):
    pass


def section(fet, cap):
    """The library's section name for FET corner `fet` and capacitor corner `cap`."""
    if fet not in FET_CORNERS:
        raise CornerError(f"unknown FET corner {fet!r} (known: {' '.join(FET_CORNERS)})")
    if cap not in CAP_CORNERS:
        raise CornerError(f"unknown capacitor corner {cap!r} (known: {' '.join(CAP_CORNERS)})")
    return f"{fet}_{cap}"


def mc_section(cap):
    """The library's Monte Carlo section name at capacitor corner `cap`."""
    if cap not in CAP_CORNERS:
        raise CornerError(f"unknown capacitor corner {cap!r} (known: {' '.join(CAP_CORNERS)})")
    return f"{MC_SECTION}_{cap}"


def sections():
    """[(fet, cap, name)] of every FET-corner section of the library, in its order (the
    Monte Carlo sections, mc_sections(), follow them)."""
    return [(f, c, section(f, c)) for f in FET_CORNERS for c in CAP_CORNERS]


def mc_sections():
    """[(cap, name)] of the Monte Carlo sections."""
    return [(c, mc_section(c)) for c in CAP_CORNERS]


def kit_sections(lib=None):
    """{name: [line]} of the kit's combined library (the lines between .lib NAME and .endl,
    blank and comment lines dropped)."""
    lib = Path(lib or env.combined_lib())
    out, cur = {}, None
    for raw in lib.read_text().splitlines():
        ln = raw.strip()
        if not ln or ln.startswith("*"):
            continue
        f = ln.split()
        if f[0].lower() == ".lib" and len(f) == 2:
            cur = out.setdefault(f[1], [])
        elif f[0].lower() == ".endl":
            cur = None
        elif cur is not None:
            cur.append(ln)
    return out


def _kind(line):
    """Which RC_FILES kind an include line is (None for any other line)."""
    m = INCLUDE.match(line)
    if not m:
        return None
    kinds = [k for k, rx in RC_FILES.items() if rx.search(m[3])]
    return kinds[0] if kinds else None


def _rc_lines(kit, name, kinds=tuple(RC_FILES)):
    """{kind: line} of a kit section's resistor/capacitor includes (exactly one of each of
    `kinds`, none of the others)."""
    if name not in kit:
        raise CornerError(f"the kit's combined library has no section {name!r}")
    got = {}
    for ln in kit[name]:
        k = _kind(ln)
        if k:
            if k in got:
                raise CornerError(f"the kit's section {name} includes two {k} files")
            got[k] = ln
    miss = [k for k in kinds if k not in got]
    extra = [k for k in got if k not in kinds]
    if extra:
        raise CornerError(f"the kit's section {name} includes a {', '.join(extra)} file")
    if miss:
        raise CornerError(f"the kit's section {name} has no {', '.join(miss)} include")
    return got


def _absolute(line, base):
    """An include line with its path made absolute (relative paths are the kit's folder's);
    the file must exist."""
    m = INCLUDE.match(line)
    if not m:
        return line
    path = Path(m[3]) if os.path.isabs(m[3]) else base / m[3]
    if not path.is_file():
        raise CornerError(f"the kit's combined library includes {m[3]}, which is not in {base}")
    return f'.include "{path}"'


def body(fet, cap, kit=None, lib=None):
    """The lines of section(fet, cap): the kit's section `fet` with its resistor/capacitor
    includes replaced by those of the kit's RC_SECTION[cap], include paths absolute."""
    name = section(fet, cap)
    lib = Path(lib or env.combined_lib())
    kit = kit if kit is not None else kit_sections(lib)
    ref = RC_SECTION[cap]
    rc = _rc_lines(kit, ref)
    base = _rc_lines(kit, fet)
    # the kit's shape this rests on: its FET sections use the nominal R/C files (those of tt),
    # and the R/C reference section is tt's FETs (every other line the same as tt's)
    if base != _rc_lines(kit, "tt"):
        raise CornerError(f"the kit's section {fet} does not use the nominal resistors and capacitors of tt")
    if [ln for ln in kit[ref] if not _kind(ln)] != [ln for ln in kit["tt"] if not _kind(ln)]:
        raise CornerError(f"the kit's section {ref} is not tt's FETs with other resistors and capacitors")
    lines = [rc[_kind(ln)] if _kind(ln) else ln for ln in kit[fet]]
    return [f".lib {name}"] + [_absolute(ln, lib.parent) for ln in lines] + [f".endl {name}"]


def mc_body(cap, kit=None, lib=None):
    """The lines of mc_section(cap): the kit's mc section with its resistor/capacitor parameter
    includes replaced by those of the kit's RC_SECTION[cap], include paths absolute."""
    name = mc_section(cap)
    lib = Path(lib or env.combined_lib())
    kit = kit if kit is not None else kit_sections(lib)
    rc = _rc_lines(kit, RC_SECTION[cap])
    if _rc_lines(kit, MC_SECTION, MC_KINDS) != {k: v for k, v in _rc_lines(kit, "tt").items() if k in MC_KINDS}:
        raise CornerError(f"the kit's section {MC_SECTION} does not use the nominal resistors and capacitors of tt")
    lines = [rc[_kind(ln)] if _kind(ln) else ln for ln in kit[MC_SECTION]]
    return [f".lib {name}"] + [_absolute(ln, lib.parent) for ln in lines] + [f".endl {name}"]


def text(lib=None):
    """The whole library file's text."""
    lib = Path(lib or env.combined_lib())
    kit = kit_sections(lib)
    head = [f"* FET corner x capacitor/resistor corner sections, generated by scrim.corners from",
            f"* {lib}",
            "* (do not edit: regenerated when stale). Section <fet>_<cap>: the kit's section <fet> with",
            "* the resistor/capacitor files of the kit's " +
            ", ".join(f"{RC_SECTION[c]} ({c})" for c in CAP_CORNERS) + ".",
            "* Sections: " + " ".join(n for *_, n in sections() + mc_sections()), ""]
    out = list(head)
    for fet, cap, _ in sections():
        out += body(fet, cap, kit, lib) + [""]
    for cap, _ in mc_sections():
        out += mc_body(cap, kit, lib) + [""]
    return "\n".join(out)


def library(out=None):
    """The library file (written when missing or not what the kit gives now). Returns its
    absolute path (decks run in their own folders)."""
    out = Path(out or DEFAULT).resolve()
    want = text()
    if out.is_file() and out.read_text() == want:
        return out
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(f".{out.name}.{os.getpid()}")      # parallel runs never read half a file
    tmp.write_text(want)
    os.replace(tmp, out)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", help=f"library file (default {DEFAULT.relative_to(paths.ROOT)})")
    a = ap.parse_args(argv)
    try:
        path = library(a.out)
    except env.EnvError as e:
        print(f"scrim: {e}", file=sys.stderr)
        return 2
    print(f"scrim: corner library {path}: " + " ".join(n for *_, n in sections() + mc_sections()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
