"""Post-processing of every transient bench, called by ngspice from the bench's .control:

    shell <root>/.venv/bin/python <root>/scrim/post.py BENCH RAW DUT OUT key=value ...

It reads the bench's raw file (all node voltages and source currents), measures the bench's own
figures (the cell's measure.py: `measure(bench, waves, conditions, simpath)`, columns
`VARIABLES[bench]`) and the invariants on every transient (the three the specification asserts,
and the held stress printed beside them), and writes OUT, the line CACE reads (one column per
variable, the invariants last), plus OUT.json (the stress's device, terminal pair, time and
excursions, the held figure's device and pair, curves for the plots). The raw file is deleted
afterwards (tens of MB a run) unless SCRIM_KEEP_RAW is set. The cell is the one named by a
cell=NAME argument, else the cell whose name is the DUT's subcircuit, else the current cell
(scrim.cells).

Invariants (same on every transient, on the nets the cell's manifest names):
- stress: the largest |V(a)-V(b)| of any terminal pair (d, g, s, b of a FET; both plates of a
  capacitor) of any DUT device at any instant of the transient (no duration filter: the spec
  row that judges `stress`), with the device, the pair (terminals, nets, sign) and the time in
  OUT.json, and the time spent above the level that row judges (its limit plus its resolution,
  stress_level): that pair's longest excursion, their total and count, and the longest single
  excursion of any pair of any device.
- hold_inv: in every hold interval that follows a track (track net high, then low, sleep net
  low), the largest change of the hold net from its value 20 ns after the hold edge up to the
  next edge.
- sleep_inv: power drawn from every source on the cell's pins averaged over the last 100 ns of
  the bench's sleep tail (sleep net high, track net static, at least 200 ns after the sleep edge).
- stress_held: printed, judged by no row: for every device, the largest |V(a)-V(b)| that one pair
  of its terminals holds for at least 1 ns, the worst device and pair in OUT.json.
"""
import json
import os
import re
import sys
from pathlib import Path

if __package__ in (None, ""):
    # one process per simulation, beside the others: numpy's OpenBLAS would otherwise start a
    # thread per core on import (0.4 s of CPU a call, ~7 % of a schematic simulation); post.py
    # calls no BLAS routine, so no figure depends on it
    os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np

if __package__ in (None, ""):          # run as a script by ngspice's `shell`
    # the repository root in place of the script's folder: scrim/cells.py would otherwise stand
    # for the package cells/ of the cells' own modules
    _here = Path(__file__).resolve().parent
    sys.path[:] = [p for p in sys.path if Path(p or ".").resolve() != _here]
    sys.path.insert(0, str(_here.parent))
    from scrim import benches, cells, stress
    from scrim import spec as spec_mod
else:
    from . import benches, cells, stress
    from . import spec as spec_mod

EDGE = 1e-9            # track/sleep edge time
SETTLE_AFTER_EDGE = 20e-9
HOLD_S = 1e-9          # stress_held (printed, not judged): voltage held at least this long
SLEEP_WINDOW = 100e-9
SLEEP_MIN = 200e-9
INVARIANTS = ["stress", "hold_inv", "sleep_inv", "stress_held"]


def read_raw(path):
    """{name: array}: 'time', node voltages by net name ('vhold', 'x1.gb'), source currents as
    'i(vdd)'. Names lower-case, v() stripped. ngspice binary raw, real data only (a transient):
    header lines up to 'Binary:', then one float64 per variable per point. (spicelib's RawRead
    took 5.6 GB of memory for a 71 MB raw file: eight at once were killed.)"""
    data = Path(path).read_bytes()
    k = data.index(b"Binary:\n")
    head = data[:k].decode("latin-1").splitlines()
    nvar = int(next(h for h in head if h.startswith("No. Variables:")).split(":")[1])
    npt = int(next(h for h in head if h.startswith("No. Points:")).split(":")[1])
    assert not any(h.startswith("Flags:") and "complex" in h for h in head), "complex raw file"
    i = head.index("Variables:")
    names = [h.split()[1].lower() for h in head[i + 1:i + 1 + nvar]]
    arr = np.frombuffer(data, dtype="<f8", count=nvar * npt, offset=k + 8).reshape(npt, nvar)
    out = {}
    for j, n in enumerate(names):
        m = re.fullmatch(r"v\((.*)\)", n)
        out[m[1] if m else n] = arr[:, j].copy()
    out["time"] = np.abs(out["time"])
    return out


def dut_devices(dut_path):
    """(subckt pins, {instance: [terminal nets]}) of the DUT netlist: d g s b of each FET, both
    plates of each capacitor (any device of the kit's sky130_fd_pr library). The DUT is the last
    subckt of the file; an instance of another subckt of the file (an extracted netlist keeps
    each generated device in its own subckt) is followed down to its devices, whose terminals
    are mapped to the DUT's nets; the extra substrate port such a subckt carries is no terminal
    of the device model and is left out."""
    text = Path(dut_path).read_text()
    text = re.sub(r"\n\+", " ", text)
    subckts, order, cur = {}, [], None
    for line in text.splitlines():
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower() == ".subckt":
            cur = tok[1].lower()
            subckts[cur] = ([p.lower() for p in tok[2:] if "=" not in p], [])
            order.append(cur)
        elif tok[0].lower() == ".ends":
            cur = None
        elif cur and tok[0][0] in "xX":
            i = next((k for k, s in enumerate(tok) if "=" in s), len(tok))
            subckts[cur][1].append((tok[0], [s.lower() for s in tok[1:i - 1]], tok[i - 1].lower()))

    def devices(name, nets_of, prefix):
        ports, lines = subckts[name]
        out = {}
        for inst, nets, model in lines:
            mapped = [nets_of.get(n, n) for n in nets]
            if model in subckts:
                out.update(devices(model, dict(zip(subckts[model][0], mapped)), f"{prefix}{inst}/"))
            elif model.startswith("sky130_fd_pr__"):
                out[prefix + inst] = mapped
        return out

    top = order[-1]
    return subckts[top][0], devices(top, {}, "")


def dut_name(dut_path):
    """The DUT's subcircuit name (the last subckt of the netlist), lower case."""
    names = re.findall(r"^\.subckt\s+(\S+)", Path(dut_path).read_text(), re.M | re.I)
    return names[-1].lower() if names else None


def cell_of(dut_path, name=None):
    """The cell a bench runs: `name` (a cell=NAME argument), else the cell named like the DUT's
    subcircuit, else the current cell."""
    if name:
        return cells.get(name)
    sub = dut_name(dut_path)
    return cells.get(sub) if sub in cells.names() else cells.current()


def node(w, net, pins, inst="x1"):
    """Waveform of DUT net `net` in the bench: pins are bench nets of the same name."""
    if net in ("0", "gnd"):
        return np.zeros_like(w["time"])
    key = net if net in pins else f"{inst}.{net}"
    if key not in w:
        raise KeyError(f"net {key} not in the raw file")
    return w[key]


def stress_monitor(w, dut_path, level=None):
    """(stress, details) over every terminal pair of every DUT device: stress is the largest
    |V(a)-V(b)| at any instant. The details (peak_detail) name its device, pair (terminals, nets)
    and time, the sign of V(a)-V(b) there and, given the judged level `level` (stress_level), the
    excursions above it; "held" is the printed figure (the largest voltage one pair holds for
    HOLD_S, its device and pair) and "per_device" each device's own figures."""
    pins, devs = dut_devices(dut_path)
    t = w["time"]
    per = {}
    for name, nets in devs.items():
        v = {n: node(w, n, pins) for n in set(nets)}
        h = stress.held_pair(t, v, nets, HOLD_S)
        pk = stress.peak_pair(t, v, nets, level)
        names = stress.terminal_names(len(nets))
        per[name] = {"peak": pk["value"], "peak_time": pk["time"], "peak_pair": _pair(pk["pair"], names, nets),
                     "peak_signed": pk["signed"], **_above(pk, names, nets),
                     "held": h["value"], "held_pair": _pair(h["pair"], names, nets)}
    detail = peak_detail(per, level)
    detail["held"] = held_detail(per)
    detail["per_device"] = per
    return detail["value"], detail


def _pair(ij, names, nets):
    return None if ij is None else {"terminals": [names[k] for k in ij], "nets": [nets[k] for k in ij]}


def _above(pk, names, nets):
    if "above" not in pk:
        return {}
    lon = pk["longest_above"]
    return {"above": pk["above"],
            "longest_above": lon and {"pair": _pair(lon["pair"], names, nets),
                                      "duration": lon["duration"], "start": lon["start"]}}


def peak_detail(per, level=None):
    """The stress invariant from the monitor's per-device figures: {"value", "device", "pair",
    "time", "signed" (V(a)-V(b) of the pair as named, at that time), "level"}; with a level,
    "above" (the worst pair's excursions above it: longest, total, count) and "longest_above"
    (the longest single excursion of any pair of any device, with its device). value -1 when the
    DUT has no device. Of devices with the same peak, the first in netlist order."""
    out = {"value": -1.0, "device": None, "pair": None, "time": None, "signed": None, "level": level}
    for name, d in per.items():
        if d["peak"] > out["value"]:
            out.update(value=d["peak"], device=name, pair=d["peak_pair"], time=d["peak_time"],
                       signed=d["peak_signed"])
    if level is not None:
        out["above"] = per[out["device"]]["above"] if out["device"] else {"longest": 0.0, "total": 0.0, "count": 0}
        lon = [(d["longest_above"]["duration"], name) for name, d in per.items() if d.get("longest_above")]
        out["longest_above"] = None
        if lon:
            dur, name = max(lon)
            out["longest_above"] = {"device": name, **per[name]["longest_above"]}
    return out


def held_detail(per):
    """The printed stress_held figure: {"value", "device", "pair"} of the largest voltage one pair
    holds for HOLD_S (-1 when the DUT has no device)."""
    out = {"value": -1.0, "device": None, "pair": None}
    for name, d in per.items():
        if d["held"] > out["value"]:
            out.update(value=d["held"], device=name, pair=d["held_pair"])
    return out


def stress_level(cell):
    """The level (V) the stress invariant is judged at: the limit of the cell's spec row that
    judges `stress` (its `variables`, default its name) plus its resolution, as scrim.spec.passes
    judges it; the excursions above it are counted. None when the cell has no spec table or no
    such row."""
    if not Path(cell.spec).is_file():
        return None
    s = spec_mod.load(cell.spec)
    rows = [r for r in s["rows"] if "stress" in spec_mod.variables(s, r)]
    if not rows:
        return None
    r = s["rows"][rows[0]]
    return float(r["limit"] + r.get("resolution", 0.0))


def crossings(t, x, level, rising):
    s = x > level
    idx = np.nonzero(s[1:] & ~s[:-1])[0] if rising else np.nonzero(~s[1:] & s[:-1])[0]
    return [float(np.interp(level, [x[i], x[i + 1]] if rising else [x[i + 1], x[i]],
                            [t[i], t[i + 1]] if rising else [t[i + 1], t[i]])) for i in idx]


def hold_invariant(w, vdd, hold, track, sleep):
    """Largest |hold(t) - hold(hold edge + 20 ns)| over every hold interval that follows a track
    (nets: the hold node, the track (high) / hold input, the sleep input)."""
    t, vh = w["time"], w[hold]
    half = vdd / 2
    rises = crossings(t, w[track], half, True)
    falls = crossings(t, w[track], half, False)
    slp_up = crossings(t, w[sleep], half, True)
    worst, n = 0.0, 0
    for tf in falls:
        if not any(tr < tf for tr in rises) or w[sleep][np.searchsorted(t, tf)] > half:
            continue
        start = tf + SETTLE_AFTER_EDGE
        ends = [x for x in rises + slp_up if x > tf] + [t[-1] + EDGE]
        end = min(ends) - EDGE
        if end <= start:
            continue
        ref = np.interp(start, t, vh)
        sel = (t >= start) & (t <= end)
        seg = np.concatenate([[ref], vh[sel], [np.interp(end, t, vh)]])
        worst = max(worst, float(np.max(np.abs(seg - ref))))
        n += 1
    return worst, n


def supply_sources(cell):
    """{bench source: pin} of every source on the cell's pins, in the order the sleep power sums
    them: supplies, inputs (manifest order), grounds (scrim.benches names the sources)."""
    pins = cell.pins_of("power") + [p for p in cell.pins if cell.direction(p) != "out" and
                                    p not in cell.pins_of("power") + cell.pins_of("ground")]
    return {benches.source_name(p).lower(): p for p in pins + cell.pins_of("ground")}


def sleep_invariant(w, vdd, sources, track, sleep):
    """Power from every source ({source: net}) over the last 100 ns of the sleep tail (W)."""
    t = w["time"]
    up = crossings(t, w[sleep], vdd / 2, True)
    if not up or t[-1] - up[-1] < SLEEP_MIN:
        raise ValueError("bench has no sleep tail of at least 200 ns")
    a = t[-1] - SLEEP_WINDOW
    sel = t >= a
    trk = w[track][sel]
    if np.ptp(trk) > 1e-3 * vdd:
        raise ValueError(f"{track} moves inside the sleep window")
    p = np.zeros(sel.sum())
    for src, net in sources.items():
        if f"i({src})" in w:
            p -= w[net][sel] * w[f"i({src})"][sel]
    return float(np.trapezoid(p, t[sel]) / (t[sel][-1] - t[sel][0]))


def waves_for_plot(w, nets, n=4000):
    t = w["time"]
    tu = np.linspace(t[0], t[-1], n)
    return {"t": tu.tolist(), **{k: np.interp(tu, t, w[k]).tolist() for k in nets if k in w}}


def variables(bench, cell=None):
    """The columns a bench's post-processing writes: the cell's figures, then the invariants."""
    cell = cell or cells.current()
    return list(cell.module("measure").VARIABLES[bench]) + INVARIANTS


def run(bench, raw, dut, out, conds):
    cell = cell_of(dut, conds.pop("cell", None))
    measure = cell.module("measure")
    if measure is None:
        raise cells.CellError(f"cell {cell.name} has no measure.py")
    c = {k: float(v) for k, v in conds.items()}
    w = read_raw(raw)
    vdd = c["vdd"]
    track, sleep = cell.nets("track"), cell.nets("sleep")
    vals, extra = measure.measure(bench, w, c, Path(out).parent)
    st, st_detail = stress_monitor(w, dut, stress_level(cell))
    hold, nhold = hold_invariant(w, vdd, cell.nets("hold"), track, sleep)
    vals.update(stress=st, hold_inv=hold, sleep_inv=sleep_invariant(w, vdd, supply_sources(cell), track, sleep),
                stress_held=st_detail["held"]["value"])
    cols = variables(bench, cell)
    Path(out).write_text(" ".join(f"{vals[k]:.9e}" for k in cols) + "\n")
    detail = {"bench": bench, "values": vals, "stress_detail": st_detail, "hold_intervals": nhold,
              "waves": waves_for_plot(w, cell.pins_of("signal") + cell.pins_of("clock")), **extra}
    Path(str(out) + ".json").write_text(json.dumps(detail))
    if not os.environ.get("SCRIM_KEEP_RAW"):
        Path(raw).unlink()
    return vals


# the environment variable naming the FIFO the CACE runner waits on (scrim.cace_run)
PROGRESS_FIFO = "SCRIM_PROGRESS_FIFO"


def tell_progress():
    """One byte into the runner's FIFO: a simulation's post-processing has ended (the runner
    counts the finished simulations when woken). No FIFO or no reader: nothing to tell."""
    path = os.environ.get(PROGRESS_FIFO)
    if not path:
        return
    try:
        fd = os.open(path, os.O_WRONLY | os.O_NONBLOCK)
    except OSError:
        return
    try:
        os.write(fd, b".")
    except OSError:
        pass
    finally:
        os.close(fd)


def main(argv):
    bench, raw, dut, out = argv[:4]
    conds = dict(a.split("=", 1) for a in argv[4:])
    try:
        run(bench, raw, dut, out, conds)
    except Exception as e:   # CACE reports the missing result file; say why in the log
        print(f"scrim.post: {bench}: {type(e).__name__}: {e}", file=sys.stderr)
        Path(str(out) + ".error").write_text(f"{type(e).__name__}: {e}\n")
        return 1
    finally:
        tell_progress()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
