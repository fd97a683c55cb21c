"""Stress monitor: for every device, the largest voltage across any pair of its terminals.

`held` applies the spec's measure: the voltage across one terminal pair held for at least
`hold_s` (the running minimum over a window of that length), so switching-edge glitches shorter
than it drop out.
"""
import numpy as np


def terminals(sizing):
    """{instance: [nets]}: d, g, s, b of each FET and both plates of each capacitor."""
    out = {n: [d["d"], d["g"], d["s"], d["b"]] for n, d in sizing["devices"].items()}
    out.update({n: [c["top"], c["bot"]] for n, c in sizing["capacitors"].items()})
    return out


def envelope(t, v, nets):
    """max over terminal pairs of |V(a)-V(b)| at each time point."""
    env = np.zeros_like(t)
    for i, a in enumerate(nets):
        for b in nets[i + 1:]:
            env = np.maximum(env, np.abs(v[a] - v[b]))
    return env


def held(t, x, hold_s, dt=None):
    """Largest value x keeps for at least hold_s: max over time of the running minimum."""
    dt = dt or hold_s / 20
    tu = np.arange(t[0], t[-1] + dt / 2, dt)
    xu = np.interp(tu, t, x)
    n = max(1, int(round(hold_s / dt)))
    if len(xu) <= n:
        return float(xu.min())
    # running minimum over n + 1 samples by shifted minima: memory of one copy of the waveform
    m = xu[:len(xu) - n].copy()
    for k in range(1, n + 1):
        np.minimum(m, xu[k:len(xu) - n + k], out=m)
    return float(m.max())


def held_pairs(t, v, nets, hold_s):
    """Largest voltage one terminal pair keeps for at least hold_s (each pair on its own: the
    envelope over pairs would splice a sub-ns glitch on one pair to a level on another)."""
    best = 0.0
    for i, a in enumerate(nets):
        for b in nets[i + 1:]:
            d = np.abs(v[a] - v[b])
            if a != b and d.max() > best:      # a pair can hold no more than its peak
                best = max(best, held(t, d, hold_s))
    return best


def report(t, v, sizing, hold_s):
    """{instance: (peak, held)} over one transient."""
    return {n: (float(envelope(t, v, nets).max()), held_pairs(t, v, nets, hold_s))
            for n, nets in terminals(sizing).items()}
