"""Checks the machine before any job: EDA tools on PATH and the SKY130 kit.

Every failure is one line naming what is missing, never a traceback.
"""
import os
import shutil
import sys
from pathlib import Path

TOOLS = ("ngspice", "xschem", "magic", "netgen", "klayout", "openvaf")


class EnvError(RuntimeError):
    """The machine lacks something the flow needs."""


def missing_tools(tools=TOOLS):
    return [t for t in tools if shutil.which(t) is None]


def pdk_path():
    """$PDK_ROOT/$PDK, checked to hold sky130A with its combined ngspice library."""
    root, pdk = os.environ.get("PDK_ROOT"), os.environ.get("PDK")
    unset = [n for n, v in (("PDK_ROOT", root), ("PDK", pdk)) if not v]
    if unset:
        raise EnvError(f"environment variable {' and '.join('$' + u for u in unset)} not set "
                       "(expected $PDK_ROOT/$PDK to hold sky130A)")
    path = Path(root) / pdk
    if not path.is_dir():
        raise EnvError(f"kit {pdk} ($PDK) not found: no folder {path} under $PDK_ROOT "
                       "(the shelf is drawn for sky130A)")
    if pdk != "sky130A":
        raise EnvError(f"$PDK is {pdk!r}; the shelf is drawn for sky130A")
    if not (path / "libs.tech" / "combined" / "sky130.lib.spice").is_file():
        raise EnvError(f"{path} does not hold sky130A (libs.tech/combined/sky130.lib.spice missing)")
    return path


def combined_lib():
    """The combined sky130 model library: loads in ~2.5 s against ~10 s for libs.tech/ngspice."""
    return pdk_path() / "libs.tech" / "combined" / "sky130.lib.spice"


def check(tools=TOOLS):
    """Raise EnvError naming everything missing."""
    miss = missing_tools(tools)
    if miss:
        raise EnvError("missing EDA tool(s) on PATH: " + ", ".join(miss))
    pdk_path()


def main():
    try:
        check()
    except EnvError as e:
        print(f"scrim: {e}", file=sys.stderr)
        return 2
    print(f"scrim: tools found ({', '.join(TOOLS)}); kit {pdk_path()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
