"""th_boot's figures of each transient bench, measured on the bench's waveforms by the flow's
post-processing (scrim/post.py, which adds the invariants stress, hold_inv, sleep_inv and the
printed stress_held).

VARIABLES: {bench: [variables]} in the order of the columns the bench writes (the invariants
follow). measure(bench, waves, conditions, simpath) -> ({variable: value}, extra for the .json:
the worst level or step, curves for the plots). Measurement times come from the bench conditions
(the same expressions the stimulus uses: cells/th_boot/benches.py).
"""
from pathlib import Path

import numpy as np

from scrim.post import EDGE, SETTLE_AFTER_EDGE

from .benches import FT, T0, sleep_states_schedule, ss_time

VARIABLES = {
    "settling": ["settling"],
    "pedestal": ["pedestal"],
    "droop": ["droop", "hold_window"],
    "feedthrough": ["feedthrough"],
    "ron": ["ron_max", "ron_ratio", "ron_min"],
    "noise": ["noise", "ktc_noise", "noise_ratio", "c_hold"],
    "sfdr": ["sfdr", "supply_current"],
    "sleep_states": ["wake_settling"],
}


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
    if bench == "feedthrough":
        # two full-scale steps in one hold, the first at the reference instant (hold edge end +
        # 20 ns), the second FT["gap"] later; each against vhold at its own start
        t1 = T0 + tt + EDGE + SETTLE_AFTER_EDGE
        steps = []
        for ts in (t1, t1 + FT["gap"]):
            te = ts + EDGE
            dvin = at(w, "vin", te) - at(w, "vin", ts)
            ref = at(w, "vhold", ts)
            steps.append({"direction": "up" if dvin > 0 else "down", "t_step": ts, "dvin": dvin,
                          "dvhold": at(w, "vhold", te + FT["read"]) - ref,
                          "feedthrough": (at(w, "vhold", te + FT["read"]) - ref) / dvin,
                          "feedthrough_check": (at(w, "vhold", te + FT["check"]) - ref) / dvin})
        k = max(range(len(steps)), key=lambda i: abs(steps[i]["feedthrough"]))
        extra["per_step"] = steps
        extra["feedthrough_signed"] = steps[k]["feedthrough"]    # > 0: vhold follows vin
        extra["worst_at"] = f"step {steps[k]['direction']}"
        return {"feedthrough": abs(steps[k]["feedthrough"])}, extra
    if bench == "ron":
        # vin steps through flat levels in one long track; at each a -i_test then +i_test half
        # is drawn from vhold: vin - vhold moves by 2 Ron i_test from the first half's end to the
        # second's (the chord through zero current, at the level itself)
        it, tp = c["i_test"], c["t_itest"]
        n = int(round((c["t_ramp1"] - c["t_ramp0"]) / (2 * tp)))
        ta = c["t_ramp0"] + (2 * np.arange(n) + 1) * tp
        e = np.array([[at(w, "vin", x) - at(w, "vhold", x) for x in (a, a + tp)] for a in ta])
        level = np.array([at(w, "vin", a) for a in ta])
        ron = np.abs(e[:, 1] - e[:, 0]) / (2 * it)
        keep = (level >= c["vin_min"] - 1e-6) & (level <= c["vin_max"] + 1e-6)
        ron, level = ron[keep], level[keep]
        extra["ron_curve"] = {"vin": level.tolist(), "ron": ron.tolist()}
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
    if bench == "sleep_states":
        # the end of the first track window after a wake-up with trk low (vin_max held across
        # the sleep, vin_min tracked): the error where the settling bench reads its own
        tm = ss_time(sleep_states_schedule()["read"], c["f_sample"], tt)
        err = at(w, "vhold", tm) - at(w, "vin", tm)
        extra["wake"] = {"t_read": tm, "vhold": at(w, "vhold", tm), "vin": at(w, "vin", tm)}
        return {"wake_settling": abs(err)}, extra
    raise ValueError(f"unknown bench {bench}")
