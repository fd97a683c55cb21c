"""Look-ups in a cell's device characterization table (data/device_char.json, written by
scrim.characterize over the grid of the cell's design_inputs.yaml).

The flow keeps these because they belong to the table's format, not to any circuit: the table
is written here by scrim.characterize, and any cell's hand analysis reads it the same way
(Ron, channel charge, off-current, junction capacitance per instance W/L, corner and
temperature; the MIM fit). A cell's own sizing model (cells/<name>/sizing.py) builds on them.
"""
import bisect
import json
import math

import numpy as np

from . import cells, env

K_B = 1.380649e-23      # J/K, for the kT/C figures of a hand model


class Char:
    """Look-ups in the characterization table (per instance W/L, never per-um scaled)."""

    def __init__(self, table):
        self.t = table
        self.vgs = np.array(table["vgs"])
        self.vds = np.array(table["vds_off"])
        self.vsb = [float(v) for v in table["meta"]["vsb"]]

    def entry(self, typ, w, l, corner, temp):
        key = f"{typ}_w{w:g}_l{l:g}"
        if key not in self.t["devices"]:
            raise KeyError(f"{key} is not characterized: add it to design_inputs characterization")
        return self.t["devices"][key]["corners"][corner][str(temp)]

    def ron(self, typ, w, l, corner, temp, vgs, vsb=0.0):
        e = self.entry(typ, w, l, corner, temp)
        logr = [np.interp(vgs, self.vgs, np.log(e["ron"][f"{v:g}"])) for v in self.vsb]
        return float(np.exp(np.interp(vsb, self.vsb, logr)))

    def ron_table(self, typ, w, l, corner, temp):
        """(vgs grid, vsb grid, log Ron[vsb][vgs]) for fast scalar look-ups in a time loop."""
        e = self.entry(typ, w, l, corner, temp)
        return list(self.vgs), self.vsb, [list(np.log(e["ron"][f"{v:g}"])) for v in self.vsb]

    def qch(self, typ, w, l, corner, temp, vgs):
        return float(np.interp(vgs, self.vgs, self.entry(typ, w, l, corner, temp)["qch"]))

    def ioff(self, typ, w, l, corner, temp, vds):
        e = self.entry(typ, w, l, corner, temp)
        return float(np.exp(np.interp(abs(vds), self.vds[1:], np.log(e["ioff"][1:])))) if vds else 0.0

    def cj(self, typ, w, l, corner, temp, v=0.0):
        return float(np.interp(abs(v), self.vds, self.entry(typ, w, l, corner, temp)["cj"]))

    def qj(self, typ, w, l, corner, temp, v):
        """Junction charge for a reverse-bias change 0 -> v: integral of Cj."""
        x = np.linspace(0, abs(v), 16)
        c = np.interp(x, self.vds, self.entry(typ, w, l, corner, temp)["cj"])
        return float(np.sum((c[1:] + c[:-1]) / 2 * np.diff(x)))

    def mim(self, side_w, side_l, corner="tt", temp=27):
        f = self.t["mim"][corner][str(temp)]
        return f["ca_per_um2"] * side_w * side_l + f["cp_per_um"] * 2 * (side_w + side_l)

    def mim_side(self, c, corner="tt", temp=27):
        """Side of the square MIM giving capacitance c."""
        f = self.t["mim"][corner][str(temp)]
        a, b = f["ca_per_um2"], 4 * f["cp_per_um"]
        return (-b + math.sqrt(b * b + 4 * a * c)) / (2 * a)


def bilinear(xs, ys, z, x, y):
    """z[i][j] at (xs[i], ys[j]), interpolated at (x, y) inside the grid (scalar, no numpy):
    the look-up a time loop makes in Char.ron_table's grids."""
    i = min(max(bisect.bisect_right(xs, x) - 1, 0), len(xs) - 2)
    j = min(max(bisect.bisect_right(ys, y) - 1, 0), len(ys) - 2)
    fx = (x - xs[i]) / (xs[i + 1] - xs[i])
    fy = (y - ys[j]) / (ys[j + 1] - ys[j])
    a = z[i][j] + (z[i][j + 1] - z[i][j]) * fy
    b = z[i + 1][j] + (z[i + 1][j + 1] - z[i + 1][j]) * fy
    return a + (b - a) * fx


def load(cell=None):
    """Char of a cell's committed table (default: the current cell); one EnvError when missing."""
    cell = cell or cells.current()
    path = cell.device_table
    if not path.is_file():
        raise env.EnvError(f"{path} missing: run `make characterize`")
    return Char(json.loads(path.read_text()))
