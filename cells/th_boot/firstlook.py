"""First transient of the sized netlist: a few 3 MHz track/hold cycles with full-scale input
steps at tt, 27 C and vdd max, read by the stress monitor. Milestone 1 uses it to check the
hand analysis in motion; the schematic benches replace it. The internal nets it
records are the manifest's `internal` nets; its run folder is build/<cell>/firstlook."""
from pathlib import Path

import numpy as np

from scrim import cells, env, netlist, spice, stress

CELL = cells.Cell(Path(__file__).resolve().parent)


def internal():
    """The internal nets a first transient looks at (manifest nets: internal)."""
    return list(CELL.nets("internal"))


def deck(spec, sizing, vdd, corner="tt", temp=27, edge=1e-9):
    c = spec["conditions"]
    per = 1 / c["f_sample"]
    lo, hi, tt = c["vin_min"], c["vin_max"], c["t_track"]
    t0 = 100e-9
    # vin steps to the other end of the range in the middle of each hold phase
    pwl = [(0, lo)]
    level = lo
    for k in range(3):
        ts = t0 + k * per + tt + (per - tt) / 2
        pwl += [(ts, level), (ts + edge, hi if level == lo else lo)]
        level = pwl[-1][1]
    nodes = [f"v(x1.{n})" for n in internal()] + ["v(vin)", "v(vhold)", "v(trk)"]
    return "\n".join([
        "* scrim first transient",
        f".lib {env.combined_lib()} {corner}",
        netlist.subckt(sizing, cell=CELL),
        f"Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vslp slp 0 0",
        f"Vtrk trk 0 pulse(0 {vdd} {t0} {edge} {edge} {tt - edge} {per})",
        "Vin vin 0 pwl(" + " ".join(f"{a:.6g} {b}" for a, b in pwl) + ")",
        f"Cl vhold 0 {c['c_load']}",
        "X1 " + " ".join(CELL.pins) + f" {CELL.name}",
        f".option temp={temp}",
        ".control", spice.ONE_THREAD, "set wr_singlescale", "set wr_vecnames",
        f"tran 20p {t0 + 3 * per:.6g}",
        "wrdata first.txt " + " ".join(nodes),
        "quit", ".endc", ".end", ""])


def run(spec, sizing, vdd=None, corner="tt", temp=27):
    """{instance: (peak, held)} and the raw waveforms."""
    vdd = vdd or max(spec["conditions"]["vdd"])
    work = CELL.build / "firstlook"
    spice.run(deck(spec, sizing, vdd, corner, temp), work, "first")
    w = spice.read_wrdata(work / "first.txt")
    t = w["time"]
    v = {n: w[f"v(x1.{n})"] for n in internal()}
    v.update(vin=w["v(vin)"], vhold=w["v(vhold)"], trk=w["v(trk)"],
             vdd=np.full_like(t, vdd), vss=np.zeros_like(t), slp=np.zeros_like(t))
    return stress.report(t, v, sizing, 1e-9), (t, v)
