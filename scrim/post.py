"""Post-processing of every transient bench, called by ngspice from the bench's .control:

    shell <root>/.venv/bin/python <root>/scrim/post.py BENCH RAW DUT OUT key=value ...

It reads the bench's raw file (all node voltages and source currents), measures the bench's own
figures and the three invariants the brief asserts on every transient, and writes OUT, the line
CACE reads (one column per variable, in the order of VARIABLES[BENCH]), plus OUT.json (worst
device of the stress monitor, curves for the plots). The raw file is deleted afterwards (tens of
MB a run) unless SCRIM_KEEP_RAW is set.

Invariants (same on every transient):
- stress: for every device of the DUT netlist, the largest |V(a)-V(b)| that one pair of its
  terminals holds for at least 1 ns, over every pair (spec row `stress`); the worst device is
  named in OUT.json.
- hold_inv: in every hold interval that follows a track (trk and slp low), the largest change of
  vhold from its value 20 ns after the hold edge up to the next edge.
- sleep_inv: power drawn from every source (vdd, vin, trk, slp) averaged over the last 100 ns of
  the bench's sleep tail (slp high, trk static, at least 200 ns after the slp edge).
Measurement times come from the bench conditions (the same expressions the stimulus uses).
"""
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):          # run as a script by ngspice's `shell`
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from scrim import stress
else:
    from . import stress

T0 = 100e-9            # first trk rising edge of every bench
EDGE = 1e-9            # trk/slp edge time
SETTLE_AFTER_EDGE = 20e-9
HOLD_S = 1e-9          # stress: voltage held at least this long
SLEEP_WINDOW = 100e-9
SLEEP_MIN = 200e-9
SOURCES = {"vdd": "vdd", "vin": "vin", "vtrk": "trk", "vslp": "slp", "vss": "vss"}

VARIABLES = {
    "settling": ["settling"],
    "pedestal": ["pedestal"],
    "droop": ["droop", "hold_window"],
    "ron": ["ron_max", "ron_ratio", "ron_min"],
    "noise": ["noise", "ktc_noise", "noise_ratio", "c_hold"],
    "sfdr": ["sfdr", "supply_current"],
}
INVARIANTS = ["stress", "hold_inv", "sleep_inv"]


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


def node(w, net, pins, inst="x1"):
    """Waveform of DUT net `net` in the bench: pins are bench nets of the same name."""
    if net in ("0", "gnd"):
        return np.zeros_like(w["time"])
    key = net if net in pins else f"{inst}.{net}"
    if key not in w:
        raise KeyError(f"net {key} not in the raw file")
    return w[key]


def stress_monitor(w, dut_path):
    """(worst held voltage, details) over every terminal pair of every DUT device."""
    pins, devs = dut_devices(dut_path)
    t = w["time"]
    worst = (-1.0, None)
    per = {}
    for name, nets in devs.items():
        v = {n: node(w, n, pins) for n in set(nets)}
        h = stress.held_pairs(t, v, nets, HOLD_S)
        per[name] = {"held": h, "peak": float(stress.envelope(t, v, nets).max())}
        if h > worst[0]:
            worst = (h, name)
    return worst[0], {"device": worst[1], "per_device": per}


def crossings(t, x, level, rising):
    s = x > level
    idx = np.nonzero(s[1:] & ~s[:-1])[0] if rising else np.nonzero(~s[1:] & s[:-1])[0]
    return [float(np.interp(level, [x[i], x[i + 1]] if rising else [x[i + 1], x[i]],
                            [t[i], t[i + 1]] if rising else [t[i + 1], t[i]])) for i in idx]


def hold_invariant(w, vdd):
    """Largest |vhold(t) - vhold(hold edge + 20 ns)| over every hold interval that follows a track."""
    t, vh = w["time"], w["vhold"]
    half = vdd / 2
    rises = crossings(t, w["trk"], half, True)
    falls = crossings(t, w["trk"], half, False)
    slp_up = crossings(t, w["slp"], half, True)
    worst, n = 0.0, 0
    for tf in falls:
        if not any(tr < tf for tr in rises) or w["slp"][np.searchsorted(t, tf)] > half:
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


def sleep_invariant(w, vdd):
    """Power from every source over the last 100 ns of the sleep tail (W)."""
    t = w["time"]
    up = crossings(t, w["slp"], vdd / 2, True)
    if not up or t[-1] - up[-1] < SLEEP_MIN:
        raise ValueError("bench has no sleep tail of at least 200 ns")
    a = t[-1] - SLEEP_WINDOW
    sel = t >= a
    trk = w["trk"][sel]
    if np.ptp(trk) > 1e-3 * vdd:
        raise ValueError("trk moves inside the sleep window")
    p = np.zeros(sel.sum())
    for src, net in SOURCES.items():
        if f"i({src})" in w:
            p -= w[net][sel] * w[f"i({src})"][sel]
    return float(np.trapezoid(p, t[sel]) / (t[sel][-1] - t[sel][0]))


def at(w, name, tt):
    return float(np.interp(tt, w["time"], w[name]))


def measure(bench, w, c, simpath):
    T, tt = 1.0 / c["f_sample"], c["t_track"]
    extra = {}
    if bench == "settling":
        # ends of windows 2 (step up) and 3 (step down)
        err = [abs(at(w, "vhold", tm) - at(w, "vin", tm)) for tm in (T0 + k * T + tt for k in (2, 3))]
        extra["per_step"] = {"up": err[0], "down": err[1]}
        extra["worst_at"] = "step " + ("up" if err[0] >= err[1] else "down")
        return {"settling": max(err)}, extra
    if bench == "pedestal":            # also the Monte Carlo bench
        # one sample per input level in windows 2 .. n_levels + 1
        peds, vins = [], []
        for k in range(2, int(c["n_levels"]) + 2):
            tm = T0 + k * T + tt
            peds.append(at(w, "vhold", tm + EDGE + SETTLE_AFTER_EDGE) - at(w, "vhold", tm))
            vins.append(at(w, "vin", tm))
        i = int(np.argmax(np.abs(peds)))
        extra["per_level"] = {"vin": vins, "pedestal": peds}
        extra["worst_at"] = f"vin={vins[i]:.3g}"
        return {"pedestal": peds[i]}, extra
    if bench == "droop":
        t0 = T0 + tt + EDGE + SETTLE_AFTER_EDGE
        te = T0 + tt + EDGE + c["t_hold_window"]
        t = w["time"]
        sel = (t >= t0) & (t <= te)
        ref = at(w, "vhold", t0)
        return {"droop": abs(at(w, "vhold", te) - ref),
                "hold_window": float(max(np.max(np.abs(w["vhold"][sel] - ref)),
                                         abs(at(w, "vhold", te) - ref)))}, extra
    if bench == "ron":
        # vin ramps slowly in one long track while a +-i_test square wave is drawn from vhold;
        # vin - vhold = Ron * (i_test + ramp current): the half-to-half difference is 2 Ron i_test
        it, tp = c["i_test"], c["t_itest"]
        ts = np.arange(c["t_ramp0"] + tp, c["t_ramp1"] + 1e-15, tp)
        e = np.array([at(w, "vin", x) - at(w, "vhold", x) for x in ts])
        vin = np.array([at(w, "vin", x) for x in ts])
        ron = np.abs(np.diff(e)) / (2 * it)
        vmid = (vin[1:] + vin[:-1]) / 2
        keep = (vmid >= c["vin_min"] - 1e-6) & (vmid <= c["vin_max"] + 1e-6)
        ron, vmid = ron[keep], vmid[keep]
        extra["ron_curve"] = {"vin": vmid.tolist(), "ron": ron.tolist()}
        return {"ron_max": float(ron.max()), "ron_ratio": float(ron.max() / ron.min()),
                "ron_min": float(ron.min())}, extra
    if bench == "noise":
        # written by the bench after its .ac and .noise: the hold-node capacitance and switch
        # resistance seen from vhold in track (F, ohm), the .noise band's top (Hz) and the
        # integrated output noise (V rms)
        tok = (Path(simpath) / "noise.txt").read_text().split()
        vals = dict(zip(tok[::2], tok[1::2]))
        noise, ch = float(vals["noise"]), float(vals["c_hold"])
        ktc = float(np.sqrt(1.380649e-23 * (c["temperature"] + 273.15) / ch))
        extra["noise_band"] = {"ron": float(vals["ron"]), "fmax": float(vals["fmax"])}
        return {"noise": noise, "ktc_noise": ktc, "noise_ratio": noise / ktc, "c_hold": ch}, extra
    if bench == "sfdr":
        n, k = int(c["fft_points"]), int(c["fft_bin"])
        tk = T0 + (np.arange(n) + 2) * T + tt + EDGE + SETTLE_AFTER_EDGE
        x = np.array([at(w, "vhold", v) for v in tk])
        spec = np.abs(np.fft.rfft(x)) ** 2
        spur = max(spec[i] for i in range(1, len(spec)) if i != k)
        t = w["time"]
        a, b = T0 + 2 * T, T0 + (n + 2) * T
        sel = (t >= a) & (t <= b)
        i_avg = -float(np.trapezoid(w["i(vdd)"][sel], t[sel]) / (t[sel][-1] - t[sel][0]))
        db = 10 * np.log10(np.maximum(spec, 1e-30) / spec[k])
        extra["spectrum"] = {"bin": list(range(len(spec))), "dbc": db.tolist(), "samples": x.tolist()}
        return {"sfdr": float(10 * np.log10(spec[k] / spur)), "supply_current": i_avg}, extra
    raise ValueError(f"unknown bench {bench}")


def waves_for_plot(w, n=4000):
    t = w["time"]
    tu = np.linspace(t[0], t[-1], n)
    return {"t": tu.tolist(), **{k: np.interp(tu, t, w[k]).tolist()
                                 for k in ("vin", "vhold", "trk", "slp") if k in w}}


def run(bench, raw, dut, out, conds):
    c = {k: float(v) for k, v in conds.items()}
    w = read_raw(raw)
    vdd = c["vdd"]
    vals, extra = measure(bench, w, c, Path(out).parent)
    st, st_detail = stress_monitor(w, dut)
    hold, nhold = hold_invariant(w, vdd)
    vals.update(stress=st, hold_inv=hold, sleep_inv=sleep_invariant(w, vdd))
    cols = VARIABLES[bench] + INVARIANTS
    Path(out).write_text(" ".join(f"{vals[k]:.9e}" for k in cols) + "\n")
    detail = {"bench": bench, "values": vals, "stress_detail": st_detail, "hold_intervals": nhold,
              "waves": waves_for_plot(w), **extra}
    Path(str(out) + ".json").write_text(json.dumps(detail))
    if not os.environ.get("SCRIM_KEEP_RAW"):
        Path(raw).unlink()
    return vals


def main(argv):
    bench, raw, dut, out = argv[:4]
    conds = dict(a.split("=", 1) for a in argv[4:])
    try:
        run(bench, raw, dut, out, conds)
    except Exception as e:   # CACE reports the missing result file; say why in the log
        print(f"scrim.post: {bench}: {type(e).__name__}: {e}", file=sys.stderr)
        Path(str(out) + ".error").write_text(f"{type(e).__name__}: {e}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
